# Design notes

Each entry records a failure met while building areastrobe: what failed, its cause and its fix. Figures name the run that made them.

## Closing the loop on behavioural blocks

- **Prototype cell at 300 mV swing.** A four-cell chain with loads of 16 fins a side took 62 uA at 300 mV swing, but its delay fell 3.9:1 (63 to 16 ps) as the swing went from 250 to 350 mV (tt, schematic, ideal replica loop in the bench). The loads sit only 40 mV above the PMOS threshold (0.26 V at tt), so the current is nearly exponential in the swing. We moved the swing to about 400 mV with loads of 4 fins a side, which gives 60 uA and a 2.2:1 fall over 350 to 450 mV.
- **Span error paired to the wrong edge.** The first measurement paired each tap 0 edge with the first tap 16 edge after it, which takes the previous cycle's edge once the span exceeds T. Edges are now followed tap by tap, each hop being one cell delay, and a hop of half a period or more is refused.
- **Behavioural loop held 1.5 ps off.** With every block behavioural, the loop settled from -60 ps to +1.5 ps after the step and -0.8 ps before it, and stopped there (behavioural loop run, tt). The XSPICE adc_bridge in the behavioural PFD sees a crossing only at the next analog time point, up to T/200 = 3.1 ps late, which acts as a dead zone. Smoothing the behavioural pump's switches changed nothing. The transistor PFD has no such quantisation, so we accepted it for the behavioural stage.
- **Operating point of a mixed deck.** With the transistor line and bias and every other block behavioural, the operating point failed at band 3 after gmin and source stepping (loop search run, tt), while bands 1 and 2 converged and a deck of the line alone converged at bands 1, 3 and 5. The cause is in the behavioural stand-ins (their hard thresholds and XSPICE bridges at DC), so we swapped the control blocks in next instead of tuning the stand-ins. Note that the floating capacitor has no DC path in either form: every loop deck sets it with .ic.
- **Mixed deck started from an operating point would not converge.** The transistor output path failed its operating point once dcc and obuf were both present (loop preset run, tt, other blocks behavioural): obuf's enable latch holds either state while its input is high, so the DC solution is not unique. We first started the loop and line decks from rest (uic) with the capacitor preset, which worked until the transistor DDA arrived (see the operating point of the whole core below).
- **Preset search too slow.** Finding the band and the start voltage by bisection took seven runs and 694 CPU-seconds before the 104-cycle loop run of 1,159 CPU-seconds (loop run with dda, cp, sampler and div4 behavioural, tt), over the 30-minute limit together. The start voltage now comes from one run that steps the pump's own preset codes (middle, fast quarter, fast end) with the pump off, and the band is a per-corner preset code from the line bench, as the specification's start from preset codes allows (32 CPU-seconds in the behavioural run).
- **First mixed loop.** With the transistor line, bias, PFD, d2s, multiplexer and output path, and dda, cp, sampler and div4 still behavioural, the loop started 61.8 ps short, took a 30 ps step with a 5.8 ps peak, and held +1.8 ps over the last 32 cycles at 1.11 mW (loop run, tt). Its cost was 11.1 CPU-seconds a cycle.
- **Operating point of the whole core.** With every block in transistors the operating point failed after gmin and source stepping (loop preset run, tt). Removing the multiplexer made it converge, and so did a 1 GOhm shunt on every node (rshunt, at most 0.7 nA a node), while 10 GOhm did not. The MOS capacitors, whose source and drain are tied, leave BSIM-CMG's internal nodes nearly singular, and the multiplexer's 34 matching capacitors tip the balance. Starting from rest instead (uic) was no way out, because the DDA's reference divider charges a 1.5 pF gate capacitor from 0.17 uA and takes microseconds. The loop and line decks use the shunt, which moves that divider by 0.4 %.
- **Operating point failed with the reference gate held.** After the multiplexer's matching capacitors grew from 23 to 25 fins, the loop's preset run failed its operating point at tt (gmin stepping, source stepping and the transient operating point all failed), as the check run had at ff in CI before. The same deck converged without the `.ic` on the pump reference's gate. An `.ic` holds its node through a very large conductance, and at DC, with ck static, the reference wants that node at zero. The loop decks now pull the gate to 0.25 V through 200 Ohm until 1.5 ns and then let it go, and the operating point converges by source stepping.
- **Lock close to the rail zone.** The loop first took its bands from the linecore bench (4, 3 and 5 at tt, ss and ff), whose taps carried a 1 fF stand-in load. With every tap load of the core in place the line is slower, and at tt band 4 held T at about +22 mV of capp - capn, 9 mV inside the point where `rail` trips (+31 mV), while the loop still locked (1.45 ps, signoff run before this change). The loop now starts in the line bench's lock band (2, 2 and 4), which holds T nearest the middle of its control range; at tt the middle preset then sits 5 ps from T (loop run, tt).
- **Operating point at ff.** With the soft reference seed, the ff preset run still failed its operating point with a 1 GOhm shunt, and converged with 0.5 GOhm (preset deck, ff). No single shunt converged every deck we ran, so the loop bench tries 1, 0.5 and 2 GOhm in turn and prints the shunt it used.

## Line and bias

Figures in this section come from the linecore bench or from seven-cell chains with 1.15 fF on each tap side (schematic).

- **Prototype capacitors too slow under the tap load.** With a 40-fin varactor on vss and a 20-fin unit, a seven-cell chain with 1.15 fF on each tap gave 31.0 ps a cell for band 0 at 0.45 V and 96 ps for band 7 at 0.36 V (tt, ideal replica loop, schematic). The prototype had no tap load. We cut the unit and the fixed load, and later dropped the fixed load altogether.
- **Small tail ran out of headroom at ss.** A stacked tail of two 2-fin m=4 devices needed vbn = 0.645 V at ss for a 0.45 V swing, and the swing stalled at 0.428 V. Doubling the tail fins brought vbn down to 0.46 V and the swing back to 0.447 V (seven-cell chain, ss, schematic).
- **Fixed varactor on vss raised the supply sensitivity.** An always-on varactor to vss gains capacitance as VDD lifts the outputs, giving 0.145 ps/mV on the span (seven-cell chain, ideal replica loop, tt). As an off NMOS with source and drain on vdd it gave 0.088 ps/mV. The fixed load has since gone.
- **No operating point with both clock inputs low.** When both bench clock sources started low, the 18 cells sat balanced at DC and neither gmin nor source stepping converged. The bench clock sources now start complementary.
- **Singular first time point at ff.** The varactors' internal nodes left the first time point singular at ff ("timestep too small" at time zero). The benches set `rshunt=1e12`, which carries under 1 pA a node.
- **Delay sweep stopped at an extreme bias.** A vbn step of 0.51 V at 0.47 V swing stopped the tt sweep with a time step too small. The vbn steps now bracket the replica point more tightly.
- **Cell delay sigma 1.46 ps.** With the pair at m=8, loads at m=4 and the tail at m=4, the cell delay sigma was 1.46 ps (same mismatch run as above). Splitting the draws by device group gave loads 1.05 ps, pair 0.76 ps, tail 0.68 ps and band capacitors 0.1 ps. The load current at a given swing is fixed, so more load devices had to come as stacks. We moved to stacked loads at m=9, the pair to m=16 and the tail to nfin=2 m=8, which gave 0.84 ps. The extra gate and junction capacitance took the place of the fixed load.
- **Band step over 12 % at ff.** With a 14-fin unit and the fixed load, band 0 to band 1 moved the mid-range span by 12.4 % at ff. The present cell has 11.3 % with the same unit, because the larger devices add capacitance that does not switch.
- **Spans measured across a control step.** The line bench held each control level four cycles and averaged the spans launched in the last two. A span longer than T then ends after the next level begins, so band 7's slow end read 1141 ps in the signoff run and 1161 ps in a run with smaller steps between levels (line bench, tt). Each level now lasts six cycles, and the two spans launched two cycles after the step must end before the next one, as for the code steps (see tgmux below). Band 7 then reads 1173 ps at tt (signoff run).
- **Level windows too short with the receiver and the wire doubled.** The receiver ahead of cell 0 launches t0 up to 0.39 T after a level change in the line bench's band runs. With every wire capacitor doubled (`make wires`, commit 47b0126), band 3's last held span at the slow end ended 0.00 T before the next change at tt, and at ss the fast end's run stopped before band 7's last held span ended, so the line bench failed at tt and ss and passed at ff. Measured on that run's band decks: bands 2 and 3 now hold six cycles at the slow end (band 2 had 0.11 T left at tt), and the fast end 4.6 cycles (band 7 had 0.03 T left at tt). The code run's select changes now sit 0.46 T before t0's launches at tt, near the half period at which the plain window takes one settle cycle too few, so the line bench's windows move by the launch phase after each change (`held_means` with by_phase); on the band decks of that run both windows took the same spans.

## Timing blocks

Figures come from the pfd and timing benches (schematic) unless a note names another run.

### PFD

- **Wrong pairing when enabled above T.** Released just after a ref edge, the PFD pairs edges correctly only for spans below T. At 1.1 T the first fb edge after release belongs to the previous ref edge and is paired with the next one, a DN pulse of 0.9 T. We now delay the release with a weak stack into a 64-fin gate capacitance on the enable flop output, so the reset lets go 141 ps after the ref edge at tt (167 ps ss, 128 ps ff). Any span from that delay up to T plus that delay is paired right, which covers the fast preset and 1.1 T.
- **upb crossed 10 ps before up.** The first reset gate, an AOI21 on up and dn, loaded the output inverters, and the 2-fin pass gates hardly delayed upb. We build the reset from upn and dnn with two NOR2 gates, use 4-fin output inverters and 1-fin pass gates. The skew is 1.9 ps at tt.
- **Offset from unequal loads.** The enable flop clock loads ref and the early flop clock loads upn, so the UP half ran late and UP minus DN at zero phase error was -0.96 ps. Dummy gates on fb and dnn, equal to those clock gates, bring it to +0.21 ps at tt.
- **Operating point of the first PFD deck.** Dynamic gmin, true gmin and source stepping all failed, with a singular matrix reported at internal nodes of the gate capacitors. We did not find the cause: an operating point of pfd, d2s, div4 and sampler with static inputs converges. The benches start every transient from zero with uic, which is also the power-up case.
- **Device count.** The NAND-latch core with its input inverters is 44 devices, and the enable and early flops, the reset, the matched outputs and the dummies bring it to 81. We kept the static core because the specification asks for a NAND-latch detector.

### d2s

- **Static current on every tap.** With a 2-fin tail gated by vdd, one d2s drew 25 uA, and the core puts a d2s on every tap (18 copies, 0.3 mW at tt). A stack of two single-fin tail devices sets 11 uA (9.4 uW a copy at tt) and costs about 2 ps of delay.
- **Duty distortion under the divider load.** The amplifier output falls slower than it rises, so with the 11 uA tail and the div4 clock as load the high phase grew by 0.46 % (2.8 ps at 1.6 GHz). A 3:1 first inverter moves its threshold up, to -0.06 % at tt, -0.31 % at ss and +0.09 % at ff.
- **Delay spread under mismatch (open).** A side run of 48 copies at tt, each device with its own 10 mV draw (one seed, schematic), gives a rise delay sigma of 1.8 ps, mostly from the PMOS mirror. The ref and fb copies then add about 2.5 ps sigma to the static phase error, more than the 2 ps that the detector path has in the static phase error budget (areastrobe architecture, Loop budget). Pair m=4 with mirror m=6 brought it only to 1.5 ps in the same run, at twice the tap load, so we kept m=2.
- **The d2s pairs set the static phase error (design review R26).** With the detector path on the line's own tap edges, the ref and fb d2s gave most of its 5.4 ps sigma, and the static phase error read 10.80 / 12.64 / 9.47 ps at tt / ss / ff against 10 (sign-off run of commit 2fe8f50). The 7 mV/ps differential slope of a tap turns every mV of a two-fin pair's offset into about 0.15 ps, and the 11 uA tail slewed the amplifier node slowly enough for the mirror's offset to count as well. A side deck of 48 seeded copies beside a nominal one, driven by a 7 mV/ps tanh edge into 1 fF (tt, schematic), gave these rise delay sigmas:

| Input pair / mirror (split fins a side), tail fins | Rise delay sigma (ps) | Supply current, input steered (uA) |
|---|---|---|
| 2 / 2, 1 (before) | 3.09 | 17.2 |
| 6 / 4, 2 | 1.35 | |
| 8 / 4, 2 (built) | 1.10 | 36.9 |
| 8 / 6, 2 | 1.13 | |
| 8 / 8, 2 | 1.35 | |
| 8 / 4, 3 | 1.06 | |

  A mirror larger than four fins a side loads the amplifier node and gains nothing, and a third tail fin buys little for another 10 uA. Every tap's copy changed alike, so the cells stay equally loaded. The loop bench at tt by hand (commit 52acd6e) gave a detector sigma of 2.90 ps against 5.39, the worst seed 14 at −5.42 ps, a loop mean of 0.49 ps and spe_ps of 4.93 ps, with lock_err_ps 0.615 ps and 1.465 mW against 1.224. The line bench by hand (commit 626be31 with the shunt change below) gave span_fast 459.4 ps at ss (441.0 before, limit 500) and 333.9 ps at ff, and span_code_move 0.210 / 0.371 ps at ss / ff (0.133 / 0.427 before). The lock band moved to 1 at ss and 4 at ff. The timing bench at ff put the earliest sampling instant at 5.82 % of T against 6.3 %, because the divider's d2s is 5 ps faster.
- **Code run stopped at ff.** With the larger d2s the line bench's code run at ff stopped 77 ps in with a time step too small at node xdrvckp1.n_m0_d, the bench clock's kit inverter, at 0.4 GOhm of node shunt, with ngspice's own tolerances as well. The same deck ran at 0.3, 0.5 and 1 GOhm. A run whose time step collapses now goes on to the next shunt, as one without an operating point does.

### Sampler

- **Tap load changed with the clock phase.** The input devices carry a channel during evaluation and hardly any during precharge, so a tap crossed 0.2 ps later while clk_div4 was high. With the line, that is a pattern on the span with a period of 4 T. A one-fin gate capacitor on each input, with its channel on ck, is on while the sense stage is off. The shift is now 0.002 ps at tt.
- **Over the device budget.** With the compensation, a NAND SR latch made 19 devices. Two set PMOS and a weak cross-coupled keeper hold q with 6 devices, 17 in all.

### Divider and sampling instant

- **Sampling instant late with the divider on t1.** The d2s (32 ps), the divider (19 ps into 4 samplers) and the sampler aperture (10 ps) add 61 ps at tt, against the T/16 (39 ps at 1.6 GHz) that t1 leaves. The instant falls at 18.4 % of T at 2.0 GHz tt and at 19.5 % (1.6 GHz) and 22.7 % (2.0 GHz) at ss, against the 20 % edge of the lock window. The d2s delay follows from the 35 ps tap edges and its 11 uA tail, so 39 ps is out of reach. With the divider on t0 and all 17 samplers on clk_div4 the instant falls at 8.3 to 13.5 % of T at tt and 6.6 to 18.3 % over tt, ss and ff, inside the 5 to 20 % window at 1.2, 1.6 and 2.0 GHz (timing bench, signoff run).
- **Divider slowed by 17 samplers.** The core hangs all 17 samplers on clk_div4, not 4, and clock-to-q grew from 24 to 35 ps with a 6-fin driver. A 10/8-fin driver with a 3-fin output stage in flop B gives 19 ps with 4 samplers and 26 ps with 17 at tt (35 ps at ss).

### Tap edges of the timing bench

The chains now drive t0 from a receiver cell and two more cells in the band and on the control that put the cell delay at T/16 at each frequency, with the core's loads on every tap, and the d2s, aperture and seeded runs replay one settled period of the 1.6 GHz chain's t0 through B-source pwl. The band is the one whose cell delay at capp − capn = 0 lies nearest T/16, from a calibration run of all eight bands at five levels of capp − capn read into vctrl through the DDA's DC curve (`areastrobe/taps.py`). Figures are from the timing bench by hand; the before figures at ff are the run with the new d2s on 35 ps ramps.

| Figure | ss ramps | ss line | ff ramps | ff line |
|---|---|---|---|---|
| sample_instant_latest_pct (max 20) | 17.66 | 18.66 | 10.04 | 10.92 |
| sample_instant_earliest_pct (min 5) | 10.35 | 10.72 | 5.82 | 6.16 |
| Band and capp − capn at 1.2 / 1.6 / 2.0 GHz (mV) | | 7, −2.2 / 1, +0.7 / 0, +40.8 | | 7, −11.9 / 4, +3.2 / 1, +3.1 |
| t0 / t1 slope at 1.6 GHz (mV/ps, differential) | 13.7 at the source | 6.87 / 8.08 | 13.7 at the source | 7.74 / 8.73 |
| d2s rise delay (ps) | 37.14 | 42.33 | | 25.22 |
| Seeded sampler shift sigma (ps) | 1.39 | 2.30 | | 1.85 |
| Seeded d2s rise sigma / worst pair (ps) | 1.32 / 3.33 | 1.98 / 5.42 | | 1.47 / 4.08 |
| cpu_s | 183.4 | 320.9 | 174 | 339.6 |

The slopes at 1.6 GHz lie within 12 % of the loop's own (6.9 and 7.9 mV/ps at tt). The d2s is about 5 ps slower on the shallower edge (ss), which is most of the rise in the instants, and the sampler's and the d2s pair's offsets turn into more time. The latest instant, at 2.0 GHz and ss, keeps 1.3 % of T. The kick run still uses the ramps through 6 kOhm, because a replayed tap is stiff and shows no kick. Both benches now need dcell, rbias and dda in their netlist, the timing bench tgmux as well and the output bench sampler, and stop with a message naming any that signoff's netlist lacks.

- **Calibration levels short of 2.0 GHz at ss.** The first ss run stopped in the calibration: band 0 gave 31.38 ps at +40 mV of capp − capn, over T/16 at 2.0 GHz (31.25 ps). The line reaches 2.0 GHz at ss only at +40.8 mV, inside the fast rail trip (rail high at +50 mV). The levels now run to ±45 mV.
- **Stiff vctrl stopped the calibration.** With vctrl from a fixed source, rbias and the multiplexer's matching capacitors, the calibration run stopped at 5 fs with the time step too small, at node shunts of 0.4 and 1 GOhm, with and without gmin stepping (calibration deck by hand, tt). With reltol 5e-3, abstol 1e-9 and vntol 1e-4, as in the detector path, it ran, and ngspice's own tolerances are tried again if the step collapses.
- **The calibration reads the cell delay short.** The calibration's 24 cells share one rbias, and at vctrl 0.2972 V band 1 gave 39.01 ps there against 39.57 ps for cell 1 of a timing chain whose rbias carries 4 cells (tt, by hand); with an rbias for each band the calibration gave 39.34 ps. The chains' cell 1 therefore runs 0.5 to 1.9 % slower than T/16 (cell_delay figures, ss and ff). We kept the shared rbias, which saves 9 CPU-s a run, and the chains print their own cell delay and slopes.
- **Calibration step with the receiver (open).** A calibration level changes 0.3 T after a clock rise, which was after the measured edge had left the tested cell (0.26 T at ss in band 7's slow level). With the receiver ahead of the cell that stands for t0, that edge leaves the tested cell about 0.39 T after the rise in band 6's slow level at tt (20 ps of bench clock and three cells of 75 ps), so the slowest bands' slow levels see the step while the edge is in flight. Only the bands and levels around T/16 at each frequency set a drive; the chains print the cell delay that they run at (52.0 ps at 1.2 GHz, tt, timing bench by hand), and their instants are measured on the chain itself. Moving the step to about 0.45 T after the rise would keep 0.85 T from the step to the next measured edge's pass through the tested cell; not yet done or run.
- **Bench cost.** Against the ramps the timing bench gained the calibration (about 27 CPU-s) and heavier chains (cells, rbias and a multiplexer on the taps, about twice the CPU time), and the replayed runs take about 13 % longer (seeded sampler walk, old and new decks back to back, ss). With the unchanged kick and start-up runs as a measure of the machine's load (1.4 times slower in the new run), the bench costs about 25 % more than before.

## Output path

The trial runs were single-corner transients of one block with its real load; the output bench is `benches/output.py` (schematic).

### tgmux

- **Selected tap 3.8 ps slower.** With the bare tree (single-fin PMOS pass devices) the selected tap was 3.8 ps slower than an unselected one and a tap whose first-stage device was on but whose group was deselected 2.5 ps slower (mux trial, tt, 6 kOhm taps). The on device hands the tap the group net and, through the second stage, the output net and the d2s input. We added an NMOS capacitor on every tap and on every group net, switched by the active-high select line, sized so that each tap sees the same load in all three states.
- **PMOS matching capacitors did not switch.** Our first matching device was a PMOS with source and drain on the tap. Both junctions then load the tap in either state, and 13 extra fins moved the on and off loads by almost the same amount (0.085 ps a fin of difference). We turned the device round: gate on the tap, source and drain on the select line, so the junctions hang on the select line and only the channel switches.
- **Matching tracks the corners only to about 0.5 ps.** The NMOS capacitor gains more at ff than the PMOS path it replaces. With 23 fins the span moved 0.20 ps at tt and ss and 0.49 ps at ff in the output bench (sel 0, 5 and 15, 6 kOhm tap sources). On the real line the same capacitors left the on state heavier: codes whose first stage selects taps 3, 7, 11 and 15 gave a span 0.55 ps longer than codes on taps 0, 4, 8 and 12 at tt, 0.44 ps at ss and 0.07 ps shorter at ff (line and bias deck, control held, lock band of each corner). With 27 fins ff went to -0.73 ps. 25 fins give +0.25, +0.19 and -0.39 ps at tt, ss and ff (same deck), inside the 0.5 ps target with little margin at ff. The line bench, at each corner's lock band, prints 0.06, 0.12 and 0.48 ps (signoff run). The output bench's 6 kOhm tap sources now give 0.17, 0.12 and 0.94 ps; we hold the line bench, whose taps are driven by the cells, to the target.
- **Span measured across a code change.** The line bench first held each code for six cycles and averaged four spans, the last of which ended after the next change. Switching the select lines kicks the taps by 2 to 3.5 ps for one cycle, so span_code_move read 1.4 to 1.9 ps (CI run, all corners). Each code now holds for seven cycles and a span that ends after the next change is refused.
- **The matching costs devices.** The 40 matching capacitors and the 8 active-high select inverters they need bring tgmux to 136 devices, against about 120 planned. Each tap carries about 2 fF of multiplexer load in every state, which the line's fixed load can give back.
- **Operating point fails with many tied capacitors.** Decks holding the matching capacitors often report "Dynamic gmin stepping failed", after which source stepping converges. The runner first read that message as an error; it now fails a run only when the operating point itself fails. The output bench sets `gminsteps=0`, which sends the operating point straight to source stepping. With the whole core, even source stepping failed (see the loop notes below).

### dcc

- **One starved inverter ran out of half period.** The first design starved both edges of one node, with NMOS code capacitors for the fall and PMOS code capacitors for the rise. MOS capacitors switch only about half of their capacitance (the overlap stays), so the fixed delay came to about 45 steps. At 0.6 % of T a step the starved node no longer reached the rails within half a period and the duty went non-monotonic (dcc trial, tt, unit of 2 fins). A conditional keeper restored the swing, but see the next note.
- **Centre moved with the corner.** With the keeper the code-16 duty sat 1.1 % above the input at tt, 4.8 % at ss and 0.3 % below at ff (dcc trials with vbn from rbias at a 0.40 V swing). The PMOS capacitors are worth 1.5 times the NMOS ones at ss and 1.15 times at ff, so the two edges drift apart. We rebuilt the corrector as four inverters whose falling edges are all starved from vbn. x and z carry the code capacitors, y and out carry a fixed copy of the code-16 load, and every timed edge is an NMOS current into NMOS capacitance. The centre then stays within 1 % over corners.
- **Step share of T still varies.** With vbn from rbias at a fixed 0.40 V swing the step is 0.46 % of T at ss, 0.62 % at tt and 0.73 % at ff (output bench, signoff run). The capacitors sit close to threshold near the trip point, so their value follows Vth and temperature more than the tail current does. At ss the codes reach -7.4 % and +6.7 % from code 16 (same run), short of the ±9 % target but enough for a 45 to 55 % input with 1.3 % of line distortion. The true share at lock depends on the swing and band that the loop picks at each corner, which the output bench does not reproduce.
- **Centre pulled down by the input shaping.** Squaring up the obuf input (see obuf) moved code 16 to 0.85 % below the input duty at ss and left +6.1 % of range above it. We raised the fixed load on y and out from 58 to 62 fins, which puts code 16 at 49.96 % for a 50 % input at ss (output bench).
- **Range short at ss, step too large at ff.** With the legs starved from vbn, the output bench gave 0.455, 0.621 and 0.727 % of T a code at ss, tt and ff, and a range of −7.41 / +6.71 % about code 16 at ss, against the ±9 % that a 45 to 55 % input needs with the line's distortion (design review R14). A larger unit would have taken ff past 0.8 % a code, since the step there was 1.6 times the step at ss. The step follows the code capacitors' gate capacitance over the current that discharges them. The capacitance switched between on and off at 0.5 V is 32, 40 and 54 aF a fin at ss, tt and ff (C-V runs of a 54-fin device), because the ff models have 0.75 nm of oxide against 1.25 nm at ss, while a 3-fin device at vbn carries 21.6, 24.1 and 29.7 uA (DC runs with rbias at a 0.40 V swing). A stack of three 2-fin devices with the gates on vdd carries 21.5, 31.8 and 43.8 uA, about the capacitance's ratio, and gives 0.689, 0.626 and 0.625 % a code (output bench), with ranges of −11.66 / +9.69, −10.08 / +9.31 and −9.98 / +9.40 %. vbn is no longer used in the corrector.
- **Bit weights off binary.** Bits 1 and 3 had 7 and 27 fins against 6 and 24 for units of 3, so the bits weighed 1 : 2.29 : 4.64 : 9.0 : 18.0 units at ss, and the single steps ran from 0.37 to 0.57 % at ss and from 0.59 to 0.94 % at ff (all 32 codes by hand, d2s on a replayed tap 15 into dcc and obuf). The switched part of a MOS capacitor goes with its fin count, so the bits are now exactly 4, 8, 16, 32 and 64 fins, and the single steps lie within 0.57 and 0.78 % at every corner.
- **Tried and dropped.** With the vbn legs kept, 6-fin PMOS devices on the fast rises (less of the step taken back) brought the ratio of the ff step to the ss step from 1.6 to 1.36, and stronger PMOS devices on y and out, which make those stages trip earlier on x and z, did not change how much the code slows x (51.6 against 51.4 ps from code 31 to code 0 at ss). With the stacks, a unit of 5 fins on a stack of four 3-fin levels gave 0.86 % a code at ss with −15.6 / +11.0 % of range, because the slowest node at code 0 falls into the knee of the capacitors' C-V curve, and the low codes stepped by nearly 1 %.
- **Centre.** The stacks and the new capacitors left code 16 1.6 % below the input at ss and 0.8 % at ff (hand runs, the fixed load at the code-16 share). The fixed load on y and out went from the code-16 share of 60 fins to 66, which gives −0.50, −0.11 and +0.35 % against the input duty at ss, tt and ff (output bench).
- **Wait of the trim.** With 0.69 % a code at ss the averager needs 332 clk_div4 cycles at 500 MHz to settle to 0.1 % of duty after a 16-code step (output bench's trim_wait_cycles, 303 with the old legs), more than the logic's 305. The logic now waits 340 cycles after a code step; its bench and the d_cosim check pass unchanged (17 cases, 165 checks).

### obuf

- **Strobe pulse cut short by oe.** With the latch and the gate both on the obuf input, dropping oe while the strobe was high cut that pulse to 287 ps at ss (output bench, sel 3 to 4). The corrector's last falling edge is starved and slow, so the latch's PMOS clock opened before the NAND saw the input low, and the new oe reached the gate inside the pulse. Both now take a squared-up copy of the input (two inverters), and the latch clock is one further inverter late.

### cmp

- **Latch state set the decision.** The comparator first held its decision with NAND gates whose upper NMOS took the sense-amplifier outputs. The load on each output then depended on the held state, and a ±0.5 mV input stayed on its old decision (cmp trial, tt). Moving the outputs to the grounded NMOS of each NAND removed the memory, and the threshold now lies within 0.08 mV of zero on both ramps.
- **Offset used up the trim range.** With 8-fin input devices (m=4) and single latch devices the offset was 11 mV sigma over four seeds (output bench, tt), close to 0.8 % of duty. The swap cancels it in the mean, but each of the two searches must still land inside the code range. Input devices of m=16 and latch devices of m=4 bring it to 2.2 mV sigma (output bench, tt).

### dcsense

- **Averager just short at ff.** 117 kOhm and 800 fF give 93.6 ns, which is 59.9 ns at ff (0.8 × 0.8). We use 118 kOhm, 94.4 ns nominal, 60.4 ns at ff and 135.9 ns at ss.

### Output bench

- **Pulse-source taps doubled the run time.** Thirty-two pulse sources put a time-step breakpoint at both ends of every tap edge, and a 6-period multiplexer run took 30 s against 13.5 s with smooth sources (mux trial, tt). The bench drives each tap with a tanh of a sine (35 ps from 20 to 80 %) through 6 kOhm. One corner still takes about 9 CPU-minutes over two processes, most of it the 31-period path run.

- **Taps from the line.** The path and multiplexer runs now replay one period of each of taps 0 to 15 from a drive run, where the whole line, in the band and on the control that put its cell delay at T/16 at 1.6 GHz, carries every tap load of core.sp with the samplers' clock held, and the select steps through 0, 5 and 15. span_move_ps and tap_load_move_ps come from that run, each tap's delay taken from the edge that drives it. At tt (band 1, capp − capn −1.5 mV, output bench by hand) the taps crossed at 7.16 mV/ps (t0) and 8.52 mV/ps (t8), and the line's span was 618.1 ps. The shortest strobe pulses went from 312.0 / 312.0 / 312.1 ps to 309.4 / 304.3 / 310.5 ps (oe, sel 0 to 15, sel 3 to 4; at least 281.25), the delay at sel 0 from 354.5 to 357.8 ps, the multiplexer sigma from 0.43 to 0.63 ps, and dcsense_tau_ns stayed 97.27. cpu_s rose from 183.7 to 264.7: the calibration 26, the drive run 36 and the replayed runs about 20 % more (path 56.7 against 45.8 CPU-s, the comparator runs as before).
- **Tap loading larger than on the ramps (open).** The drive run gives span_move_ps 0.66 and tap_load_move_ps 0.76 at tt, against 0.25 and 0.25 on the 6 kOhm ramps. The selected tap runs 0.5 to 0.7 ps slower than when deselected (t0 40.07 against 39.33 ps from the clock, t5 39.08 against 38.47 ps), and a second edge at each code agreed with the measured one within 0.07 ps. Over t16 − t0 the move is 0.37 ps, where the line bench prints 0.04 ps at tt over its eight codes; we have not found what sets the difference (the line bench holds vctrl through the DDA and runs the samplers' clock).

### Duty trim bench

- **The RTL in the deck would take hours.** A trim is about 3,600 clk_div4 cycles, 14,400 periods at 1.6 GHz, and the output path costs about 1.5 CPU-seconds a period (path run of the output bench), so one trim through d_cosim would take about 6 CPU-hours. The bench runs the RTL under cocotb instead and takes each decision from two short transistor runs (areastrobe design, section Duty trim bench).
- **Averager attached to the recording.** The first recording runs carried dcsense itself, which starts from its operating point with avgp and avgn at the rails. The strobe_b driver's output resistance then moved the recorded levels, and the averager difference on the replayed strobe came out 10.8 mV (0.8 % of duty) further from zero than with the averager's resistors returned to its settled levels (tt, code 16, seed 31, 43.7 % input). The recording now returns them to vdd/2, which leaves 1.6 mV at 6.5 % from 50 % and nothing at 50 %.
- **Decision run cost.** With a 4 ps largest step and four kept decisions the decision run took 3.5 CPU-seconds, and with about 7 recording and 10 decision runs a trim a corner would have taken about 25 CPU-minutes. A 10 ps step and three kept decisions take 1.2 CPU-seconds, with the averager moving 4 uV over the decisions against 1.3 uV and the same decisions (tt, code 16, seed 31). The recording runs keep 4 ps, since 8 ps moved the duty by 0.024 % against a 2 ps run.
- **Operating point at ss.** The first ss run stopped on a recording run (seed 34, 50 % input, code 14): source stepping found a singular matrix at an internal node of the corrector's always-on capacitor Nwon, and the transient operating point failed too. The same deck with a 0.4 GOhm shunt on every node converged (duty 48.77 %). A run whose operating point fails now runs again with the line's shunts in turn, and the bench counts them (shunted_runs).
- **Extra decision run at the swap.** The trim raises swap one cycle before it puts code 16 back for the second search, so the bench runs one decision at the first search's last code with swap high that the RTL never votes on, about 1.2 CPU-seconds a trim.

- **Time step collapsed in a decision run at ff.** With the line's and the multiplexer's wire doubled, a decision run at ff stopped with the time step too small at avgp (dcc bench by hand at wire_scale 2, ff). The bench retried only a run whose operating point failed. A run whose time step collapses now goes on to the next node shunt as well, as the line's runs do.

### Duty trim with the measured line distortion

- **Trim at the end of its range at ss.** With the outer input duties widened by the tap spacing bench's 3.45 % instead of the 1.3 % assumed before, the 41.55 % input needs codes 30 and 31 at ss, and 4 of its 6 trims ended on code 31 (dcc_fail 5 over both searches; dcc bench by hand, ss). Every trimmed duty still lies within 0.71 % of 50 % (duty_err_pct, at most 1.5), because code 31 gives +9.69 % about code 16 at ss. The margin on that side is the range, not the row. The distortion's mean is negative (tap 15 comes out narrower than the input), so the widening on the high side is conservative by about 2 %.

## Tap spacing bench

- **Select change inside the code-0 window.** The first bench run read tap_dev_ps 8.03 ps and a nominal tap 12 deviation of +2.3 ps (signoff sim, tt). The first select change fell in the last cycle of the code-0 window, 395 ps after its clock rise, and kicked the line's taps that crossed in the next 200 ps by up to 4.5 ps (tap 12), so the window's mean and the kick it gave codes 9 to 15 were wrong. The first change now waits a cycle after the window. The nominal line's worst deviation fell from 2.92 to 1.83 ps.
- **Output window caught the next edge.** The multiplexer output's crossing was first looked for up to 1.3 T after its clock rise, which also holds the next cycle's crossing of code 0. Each code now looks within half a period of its tap's expected place.
- **Seed spans far from their targets.** At the nominal lock level seed 3's span was 544 ps against 625 ps (tt), mostly the DDA's and the replica's offsets, which the loop takes up through capp − capn. One step along the nominal log slope left some seeds more than 1 ps off, so the bench takes up to three more level runs along each seed's own secant (24 extra runs over 16 seeds at tt).
- **Row tap_spacing missed (open).** Every run of the row so far, in order (limit 8 ps, tt, schematic, 16 seeds):
  1. Bench fault, not a design attempt: 8.03 ps with a select change inside the code-0 window (first entry above), tgmux and line as landed (`signoff sim`, tt, by hand before commit d206a22).
  2. The design as landed: 8.06 ps at seed 16, tap 15, with a nominal worst of 1.83 ps (`signoff sim`, tt, by hand on the bench as committed in d206a22, and the same 8.063 ps in the sign-off run of commit 0bc78ec). Seed 16's loop holds its span 4.40 ps short, which puts −4.13 ps on tap 15, and every code sits about 1.1 ps early against code 0. A settle run that held codes 0, 1, 0, 5 and 4 for seven cycles each showed that this is no transient of the select change: the multiplexer passes t0 in 30.48 ps and taps 2 to 15 in 29.6 ps from the first measured cycle on, and t0 runs 0.57 ps later while it is selected (nominal, tt, by hand). Cell 0 takes the CMOS clock and is the receiver, so t0 and t1 have edges of their own shape.
  3. Divider load taken off t0, a diagnostic, not the design: the nominal line without the divider's d2s on t0 gave deviations 0.4 ps worse (nominal codes run, tt, by hand), so t0's extra load is not the cause.
  4. A multiplexer with replica group nets (commit 4e05002 on branch wire-loads2, made for the doubled wire, not in the design): 8.17 ps at seed 16, tap 15, nominal worst 1.53 ps, tap 15 distortion 3.66 % (mean in magnitude plus three sigma), 5156 CPU-s (`signoff sim`, tt, by hand on a copy of commit d206a22 with that tgmux.sp). Code 0's offset stayed.

  5. A receiver cell ahead of cell 0, the first design change aimed at the row. With the CMOS clock on cell 0, the input pair's common mode at the crossing is half the supply where every other cell's is near vdd − 0.2 V, so t0's edge had a shape of its own. Cell 0 now takes the receiver's differential output, and the receiver's output carries the wire only. In the nominal codes run at the loop's band and level (band 2, 4.74 mV, tt, by hand) the deviations of codes 1 to 15 went from −0.94 … −1.83 ps to −0.25 … −1.01 ps, and t1 − t0 from 39.81 to 39.47 ps against a mean of 39.0 ps for the other cells. The receiver's devices draw their offsets after every other device, so the other devices keep the draws of runs 2 to 4. The mismatch bench by hand (tt, 4324 CPU-s) read tap_dev_ps 7.71 ps at seed 16, tap 15, and the row is met by 0.29 ps. Seed 16's span error moved from −4.40 to −5.13 ps, because the detector path's drive run got the receivers too and its nominal offset fell from 0.76 to 0.09 ps, so the code-0 gain of about 1 ps showed as 0.36 ps on the worst tap. Nominal worst 1.01 ps; detector sigma 3.00 ps; cell sigma 0.85 ps; tap 15 distortion 3.50 % (mean in magnitude plus three sigma). The line bench at tt read the same band ends within 0.6 ps, span_code_move 0.381 ps (0.335 before) and 1.039 mW (1.011 before); ripple at tt dj50 4.55 ps and dj300 8.43 ps (4.67 and 8.32 before); output and duty trim benches at tt within 0.05 % and 0.1 ps of the sign-off run of commit 0bc78ec, except t0's slope (7.79 mV/ps against 7.16, now near t8's 8.40). The timing bench's chains, the model bench's chains and the detector path's drive run each got the same receiver ahead of the cell that stands for t0.

  One lever is left unused: a smaller detector-path offset (sigma 3.00 ps), which sets most of the worst seed's error. t0 also still carries one d2s more than taps 1 to 15 (the divider's), which keeps t1 − t0 about 0.5 ps long.
- **Code run without a settle cycle.** To cut the bench's CPU time by about a third, a code run measured each code in the cycle right after its select change, half a period after the change. The multiplexer output crossed twice in the window of code 4 (nominal, tt, by hand), after the three-bit change from code 3, so each code keeps its settle cycle.
- **Level runs stopped with the receiver.** The first two runs with the receiver stopped in a seed's first level run. In the first, tap 16 crossed more than 1.4 periods after its clock rise: the receiver adds a cell ahead of t0, and before its search a seed's span at the nominal level lies anywhere from about 0.4 to 1.1 ns. Taps were then looked for within 1.8 periods. In the second, seed 10's span of 1074 ps still put tap 15 past that; with the wire doubled the spans grow by about 2.5 %, so taps are now looked for within 2.0 periods. Both runs drew the offsets in netlist order, in which the receiver's 126 devices came first and moved every other device's draw. With the receiver's draws last, every device keeps its earlier draw and the third run passed.

## Multiplexer matching with the wire doubled

- **span_code_move over its limit at twice the wire (open).** With every wire capacitor of the line and the multiplexer at twice its value (wire_scale = 2), span_code_move read 0.686 ps at tt against 0.335 ps at 1x (`signoff sim` of the line bench, tt, commit 13c6a64 on branch wire-loads2, the landed tgmux), over the 0.5 ps of design review R8. Codes 0, 3, 4 and 15 separate the move into the second stage's mismatch (A − B, code 4 less code 0) and the first stage's (B − C, code 3 less code 4). In the line bench's code run at vd = 0, in each corner's lock band at 1x (1, 1 and 4):

  | ps | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x |
  |---|---|---|---|---|---|---|
  | A − B | +0.32 | +0.30 | +0.09 | −0.01 | +0.37 | +0.41 |
  | B − C | 0.00 | +0.38 | +0.11 | +0.35 | −0.32 | +0.01 |
  | Move | 0.34 | 0.69 | 0.21 | 0.35 | 0.37 | 0.45 |

  The group net's wire is seen only by a tap whose first-stage device is on, and the 25-fin matching capacitor that stands in for it on a deselected tap has no wire. So the first stage's balance moves by about 0.35 ps for 0.15 fF of wire. Every attempt was recorded on branch wire-loads2, in four-code runs at each corner and scale, with the ripple bench's 50 MHz run at tt (band 1, −3.70 mV, where the landed tgmux gives dj50 4.68 ps). None of them is in the design, and none went through a sign-off run.
  1. A wire stub. Each tap got a single-fin PMOS, on while the tap is deselected, into a stub net with the group net's wire, and the matching capacitor went to 21 fins. B − C read −0.41 ps at 1x and −0.69 ps at 2x (tt). The light stub shows its wire almost twice as fully as the group net does, whose wire sits behind the pass device with about 1.5 fF of other load.
  2. A replica group net on each deselected tap in place of the matching capacitors (single-fin PMOS, drain junctions, a 12-fin NMOS capacitor like Ne, the group net's wire). B − C held at −0.19 ps at both scales (tt), but the line ran 31 ps short at vd = 0 (tt), because the matching capacitors' overlap had been part of every tap's load, and A − B rose from 0.32 to 0.43 ps at ff.
  3. Attempt 2 with the old capacitors held off at 13 fins as a fixed load, and Ne and the replica's capacitor at 16 fins (commit 4e05002). The move read 0.085 / 0.101 ps at tt, 0.088 / 0.168 ps at ss and 0.059 / 0.076 ps at ff (1x / 2x), and the line bench under `make wires` agreed (0.087 / 0.094, 0.085 / 0.165, 0.216 / 0.161 ps, commit 3366256). But dj50 rose to 6.23 ps at tt and 7.10 ps at ss against 4.67 and 5.38 (`make wires`, 1x), which loses the 6 ps stretch at tt. The replica's capacitor, returned to ground on a net that follows a tap, follows the supply as the band capacitors do: with its source and drain on vdd dj50 read 3.36 ps, and without it 2.75 ps.
  4. Attempt 3 with the replica's capacitor held off on vdd, at 41 fins to restore the balance at tt. dj50 read 5.20 ps, and B − C +0.21 ps at ff and −0.08 ps at ss, because an off capacitor does not follow an on one over the corners (move 0.39 ps at ff, 1x). With Ne and the replica's capacitor both PMOS capacitors on vdd, A − B needed about 84 fins. Dropped, and so was Ne at 16 fins on the landed tgmux, which took B − C at 2x to +0.79 ps (tt).
  5. Attempt 1 with the stub's wire at 0.58 of the group net's, so that it moves C as the group net's wire moves B, and the matching capacitor at 20 fins (commit 9aa8ad1). The move read 0.319 / 0.313 ps at tt, 0.093 / 0.198 ps at ss and 0.379 / 0.423 ps at ff, and dj50 4.22 ps. A − B set the move at tt and ff. The line ran about 2 ps short at vd = 0, and the line bench at tt then chose band 2, where the move read 0.469 ps; the loop's search picks band 2 at tt as well.
  6. Attempt 5 with Ne at 14 fins, which halves A − B, and the matching capacitor at 22 fins (commit 0a22128). Ne at 16 fins and the capacitor at 23 balanced tt and ff better still (0.056 and 0.036 ps) but took ss the other way (0.248 ps at 1x, 0.487 ps at 2x), because Ne and the matching capacitors are NMOS capacitors and the path they stand for is PMOS. The line bench under `make wires` read 0.151 / 0.171 ps at tt, 0.175 / 0.403 ps at ss and 0.200 / 0.501 ps at ff; at 2x and ff the line ran slower and chose band 3, where B − C falls to about −0.4 ps.
  7. Attempt 6 with the matching capacitor at 21 fins (commit 174e73a). In the four-code runs: 0.387 ps at tt in band 2 (1x), 0.283 ps at ss (2x), 0.230 ps at ff in band 4 (1x) and 0.231 ps at ff in band 3 (2x), against 0.217, 0.403, 0.176 and 0.387 ps with 22 fins. The line runs about 6 ps long at vd = 0 in band 1 (tt), and tgmux has 174 devices against 140. The line bench under `make wires`, the other benches and the report were not run on it before the work stopped.

## Doubled wire loads

- **Report from a sign-off run and make wires.** `make wires` runs each bench that sees the line's or the multiplexer's nets as one `signoff sim` a bench and corner at a wire scale. Running it at 1x as well would have cost about as much CPU as a sign-off run, so the report's 1x table is read from the sign-off run of the same design (`python3 -m areastrobe.wires collect-signoff`), which holds every one of those benches at every corner. The report then checks that both tables come from commits whose circuits, benches, model, RTL and configuration are the same.
- **First doubled-wire runs with the receiver.** On commit 47b0126 the line bench failed at tt and ss at twice the wire (see Line and bias); those runs were stopped and every bench ran again on commit 81985e1 (`make wires`, 22 runs, two ngspice processes a run, four for the mismatch bench).
- **Rows missed only at twice the wire.** span_code_move read 0.714 ps at tt and 0.503 ps at ff (0.5 ps limit of design review R8), and tap_dev_ps 8.41 ps at tt against 8 (seed 16; nominal worst 1.28 ps, detector sigma 2.94 ps). Both are on `signoff/pending` as wire-load rows. No attempt at the doubled wire has been made on tap spacing; the seven multiplexer attempts on span_code_move are listed above and none is in the design.

## Control path

Figures come from the dda and cp benches (schematic) unless a note names another run.

- **A of 0.26 does not fit 0.7 V.** With a +-0.25 V input range the DDA input pair would need inputs up to 0.48 V under a PMOS source, and the pump's output-resistance mismatch grows with the range (about 12 % at the ends). We use two matched PMOS pairs, so A is set by matching at about 0.97, and the range is +-67 mV.
- **The pairs saw different tail voltages.** With capp and capn at a fixed common mode, pair A's tail sat 40 mV away from pair B's and A ran from 0.73 to 1.1 over the range. The pump's common-mode loop now holds capn at vctrl, so both pairs share one common mode and A stays within 0.95 to 0.97.
- **A single-stage DDA passed supply ripple.** A five-transistor OTA with vctrl on the mirror output moved vctrl by 1.2 mV for 20 mV of ripple, because the NMOS mirror is referred to vss while the output follows vdd. The DDA is now two stages: a symmetric first stage and an NMOS driver into a diode-connected PMOS load from vdd, which refers vctrl to the supply as the cell loads are.
- **An off PMOS is no resistor.** Filtering vref through an off PMOS (about 250 MOhm) let the gate tunnelling of the devices on vref shift V0 by 7 to 13 mV. vref now comes straight from a 0.17 uA divider of two diode pairs, and a 1.5 pF gate capacitor to vdd makes it follow vdd above about 2 MHz.
- **A stacked output driver unbalanced the first stage.** With the driver at a higher current density than the mirror, the first-stage output sat above the mirror node and A fell to 0.84 at ss. The driver now runs at the mirror's density (20 fins, stacked).
- **The first rail comparator never tripped.** Its loads sank less than half the tail current, so the tail starved and both outputs sat high until the extreme. rail now compares two vctrl-gated sensors against copies of the tail current (both PMOS near vsg = V0).
- **The reference loop had two integrators.** The amplifier output (refgate) and the sense node both integrate, and with 0.3 pF on refgate the loop rang with a period of 80 ns at ff. refgate now carries 1.2 pF and sense 36 fF (six times Cref); the loop settles in about 150 ns from a seeded start. The loop was later given a zero (see below).
- **Switch charge against a small Cref.** With Cref at 3 fF the reference current came out 16 % high from switch injection. Cref is 6.2 fF with single-fin switches.
- **Pseudo-NMOS idle sat at mid-rail.** With 1-fin inputs against the 1-fin load, idle stayed near 0.3 V and the divider tops were half on. The inputs are now four times the load (16 fins against 4).
- **Divider taps are not linear in resistance.** A tap moves as 1/R, so equal segments cannot give steps of 33.5 mV around 0.3 V. Each tap has bit-controlled segments at the vdd end whose sizes were fitted over the three corners; capp - capn is the difference of two taps, so the irregular code map needs no decoder.
- **The static Icp is not the loop's Icp.** With capp and capn held by sources, the NMOS sinks run 15 to 25 % below the PMOS sources; in the loop the common-mode amplifier raises them to match, so a pulse carries the PMOS current. The gain is therefore taken from the change of capp - capn per ps of pulse width, and Cref is set on that figure.
- **A capacitor across the bias lines made disabling fail.** It cancelled the drain kicks of the switching sources and sinks, but pulling pbias to vdd then kicked nbias up and left the sinks on; with en low and UP still pulsing, capn ran down by 1 mV a cycle. We removed it: nbias now drains through its own diode when pbias goes high, and the pulse gain spread over the corners came out smaller without it once the common-mode capacitors were in.
- **A preset release pulled the common mode to vss.** The divider bottoms switch off one inverter delay after the tops, and in that time they pulled capp and capn from 0.29 V to 0 V; nothing restores the common mode until the pump pulses again. A faster decode (4-fin load, 16-fin inputs, 8-fin inverter) and 20 fF from each node to vdd leave a drop to about 0.14 V, which the common-mode loop removes within a few reference cycles once the pump runs.
- **The reference has a zero-current state.** With ck static there is no charge packet, so the DC operating point has no reference current, and every testbench seeded refgate with `.ic`. The pump now has a start-up bias and a pre-bias leg (see Pump reference and pump matching below), and no deck seeds it.

### Open points of the control path

- DDA output noise from 45 to 800 MHz is 0.60 / 0.78 / 0.50 mV rms at tt / ss / ff (dda bench, .noise, schematic), 2.5 to 2.7 ps rms at tap 15 in the model's random jitter estimate, against the 0.5 ps allotted to the control path in the areastrobe architecture, Loop budget.
- The pump's change of capp - capn per ps of pulse is 0.0325 / 0.0316 / 0.0351 mV/ps at tt / ss / ff (cp bench, after the repairs below), so it now tracks within 8 %. G still falls to 0.094 at ss in the model, because the line's gain at the lock point falls with temperature (model bench), and loop_bandwidth misses at ss.
- Icp/f_ck drops by 4 to 8 % from 300 to 500 MHz (largest at ff), because the sense node's ripple and the DIBL of the mirror change with the packet rate.
- en low with the PFD still pulsing moves capp - capn by 0.028 mV a cycle at ss and under 0.002 mV at tt and ff, now that en opens switches at the drain switches (cp bench).
- While a preset is active the dividers and the decode draw about 1 mA at tt (0.76 mA at ss, 1.5 mA at ff), the price of 5 ns settling onto 300 fF with steps fitted to 3 % (cp testbench, schematic). The settling has 40 % margin at tt and 13 % at ss, so the dividers could be made somewhat weaker.
- At a preset release the common mode drops to about 0.14 V until the pump pulses again; capp - capn moves by less than 0.4 mV.
- V0 is 404 mV at tt and ss but 418 mV at ff; the reference divider follows half of the supply step.

## Pump reference and pump matching

Figures come from the cp bench (schematic) unless a note names another run. The exploration runs were the reference alone with capp, capn and vctrl held, ck static at the operating point and then running at 400 MHz.

- **No start-up (design review R17).** With refgate at 0 V the mirror was off, pbias sat at vdd and the reference amplifier, whose tail came from pbias, was off as well. With en low, Noffen held it there. The amplifier now has its own bias (a diode on 390 kOhm, 2 uA of tail), and en opens a switch between each source or sink and its drain switch instead of pulling pbias up, so the reference runs whatever en does. From a 2 ns supply ramp with ck running, en low and the fast preset held, the pump current stays within 2 % after 14 clk_div4 cycles at tt.
- **No current at a DC operating point (R18).** With ck static there is no charge packet, so a deck that starts from its operating point started the reference from nothing. A pre-bias leg feeds sense through 350 kOhm while ck is static, and a switched-capacitor detector on ck turns it off within the first cycles. At tt the operating point lies 0.5 % below the running current, and the leg leaks about 1e-7 of the reference once ck runs.
- **Reference loop too slow (R18).** With 1.2 pF on refgate the loop settled in about 150 ns. An ideal 17 kOhm in series with the gate capacitor gives the loop a zero. With 0.4 pF it still took 30 ns at ss (exploration run), because the closed-loop pole that pairs with the zero stayed slow at 105 C. With 0.2 pF it settles from the operating point to 1 % in 10.7 ns at tt.
- **Ripple rectified by the sink.** Through Rzero the packet ripple on sense reaches the sink's gate, and its exponential characteristic rectifies it, while the mirror sits on the filtered node. With 34 kOhm the mirror carried 5.0 times the sink's current at ff against 6.2 times with 17 kOhm (exploration run). 40 fF on refgate brings the ratio to 6.54 at ff and 6.70 at ss with 17 kOhm.
- **Split devices lowered the gain.** Sixteen one-fin sources and sinks carry 4.5 times the drain perimeter of one 12-fin device, and with the enable switches the pulse gain fell from 0.0322 to 0.0267 mV/ps at tt. A 1:7 mirror and Cref of 6.9 fF bring it to 0.0325 mV/ps.
- **Enable at the rail end.** We tried the enable switches between the rails and the sources and sinks, with an always-on copy in each diode leg. The gain fell a further 4 %, and with en low and UP pulsing capp − capn moved by 0.029 mV a cycle against 0.0017 mV with the switches next to the drain switches, because the source's drain node then discharges through the pulsing switch. The enable switches sit next to the drain switches.
- **UP-to-DN gain ratio of 0.86 in long windows.** With eight-cycle pulse windows the ratio came out 0.86 at tt, against 0.99 before. The reference now follows vctrl within a window, and the common-mode loop holds capn rather than the mean, so a window's charge depends on the direction in which vd moves. With vctrl held by a source the ratio was 0.91, and the old pump gave 0.93 in that deck. The bench now uses windows of one ck period (four cycles), where the ratio is 0.97 at tt.
- **Presets moved at ss.** The worst preset level error rose to 6.6 % at ss (cp_preset allows 5 %), with the negative levels short by 6 to 9 mV. The single-fin Noffpreset could no longer hold pbias at vdd against the mirror, which now carries about 10 uA at ss, so the UP source leaked into capp during the preset. With 8 fins the error is 4.7 % at ss, as before the change.
- **Seeded runs cost 145 CPU-seconds a seed.** With the dda, its loads and the kit drivers at a 2 ps step, the flattened pump took 145 s a seed. The seeded decks hold vctrl with a source, drive the pump's inputs from ideal sources and step at 10 ps, which takes about 22 s a seed.
- **Gain spread under mismatch.** Over 16 seeds at tt with a 10 mV draw on every pump device, the gain spread was 9.5 % sigma with the sink and its mirror copy at m=16, and 8.1 % (worst −13.4 %) at m=32. Both mirror ratios sit deep below threshold (gm/ID about 30), so more devices help only as a square root. UP and DN both 45 ps read as 1.9 ps sigma (worst −5.1 ps), against 9.2 ps before the split.
- **vctrl at power-up (open, dda).** In a ramp run with the dda, vctrl still moved by 0.3 mV/ns 140 ns after the supply was up, because the dda's vref charges its 1.5 pF from 0.17 uA, and the pump current follows vctrl. The ramp case holds vctrl with a source.

- **Seeded pump decks kept at their cost.** The 16 seeded pump runs at tt cost about 1030 CPU-s (cp bench, by hand), most of the bench there. With KLU seed 1 stopped with a time step too small at capp 0.13 ns into the run, so they keep the default solver. A 20 ps step ceiling saved a third (696 CPU-s) but raised every seed's gain by about 40 % and moved the UP-to-DN spread with both pulses at 45 ps from 1.561 / −2.586 to 1.165 / −1.946 ps (sigma / worst), so they keep 10 ps.

### Loop bandwidth over corners

The model put G at 0.129 / 0.094 / 0.144 at tt / ss / ff (model bench), so loop_bandwidth missed at ss. The pump's gain tracked within 8 %, and the spread came from the line's gain at the lock point, which falls at 105 C. Attempts 1 and 2 were model bench runs on a copy of the tree with only the pump's mirror changed.

- **Attempt 1, mirror 1:9.** ss reached 29.7 MHz (G 0.107), short of 30. The gain rose by 16 % for 29 % more mirror.
- **Attempt 2, mirror 1:11.** ss reached 33.2 MHz and ff 56.8 MHz (67.6 MHz at 1.2 GHz). Both sit inside the window at 1.6 GHz, but ff keeps only 5 % of margin, and the pump gain's 8 % sigma under mismatch takes part of the parts out. We kept 1:7, because a larger ratio only trades the ss miss for an ff one.
- **Attempt 3, a reference that follows the loads' overdrive.** The lock point holds the swing near V0 (404 mV at tt and ss, 418 mV at ff), so a reference charged to the swing gave almost the same Icp at every corner while Kdl fell from 4.94 to 3.70 ps/mV at ss. Cref is now charged to the swing less the Vsg of a stacked PMOS like the loads, biased at about 75 nA a fin, and less 60 mV that the bias current drops in a resistor. With the Vsg alone the charge voltage rose by 1.24 from tt to ss (static cp deck, vctrl held); the 60 mV brings it to 1.31. With Cref at 34 fF the model bench gave 43.6 / 34.1 / 46.2 MHz at tt / ss / ff (model before its second-order DDA and PFD-driven pump run). The model with those gave 49.2 / 37.4 / 63.3 MHz, because its pump gain through the PFD reads 26 % higher at ff than with ideal pulses, so Cref came down to 25 fF: 41.4 / 32.9 / 55.1 MHz at 1.6 GHz, 32.2 and 33.7 MHz at ss and 1.2 and 2.0 GHz, 54.3 and 51.7 MHz at ff (model bench, schematic). The pump gain is not proportional to Cref in that run (12 % less Cref gave 6 % less gain), so the steps were run, not scaled. Adopted.

Attempt 3 met these failures on the way:

- **NMOS transfer switch.** sense now sits only 0.13 to 0.18 V below vdd, so an NMOS switch driven from ck had 0.2 V of gate drive and moved a fraction of the packet in half a ck cycle. The reset and transfer switches are PMOS, on non-overlapping phases made from ck and a two-inverter delay of it.
- **Packet left on the plate.** With a one-fin transfer switch the reference ran 9 % (tt) to 11 % (ss) below Cref times the charge voltage times f_ck (static deck), because the switch's resistance against 25 fF left half a ck cycle too short at ss. Four fins bring it to 4 % at tt and 6 % at ss.
- **Mismatch of the new bias copies.** The first version took the 60 mV, the followers' sinks and the shift source from two-fin single devices. The pump gain spread over 16 seeds was 16.7 % sigma, worst −41.6 % (cp bench, tt), because a 10 mV draw on a subthreshold copy moves its current by about 30 % and the 60 mV with it. Every bias copy, follower and amplifier device is now m=32, and the sink and its mirror copy are stacks of two. The spread is 4.8 % sigma, worst −11.0 %, against 8.1 % and −13.4 % before the change.
- **Pre-bias off at ss and ff.** The pre-bias leg's current goes as one over res_scale and the running reference as cap_scale, so the operating point sits 28 % below the running current at ss and 67 % above at ff. The reference still settles from its operating point in 13.9 / 18.2 / 8.5 ns (cp bench, row cp_reference_settle, at most 20 ns); ss keeps little margin.

### Loop bandwidth with the model's nonlinear pump (design review R25)

With the pump's table and the DDA at the pump's offset the model bench gave bw_mhz = 45.7 / 33.9 / 60.05 MHz at tt / ss / ff (1.6 GHz), so ff left the window by 0.05 MHz, and G at ff was 1.72 times G at ss. We looked for a change in cp.sp that shrinks that ratio. Each attempt ran the pump run and the DDA's decks at every corner with the other block runs of the model bench reused (130 to 166 CPU-s a corner, three at once); the adopted one then ran the whole model bench.

| Attempt | G tt / ss / ff | bw_mhz tt / ss / ff | G ff / G ss |
|---|---|---|---|
| Cref 25 fF, Rshift 46 kOhm (committed) | 0.160 / 0.121 / 0.207 | 45.7 / 33.9 / 60.05 | 1.718 |
| 1: Rshift 65 kOhm (85 mV), Cref 29 fF | 0.156 / 0.118 / 0.205 | 44.4 / 33.1 / 59.2 | 1.737 |
| 2: Cref 24 fF | 0.157 / 0.119 / 0.204 | 44.7 / 33.3 / 59.1 | 1.725 |
| 3: transfer switch of 8 fins, Cref 23 fF | 0.154 / 0.117 / 0.202 | 43.8 / 32.8 / 58.1 | 1.721 |
| 4: Cref 21 fF | 0.148 / 0.111 / 0.195 | 41.7 / 31.0 / 56.1 | 1.758 |
| Cref 22 fF (adopted, whole model bench) | 0.151 / 0.114 / 0.198 | 42.7 / 31.8 / 57.1 | 1.745 |
| 5: Cref 22 fF, 100 fF of MOS capacitance from pbias to vdd and from nbias to vss | 0.147 / 0.111 / 0.194 | 41.4 / 30.8 / 55.5 | 1.751 |

- **The fixed 60 mV does not track.** A larger Rshift lowered the voltage across Cref by 22 mV at tt and ff and by 27 mV at ss, because the bias current that sets it is highest at ss in proportion, so the ratio grew.
- **The pump's gain follows its reference only in part.** 16 % less Cref gave 8 % less G at tt and ss and 6 % at ff, and the cp bench at ss 7.8 % less Icp. The step a ps of error per mV across Cref is 24 % above tt's at ff and 15 % below it at ss, so the pump's efficiency rather than its reference sets much of the corner spread, and none of the knobs tried moves it. A more complete transfer (attempt 3) changed nothing. The cp bench (Cref 22 fF, by hand) shows where the spread lies: its pulses move 1.35 times the static Icp at ff (7.80 against 5.78 uA, 91 CPU-s) and 1.12 times at ss (12.19 against 10.92 uA), and its mirror gives 6.35 and 5.82 times the reference current. Holding the bias lines with 100 fF each (attempt 5) took 2.5 to 2.8 % off G at every corner and moved capn − vctrl by 8 to 10 mV, so the pulses' excess over Icp does not come from the bias lines' bounce.
- **Adopted: Cref 22 fF.** ss keeps 6 % and ff 5 % of the window, with the ratio unchanged (open). At 1.2 GHz ss reads 23.7 MHz and at 2.0 GHz ff 70.3 MHz (the row is taken at 1.6 GHz only).
- **cp bench at ss, Cref 22 against 25 fF (by hand, 147 and 145 CPU-s).** Settling from the operating point 17.45 against 13.38 ns (row at most 20), start-up 17 and 17 cycles, worst preset 4.70 and 4.70 %, Icp 10.92 against 11.84 uA, gain 0.0339 against 0.0358 mV/ps, voltage across Cref 177.8 against 177.3 mV. The reference loop settles slower with less Cref, and ss keeps 2.55 ns of its margin.
- **Loop bench at ff on Cref 22 fF (by hand, 1464 s on the clock, main run 1312 CPU-s, detector 474, model block runs 323).** The search and the model chose band 4 (+0.15 mV). The loop locked (lock_err 0.368 ps, spe_run −0.309 ps, 2.0636 mW, 0.5 GOhm shunt), spe_ps 6.14 ps (seed 14, −5.83 ps, detector sigma 2.94 ps). After the 30 ps step the transistor loop, less its level of −0.326 ps, read 1.79 4.67 4.17 3.10 2.44 1.87 1.32 1.01 0.88 0.70 ps and decayed by 0.237 a cycle (61.3 MHz on the step definition, 65.8 MHz with Cref 25 fF), and the model, less its level of +0.228 ps, 1.86 5.04 4.43 3.37 2.57 1.95 1.47 1.11 0.84 0.64 ps, 0.259 a cycle (67.0 MHz). model_err_pct was 7.85 %.
- **Loop bench at tt on Cref 22 fF (by hand, 1355 s on the clock, main run 1171 CPU-s, detector 520, model block runs 421).** The search chose band 2 (+4.67 mV). The loop locked (lock_err 0.623 ps, spe_run 0.486 ps, 1.4631 mW, 0.3 GOhm shunt), spe_ps 5.07 ps (seed 14, −5.56 ps, detector sigma 2.96 ps). After the step the transistor loop, less its level of 0.319 ps, read 1.29 3.75 4.04 3.22 2.68 2.31 1.76 1.47 1.28 1.14 ps and decayed by 0.203 a cycle (53.6 MHz on the step definition), and the model, less its level of 0.363 ps, 1.18 4.01 4.07 3.30 2.67 2.18 1.79 1.47 1.20 0.99 ps, 0.202 a cycle (53.3 MHz). model_err_pct was 6.45 %.

### Transistor loop bandwidth at ff (design review R39)

The loop bench's step decay is the closed loop's slowest pole, and the DDA's lag is already in it. Its figure loop_step_bw_mhz once took G = 1 − e^(−decay) and then put the DDA's lag into the sampled loop a second time, which read 62.0 MHz at ff for a decay of 0.240 a cycle. With G taken as the gain whose sampled loop has its slowest pole at the decay, the −3 dB point of |H| lies within 2.3 % of decay·f_ref/2π for G from 0.12 to 0.23 (`tests/test_model.py`), and the transistor loop at ff read 64.97 MHz (decay 0.2529), against 53.82 at tt (0.2101) and 30.85 at ss (0.1208) (loop bench by hand on the tree with the early flop of design review R38, Cref 22 fF, one reset fin). The sign-off run of commit 19f31e9 also failed loop_bandwidth on the model, 60.28 MHz at ff.

- **Cause: the pump's charge a ps follows the reset pulse.** The PFD's reset pulse is 48 ps at tt, 66 at ss and 38 at ff, and the pump's pulses are that long plus the error. The pump run of the model bench alone (PFD, d2s, cp and dda, 200 to 290 CPU-s a corner) gave 0.0322 / 0.0341 / 0.0408 mV a ps at tt / ss / ff: the charge that a ps of pulse width moves falls as the pulses grow (about 8 % from 10 to 120 ps at tt, Model), so at ff, whose pulses are the shortest, a ps of error moves the most. Cref sets the reference's current alike at every corner and cannot move that ratio (five attempts, Loop bandwidth with the model's nonlinear pump).
- **Attempt 1: two reset fins in series.** NRstn1 stacked with a second single fin, and a wire capacitor on the node between them, make the reset pulse 62 / 84 / 50 ps. The pump run gave 0.0322 mV a ps at ss and 0.0342 at ff with Cref 22 fF, a ratio of 1.06 against 1.20. With Cref 25 fF (attempt 1c) it gave 0.0311 / 0.0343 / 0.0360 at tt / ss / ff.
- **Attempt 2: stacked reset, Cref 28 fF.** The loop bench read 59.38 / 38.74 / 58.95 MHz at tt / ss / ff (decay 0.2315 / 0.1515 / 0.2299), inside the window with 1 MHz of margin at tt. Set aside for that margin.
- **Attempt 3: stacked reset, Cref 24 fF.** 50.17 / 31.61 / 53.27 MHz (decay 0.1960 / 0.1238 / 0.2080); ss keeps only 1.6 MHz. The model bench at tt read bw_mhz 40.27 MHz and rj_ps 3.162 ps, against 3.17 before.
- **Adopted: stacked reset, Cref 25 fF.** The loop bench read 52.66 / 33.61 / 54.72 MHz at tt / ss / ff (decay 0.2057 / 0.1316 / 0.2136; tt on this tree, 2172 s on the clock, ss and ff on a copy with the same circuits), beside the model's own step at 50.5 / 37.4 / 58.6 MHz, and model_err_pct 7.66 / 14.31 / 9.13 %. The model bench gave bw_mhz 41.30 / 32.10 / 51.43 MHz, G 0.146 / 0.115 / 0.181 (ff over ss 1.58 against 1.75), rj_ps 3.165 / 2.949 / 2.839 ps against 3.17 / 2.94 / 2.85, and lock_cycles 288 / 272 / 280 (838 to 880 CPU-s a corner). The cp bench at ss kept its rows (settling 13.38 ns, start-up 17 cycles, worst preset 4.70 %) and the pfd bench at tt its pairing and `early` rows (reset pulse 63.98 ps, 183 CPU-s). The line bench, which sets band_fast_cold and band_slow_hot, holds neither the PFD nor the pump.
- **The pump's common mode moved.** With the longer overlap of UP and DN the pump's common-mode loop holds capn 24.1 mV below vctrl at tt, against 34.2 before, so the DDA's gain at lock is 1.03 against 1.05 and the rail trips at the common mode lie at −44 / +46 mV (model bench, tt). The fast preset reaches 46.4 mV there, 0.4 mV past the trip, so with the typical parameters written from these block runs the logic case cal_fail_rail_zone passes and leaves the listed misses; at ff the preset still stops short of the trip (40.9 against 47 mV).
- **DDA deck without an operating point.** On this design the model's DDA deck stopped on its first try with no transient operating point in the block runs at tt and ff (model bench, and the loop bench at tt and ff). The block runs now try gmin stepping, the other node shunts, ngspice's own tolerances and a sweep grid moved by 0.25 or 0.5 mV in turn (`model/blocks.py`); in each of those runs the first retry passed.
- **The longer reset widens the detector's spread.** The pump's UP and DN sources overlap for the whole reset pulse, so their mismatch puts more charge into each cycle at zero error. Over the 16 seeds the detector offset's sigma rose from 3.00 / 3.20 / 2.99 ps to 4.43 / 4.33 / 4.64 ps, and spe_ps from 5.87 / 8.10 / 6.54 ps to 9.12 / 7.53 / 9.42 ps against 10 (loop bench by hand), and three sigma plus the run's mean from 9.18 / 10.96 / 9.68 ps (sign-off run of commit 8699860) to 13.39 / 14.38 / 14.67 ps. The row, which takes the worst of the 16 seeds, still holds at every corner, with less margin than before, and a part at three sigma would miss it (open).

## Rail detector, d2s, sampler and PFD matching

Figures come from the dda and timing benches (schematic, 16 fixed seeds where a note says seeds) unless a note names another run. Trips are in mV of capp - capn.

- **Rail trips spread over the lock range.** The first detector compared 1-fin PMOS sensors on vctrl against NMOS copies of the DDA tail current. Its trips moved with the PMOS slope over the corners (-44 / +31 mV at tt, -46 / +62 at ss, -47 / +24 at ff) and the NMOS copies, at three times the sensors' gm/ID, gave a trip sigma of 22 to 39 mV. We replaced it with two comparators that weigh capp - capn against a share of the swing taken from a resistor string between vdd and vctrl, so the trips follow V0 and A instead of a device slope. The nominal trips are -48.3 / +50.3 mV at tt, -53.3 / +50.2 at ss and -47.3 / +51.8 at ff, and over 16 seeds every trip lies between 41 and 59 mV from the middle at tt, 43 and 59 at ss and 40 and 61 at ff (dda bench).
- **Mirror load set the trip sigma.** The first comparator summed both PMOS pairs into one NMOS mirror, and the trips spread by up to 15 mV from the mirror alone (two seeds, mirror devices drawn alone, tt). The mirror carries both pairs' current at gm/ID near 25, and at this common mode (vctrl down to 0.21 V at ss) there is no headroom to degenerate it. The first two stages now have resistor loads (gain about 3 and 5) and the mirror is in the third stage.
- **Slow trip 9 mV short.** With equal taps the slow trip came out at -41 mV against +51 on the fast side. At the slow trip pair B sits 50 mV above pair A, and its six-fin tail stack, in triode at that drop, gives it less current. The slow tap was moved from 0.141 to 0.178 of the swing.
- **Supply ripple through the string.** With the pair B gates on vctrl and the string taps unloaded, the swing ripple at 300 MHz rose from 0.38 to 0.61 mV (tt): the pair gates couple the taps to nodes that do not follow vdd, and the string feeds that back into vctrl. The pair B gates now take vctrl through 600 kOhm, the string is 3 MOhm, and 16 fF gate capacitors hold the taps and that node to vdd. The swing ripple at 300 MHz is now 0.40, 0.61 and 0.33 mV at tt, ss and ff, against 0.38, 0.60 and 0.31 before the change.
- **Halving the spread of V0 cost supply rejection.** V0 reaches both trips divided by about 8, so we tried the reference divider at m=4. The divider's corner moved from 2 to 8 MHz and the swing ripple at 50 MHz rose from 0.12 to 0.51 mV (tt). We went back to single devices.
- **Seeded DC sweeps stopped at the comparator steps.** Most seeds stopped with a time step too small where rail flips. A 1 GOhm shunt on every node cured most of them, but it also pulled the bench's 1 GOhm hold so that capn sat half way between vctrl and vdd, and every seed read no trip; the trip decks use a 1 kOhm hold. A few seeds still stop on a point that lands on a step; the bench sweeps such a seed again on a grid moved by half a step. A deck with no offsets found no operating point at all with the shunt, so the nominal trips come from the transfer deck's own 0.5 mV sweep.
- **Seeded sweep cost.** One DC sweep a seed over both sides, with the middle skipped so that it solves one operating point, costs about 10 CPU-seconds with 2 mV steps (so a trip is known to within 1 mV). Finer steps or a second operating point doubled it. At ff three seeds needed the moved grid and one retry hung in gmin stepping, so that corner took 1108 CPU-seconds against 126 at ss and 198 at tt (open).
- **Failing seeds ran into the transient operating point.** The dda bench took 862 CPU-seconds at ff against 77 at ss (sign-off run of commit 7989109), because a seeded trip sweep whose point neither gmin nor source stepping could solve went on to ngspice's transient operating point before it failed. The trip decks now set `optran` with a step of 0, so such a point fails at once and the seed is swept again on the moved grid. The dda bench then took 341 CPU-seconds at ff with the same trips (40 / 61 mV, sigma 3.2 / 3.8 mV) and the same noise (hand run). The ripple decks step at a 200th of the ripple period instead of at most 10 ps, which moved the 50 MHz ripple from 0.1655 to 0.1653 mV at ff.
- **Splitting the d2s mirror slowed the d2s.** The tap load fixes the input pair at two single fins, so the mirror and the tail were the parts left to split. A mirror of two series fins at m=4 and a tail of four series fins at m=2 brought the rise delay sigma to 1.20 ps and the worst ref-fb pair to 5.0 ps (16 seeds, tt), but the rise delay grew from 32 to 38 ps. The sampling instant at 2.0 GHz then moved from 13.5 to 15.1 % of T at tt; at ss, where it was 18.3 %, the same 6 ps (1.2 % of T) would leave almost nothing for the sampler's mismatch shift. We went back to the single-level mirror and tail. Even the inverters split into single fins at equal fin count added 1.6 ps (33.8 ps, tt), through their larger junction perimeter, so the d2s is back to its first devices. With them the rise delay sigma is 1.64 ps and the worst ref-fb pair 5.0 ps (16 seeds, tt); that is about 2.3 ps of static phase error sigma from the two copies, over the detector path's 2 ps share (open).
- **Splitting the sampler latch moved the aperture.** With the cross-coupled pair and the hold devices at m=2 the aperture grew from about 10 to 12.1 ps and the resolve time to 22 ps (tt). The input devices cannot be split without loading the tap, so the latch split bought little; we kept single devices. With them the decision moves by 1.23 ps sigma (16 mV at the tap), at worst 1.4 ps later and 2.2 ps earlier (16 seeds, tt). The timing bench adds these worst shifts to the latest and earliest sampling instants, which are 13.75 and 8.08 % of T at tt.
- **Seeded samplers on one clock missed their window.** With all 16 seeded samplers on one clock driver the clock edge was about 9 ps slower than in the aperture run, and no sampler's decision flipped inside the ±4.8 ps window placed around the nominal aperture (tt). Each seeded sampler now has its own clock driver, as in the aperture run.
- **The seeded sampler run was too long.** Sixteen samplers walked over 40 clock cycles in 0.4 ps steps took more than 8 CPU-minutes at tt. The run now walks 16 cycles in 0.6 ps steps around the nominal aperture.
- **Fine sampler walk leaned to 1 on its first decision.** The seeded samplers now walk every fourth grid point first and then every point across the coarse step where each seed's decision changes. The first try stopped at tt with no change in one seed's fine walk, because the first decision of a run came out 1 at offsets where the coarse walk read 0 (5 of 16 seeds, up to 3 ps past the flip). The fine walk now opens with one decision that is not counted, at the grid's first point, as the coarse and the whole walk do. Every flip then agreed with the 25-point walk to 0.004 ps except one seed, whose decision at one grid point was metastable (109 ps to resolve) and fell the other way, so its flip moved by one 0.8 ps grid step and the shift sigma from 1.28 to 1.25 ps. The sampling instants with the worst shifts stayed at 13.77 and 8.05 % of T at tt (18.72 and 11.03 % at ss), and the timing bench took 672 instead of 1085 CPU-seconds at tt (hand runs on one machine). At ff the whole walk and the new one differed only in the shift sigma (1.031 and 1.032 ps) and the earliest shift (2.209 and 2.211 ps), with 675 instead of 1280 CPU-seconds.
- **PFD split.** Every UP and DN device of two fins or more is written as single fins with m. The pfd rows hold at tt (no pairing or early errors); the reset pulse moved from 48.0 to 50.1 ps and the up/upb skew from 1.9 to 3.6 ps, from the larger junction perimeter of the split output inverters.
- **DDA noise (R22, measured only).** The output noise from 45 to 800 MHz is 0.60, 0.78 and 0.50 mV rms at tt, ss and ff, and 0.62, 0.82 and 0.52 mV from 10 kHz to 800 MHz (.noise, no KLU), within 2 % of the figures before the rail change. Halving it needs four times the gm of the devices that set it and four times the dominant-pole capacitor to hold the -3 dB point, about 150 uA more at tt (0.1 mW, inside the 2 mW budget). We have not made that change.

## Logic

The first runs below were scratch runs of the cocotb bench on the model with synthetic parameters (eight bands of 10 % steps, made only to exercise the bench while the typical parameter file was not yet written). Figures from `tests/cases/model_tt.json` name it.

- **Search confused by a trial span beyond 2T.** With T below the reach of band 0 (2.94 GHz in the scratch run), the first trial, band 4 at the middle preset, gave a span of 2.15T. The PFD then paired tap 16 with the tap 0 edge three periods on, `early` read high, the search climbed, and the loop went round harmonic restarts without end instead of setting cal_fail. The search now starts with a decision at band 0 on the fast preset, where the PFD has just been enabled, and sets cal_fail at once when that span is not below T. Any T that passes lies above band 0's fastest span, which keeps the later trials below 2T. It costs one decision, about 32 reference cycles of lock time.
- **No preset at the rail trips.** The pump's presets stop at ±Vdmax, beyond both rail trips, so the end tests cannot measure a band's reach at the trip as the design rule asks. A T between the trip and the preset end passes the search. We check `rail` at the end of the lock count instead: a count that ends with `rail` high for 4 cycles does not set `locked` and restarts, and a second one in the same band sets cal_fail, so such a loop never reports lock.
- **cocotb could not import the cases.** The runner of cocotb 2.1 hands its own `sys.path` to the simulator's Python as PYTHONPATH and overrides one given in its environment, so `tests/logic/cases.py` was not found. `areastrobe/logic.py` puts `tests/logic` and the project root on `sys.path` for the call.
- **Register writes lost after reset release.** The register block runs on the synchronised reset, so writes in the first two cycles after the release are dropped. The bench waits two cycles before its first write.
- **Lock count check blind to a short count.** A lock count of 15 (the planted fault) passed the 1.2 GHz case, because the samplers already showed the lock pattern before the pump release and the 16 patterns before `locked` included one from before the count. The bench now asks for 16 patterns since the release, and a count of 15 fails in every lock case.
- **Frequency jump that the loop simply followed.** The first jump case locked at 1.6 GHz and looked for a jump to 1.2 or 2.0 GHz beyond the band's reach. With `tests/cases/model_tt.json` the lock band at 1.6 GHz is band 2, which spans 456 to 914 ps between its rail trips, so it reaches both, and the case stopped without a jump. The case now locks at 1.2 GHz, in band 7 (588 to 1196 ps), and jumps to 2.0 GHz: `lost` is set 9 cycles after the jump and the loop relocks in band 1 after 264 reference cycles.

- **Rail-zone input above the range.** With the typical parameters measured after the rail detector moved to ±50 mV (model bench, tt), the fast rail-zone case ran at 2.6 GHz (T = 385 ps). The fast end test passed there, and the first trial, band 4 at the middle preset, gave 720 ps, 1.87T. That lies within the PFD's reset pulse (50 ps) of 2T, so the tap 0 edge after each tap 16 edge fell into the reset and was lost. The PFD then paired tap 16 with the tap 0 edge two periods on, and `early` read high from the fifth sample on. The search ended in band 6, where the loop locked at 2T, set `harmonic` and restarted without end. It never reported lock and never set cal_fail, and the case was a listed miss.
- **Rail-zone fix, first attempt (passed).** A search sample with q8 high now votes not early, and a decision that saw q8 high is followed by 4 cycles of band 0 at the fast end before the next trial, which restores the PFD's pairing (design, Logic, Sequence). At 2.6 GHz the search reads bands 4, 2 and 1 at the middle and band 1 at the fast quarter as above T and chooses band 0. The loop settles beyond the fast rail trip, restarts at the end of the lock count and sets cal_fail at the second, 592 reference cycles after reset release. The case now runs a quarter, a half and three quarters of the way across each rail zone, and all six end in cal_fail (592 and 544 reference cycles). The detours cost lock time only where a trial lies above about 1.2T. At 2.0 GHz and 55 % duty three decisions see q8 high and lock takes 312 reference cycles (264 before).
- **Search sweep (scratch).** A cocotb module outside the bench ran the RTL against the model with the typical parameters: 1.2 to 2.0 GHz in 50 MHz steps at 45, 50 and 55 % duty and four start phases (204 locks), nine periods across each rail zone at each duty, periods just beyond band 7's slow end, and periods from 0.3 to 0.65 of band 0's span at the fast end (4.2 to 9.1 GHz). Every in-range run locked without a flag, in at most 312 reference cycles. With the old logic the fast rail zone looped on harmonic for T from 370 to 385 ps at every duty, inputs at 0.53 to 0.61 of band 0's fast span looped as well, at 0.51 the loop reported lock (5.4 GHz), and at 0.34 to 0.38 it waited without a flag. With the new logic every one of these ends in cal_fail, most of them at the fast end test because q8 is high there. The exception is 0.57 to 0.61 at 45 % duty, where the fast end test passes on a wrong pairing and the search leads to a harmonic lock. For that case a bound was added (the third harmonic restart without a lock sets cal_fail), and the bench runs 0.59 as cal_fail_harmonic (764 reference cycles, three pump releases).
- **Slow rail zone blind at 55 % duty.** The same sweep showed that at 55 % duty and T above 1.37 ns (the upper part of band 7's slow rail zone, 0.67 to 0.73 GHz) the loop settled in band 7 with `rail` high and set neither lock nor cal_fail. At that period the sampling instant is only 0.05T after t0, so at the lock point tap 8 is still high with 55 % duty and the samplers show (1, 0, 1, 1). No lock count ends, and `rail` acts only at the end of a lock count and in lock. The case cal_fail_rail_zone_duty now runs 55 % duty a quarter, a half and three quarters of the way from 2d/(2D − 1) (1374 ps) to band 7's span at the slow preset (1493 ps), that is at 0.7125, 0.6977 and 0.6835 GHz. On commit b9de8e9 it failed, with no cal_fail within 400 cycles at 0.7125 GHz (logic bench by hand, logic.failures = 1).
- **Acquisition time-out.** A lock count that has not ended 64 cycles after the pump release now restarts the sequence, and a second time-out without a lock sets cal_fail (design, Logic, Sequence). The lock pattern and `rail` rules are unchanged. We took the bound from a scratch sweep of the RTL against the model with the typical parameters (1.2 to 2.0 GHz in 50 MHz steps, 45, 50 and 55 % duty, four start phases, 204 locks), in which `locked` rose 18 to 20 cycles after the pump release, so 64 leaves a factor of 3.2. Two time-outs and their searches take 904 reference cycles, inside the case's 1600. With the time-out, every one of 21 periods across band 7's slow rail zone ends in cal_fail at 45, 50 and 55 % duty, and the in-range sweep gave the same lock times and bands as before. With auto_relock clear, the old logic also waited without a flag in that zone, since a lock count that ends with `rail` high restarts only with auto_relock (scratch runs a quarter and a half of the way across at 50 % duty and three quarters at 55 %). The time-out does not depend on auto_relock, and those three runs now end in cal_fail. On commit 5459cb9 the logic bench by hand read logic.failures = 0 over 16 cases and lock_cycles_worst = 304 as before, the d_cosim check 0 pin errors in 165 checks with its plan unchanged, and the planted lock count fault, applied to a copy, logic.failures = 10.
- **A relock into the same band was remembered for ever (R28).** After a rail trip the relock set `same_band` when the search came back to the band that tripped, and nothing cleared it while lock held, so a trip much later (from a temperature drift, say) set cal_fail and stopped the pump until `en` was toggled. The new case rail_relock_same_band forces `rail` high in lock from the bench, and on the old logic its second trip 1032 cycles after the relock gave cal_fail 7 cycles after the trip (logic bench by hand, that case and rail_stuck). A lock that holds 1024 cycles in a row with `rail` low now clears the memory, and only a trip inside that window sets cal_fail (design, Logic, Sequence). On commit 47afdaa the logic bench by hand read logic.failures = 0 over 17 cases and lock_cycles_worst = 304, each relock took 288 reference cycles, the d_cosim check read 0 pin errors in 165 checks, and the planted lock count fault, applied to a copy, logic.failures = 11.

### Slow end test near 28 C (design review R38)

Figures in this part are from the schematic. "Search bench" runs are `signoff sim signoff/areastrobe.toml search --corner tt --at temp=28`, by hand, with AREASTROBE_SEARCH_PARTS naming the run that was made.

- **cal_fail at 1.2 GHz and 28 C.** The search bench on the old logic ran the search on transistors with the RTL through d_cosim: band 0 at the fast end read 0.498 T, bands 4, 6 and 7 at the middle 0.879, 0.977 and 1.025 T, band 7 at the fast quarter 0.796 T, so the upper test sent it to the slow end test, where band 7 spanned 1.963 T. That lies 31 ps below 2T, inside the PFD's reset pulse (45.9 ps there), so the PFD dropped a tap 0 edge and `early` read high on all 8 votes. The search set cal_fail at clk_div4 cycle 58 and search_release_1g2_28c and search_cal_fail_1g2_28c both failed (2605 CPU-s). The slow end run alone gave the same 1.963 T, band 7's middle at 1.025 T, and q8 high on all 8 votes (761 CPU-s).
- **Cause.** The slow end test read `early` alone, on the premise that its spans stay below 1.9 T, which held for the model's typical band 7 (1.83 times its middle span) but not for the transistor line, where band 7's slow-end span runs from 1.36 to 2.12 times its middle span over process, supply and temperature (table below).
- **Fix.** The upper test now chooses band 7 when it reads early, since the binary search has already found band 7's middle above T, so the slow end test runs only after a binary search that ends on band 7. And q8 votes late in the slow end test as in every other decision. On the new logic the search bench's search read the same five decisions and released the pump in band 7 at clk_div4 cycle 50 (2216 CPU-s). The logic bench's new cases slow_end_zone_upper (the upper test's path, band 7's slow end stretched to 1.9705 T at 1.2 GHz) and slow_end_zone_test (found 7, T 15 ps above band 7's middle, at 45, 50 and 55 % duty) failed on the old logic with cal_fail and pass on the new. The first passes with either change alone, the second only with the q8 vote.
- **The cost of the q8 vote.** An input just slower than band 7's slow end at 55 % duty and below 0.73 GHz has tap 8 high at the sampling instant, so the slow end test takes band 7 and two time-outs end it in cal_fail, after 904 reference cycles instead of 196 (logic case cal_fail_slow_duty, typical model parameters).
- **`early` at half the supply.** The first sweep points stopped on a captured `early` between the rails. The PFD's early flop held its low output only as charge, and with the data PMOS next to the output the stack's inner node, precharged to vdd, shared its charge with it while upn was high, so a low `early` sat at 0.22 to 0.33 V for most of each cycle (0.735 V, whole core, and the PFD alone at five corners), 40 to 60 mV under the synchroniser's threshold. With the clocked PMOS next to the output the low level stays below 0.03 V but for spikes of a few ps to 0.28 V at most (PFD alone, tt, ss and ff and both temperature ends). The pfd bench's rows hold at tt (171 CPU-s).
- **Band 7 drops edges at the slow preset when cold and at low supply.** At 0.665 V and 0 C band 7 at the slow preset passes too few edges to measure (ff, and at tt and ss in the runs below), so its span is unbounded there. Its middle span at those points lies above T at 1.2 GHz, so the slow end test does not run there in the input range, and a stalled line reads late, which is the right answer.
- **Sweep.** `make -j6 slow-end` ran the search bench's slow end run at tt, ss and ff, 0.665 and 0.735 V and 0, 25, 55 and 105 C (about 900 to 1000 CPU-s a point). The table is `make slow-end-table`. The earliest points ran before the stall check and before the PFD fix, on which their spans do not depend; their records carry no stall flag, because each measured its slow-end span, and their `early` votes come from the old flop. Every point that passes its edges lies at least 816 ps inside 3 T_m less the reset pulse, T_m being band 7's middle span, so no slow-end span reaches the PFD's next lost-edge zone at any period that leads to the slow end test. In the two points whose span lies within a reset pulse of 2T at 1.2 GHz (ss at 0.735 V and 25 C, tt at 0.735 V and 0 C) `early` read high on all 8 votes and q8 high on all 8, so the decision reads not early. Where the span is below T (0.735 V and 105 C at tt and ff) `early` read high and q8 low, so the search sets cal_fail, which is right, since band 7 does not reach 1.2 GHz there (band_slow_hot).

| Process | VDD (V) | Temp (C) | Middle (ps) | Slow end (ps) | Ratio | 3 T_m - r - slow end (ps) | early votes | q8 votes | PFD reset (ps) | clk_div4 after t0 (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff | 0.665 | 0 | 1034.5 | stalled | | | 0 | 0 | 40.1 | 65.0 |
| ff | 0.665 | 25 | 894.8 | 1813.5 | 2.027 | 830.1 | 0 | 0 | 40.8 | 61.5 |
| ff | 0.665 | 55 | 768.8 | 1306.1 | 1.699 | 958.8 | 0 | 8 | 41.6 | 59.0 |
| ff | 0.665 | 105 | 620.7 | 882.7 | 1.422 | 936.9 | 0 | 0 | 42.5 | 57.1 |
| ff | 0.735 | 0 | 762.3 | 1430.1 | 1.876 | 821.0 | 0 | 8 | 35.9 | 50.9 |
| ff | 0.735 | 25 | 688.4 | 1162.6 | 1.689 | 866.4 | 0 | 8 | 36.4 | 50.3 |
| ff | 0.735 | 55 | 615.3 | 938.7 | 1.526 | 869.8 | 0 | 0 | 37.3 | 50.0 |
| ff | 0.735 | 105 | 521.5 | 708.1 | 1.358 | 816.1 | 8 | 0 | 40.2 | 49.9 |
| ss | 0.665 | 0 | 1336.1 | stalled | | | 0 | 8 | 56.4 | 102.5 |
| ss | 0.665 | 25 | 1158.5 | stalled | | | 0 | 4 | 57.6 | 89.9 |
| ss | 0.665 | 55 | 997.7 | 1824.0 | 1.828 | 1110.2 | 0 | 8 | 58.9 | 84.5 |
| ss | 0.665 | 105 | 818.1 | 1206.8 | 1.475 | 1187.0 | 0 | 8 | 60.6 | 80.7 |
| ss | 0.735 | 0 | 966.7 | 2012.8 | 2.082 | 837.6 | 0 | 0 | 49.6 | 72.2 |
| ss | 0.735 | 25 | 879.7 | 1645.0 | 1.870 | 942.9 | 8 | 8 | 51.2 | 71.3 |
| ss | 0.735 | 55 | 793.5 | 1312.1 | 1.654 | 1016.2 | 0 | 8 | 52.3 | 70.5 |
| ss | 0.735 | 105 | 683.8 | 972.3 | 1.422 | 1025.2 | 0 | 0 | 54.0 | 69.8 |
| tt | 0.665 | 0 | 1143.2 | stalled | | | 0 | 8 | 47.2 | 79.1 |
| tt | 0.665 | 25 | 997.9 | 2114.4 | 2.119 | 831.2 | 0 | 0 | 48.0 | 73.3 |
| tt | 0.665 | 55 | 858.6 | 1516.6 | 1.766 | 1010.2 | 0 | 8 | 49.0 | 69.7 |
| tt | 0.665 | 105 | 700.6 | 1014.7 | 1.448 | 1037.0 | 0 | 8 | 50.2 | 67.2 |
| tt | 0.735 | 0 | 834.0 | 1628.1 | 1.952 | 831.4 | 8 | 8 | 42.7 | 59.6 |
| tt | 0.735 | 25 | 763.1 | 1347.3 | 1.766 | 899.1 | 0 | 8 | 42.8 | 59.3 |
| tt | 0.735 | 55 | 686.1 | 1086.3 | 1.583 | 928.3 | 0 | 8 | 43.9 | 58.8 |
| tt | 0.735 | 105 | 586.5 | 814.0 | 1.388 | 899.7 | 8 | 0 | 45.8 | 58.3 |

### Logic through OpenROAD

- **Slack a corner.** The stock flow's final report gives the worst setup slack at the slow corner and the worst hold slack at the fast one, not all four. `flow/corners.tcl` loads the final database and SDC with the flow's own SPEF and asks OpenSTA for each corner's worst setup and hold slack. This OpenROAD's `report_worst_slack` takes no corner, so the script uses its scene call (`sta::worst_slack_scene`); the slow corner's figures agree with the final report's (0.949 ns setup, and its fast-corner hold 0.016 ns).
- **First flow run.** With CORNERS slow and fast, the slow libraries for synthesis, a 20 ps hold margin, 40 % utilisation and clk_div4 at 2000 ps with a 5 % derate either way, the logic mapped to 1229 cells (169 um²), routed with no violation after three router iterations (316, 21, 18, 0), and gave setup / hold slack of 0.949 / 0.064 ns at slow and 1.423 / 0.016 ns at fast (`python3 benches/flow.py` by hand on the flow branch, 517 CPU-s, 4 minutes on the clock). The fast corner's hold slack of 16 ps is the smallest margin.
- **The layout's planted fault.** `tests/faults/flow_period_in_ns.patch` writes clk_div4's period as 2.0, in ns, where the asap7 SDC counts in ps, a slip that the kit's unit invites. On a patched copy the flow still routed with no violation and gave setup / hold slack of −0.743 / −0.175 ns at slow and −0.353 / −0.096 ns at fast (`python3 benches/flow.py` by hand, 764 CPU-s); the fault names flow_setup_slow.

## Model

Figures come from the model bench's block runs (`model/blocks.py`, schematic) unless a note names another run.

- **Receiver-driven chain read long.** The first line deck had the receiver drive the cell under test directly. Its band 0 span at +31 mV read 467.6 ps against the line bench's 440.5 ps (tt), about 6 % long, because the receiver's output edge comes from a full-swing CMOS input and is not the line's. A driving cell now sits between them, and the chain reads 444.7 ps there, 1157.0 ps for band 7 at −44 mV (line bench 1173.5) and 5.15 ps/mV of span against vctrl at band 2 (line bench 5.21, its five-point fit 5.14), with band 2 holding T at −1.1 mV (tt). The line bench figures are from before the dda's rail detector changed, so we compared at the line bench's trip points, not at the new ones.
- **Slow bands crawled in one deck.** With bands 4 to 7 in one deck the transient first stopped with a time step too small at 17 ps on the capacitor source, and then, with the sources through 1 kOhm, crawled at under 1 ps of simulated time a second. Each of those bands alone, and each pair, ran in seconds, and so did bands 0 to 3 together. We did not find the cause. The decks hold two bands each, which costs about 10 % more CPU time than four.
- **Ramp short of the slow end.** The DDA's pole (about 500 MHz) made vctrl lag the capacitor ramp, so the points stopped 4 mV of vctrl short of the table's slow end and the fit refused to extend. The ramp now dwells at the slow end for a cycle and a half and runs to ±95 mV for a table of ±80 mV. The bias still lags vctrl, by about 2 mV at the ramp's rate, which puts the points of the way up and the way down up to 45 ps of span apart at band 7. Fitting both together cancels it to first order.
- **Pump gain drifted within its window.** With UP or DN alone in windows of 40 and 60 ps pulses after a 100 ns hold, the charge a pulse grew by 20 to 35 % across each window, and a later repeat of the first window read 9.4 % higher. The first pulses after a pause move less charge, and the current ripples with the reference's ck, so alternate widths aliased with the ck phase. UP and DN now pulse every cycle as in lock, each pair of widths is held for whole ck periods, and the fit carries a trend that must stay under 5 % (0.13 % at tt). The gain is 0.0292 mV/ps each way at tt, against 0.030 to 0.036 from single pulses.
- **PFD release read 6.6 ps.** The PFD run starts from rest, and en and the reset both glitch at time zero, so the first crossing of each was taken. Crossings now count from half the enable time, which gives 139.5 ps (tt, pfd bench figure about 141 ps).
- **Span error ratio not exactly 1 − G.** The span error of a constant-slope table falls by 0.8448 a cycle for G = 0.15 and 0.7900 for G = 0.2 (model, synthetic parameters), not 0.85 and 0.8. The correction of a cycle lands during the reset pulse after t0, so the edge already in the line takes it from its third cell on, and the receiver's delay, which moves t0, follows it. The tests hold the ratio constant and within 1 % of 1 − G for G up to 0.15.
- **Block runs over their CPU budget.** The first full set took 517 CPU-seconds at tt, over the 480 planned. The ramp went from six to five cycles each way and the pump's presets and hold were shortened, which gave 464 CPU-seconds on a quiet machine. The same set reads 523 to 541 CPU-seconds while the other benches load the machine (tt and ff), so the budget holds only roughly.
- **Sampling instant past the probes at ss.** The probe taps covered 36 to 100 ps after t0, and at ss every sampler read 1. The d2s had become slower since the timing bench's figures (51.4 ps at ss against 42.5), and the instant fell at 110.8 ps. The probes now cover 36 to 132 ps in 6 ps steps.
- **G read from a straight segment.** The first bench read the span's slope from the 10 mV table by linear interpolation, which gives the slope of the whole segment: at tt it gave G = 0.123 where the kernel's PCHIP curve gives 0.129 at the same lock point (34.3 against 36.0 MHz). The slope, the span and the lock point now come from the PCHIP curve.

- **Model against the loop's step response.** The loop bench first gave model_err_pct = 34.8, 49.3 and 20.9 % (tt, ss, ff): the transistor response peaked at 4.8 ps (tt) against the model's 3.2 ps. We checked the alignment first. Both responses start with the span of the edge that the delayed reference edge launches (in the transistor run the t0 crossing 60 ps after the stepped source edge, in the model the first edge to leave t0 after the shifted reference), and that edge reads 1.46 ps in the transistors and 1.50 ps in the model, so there is no off-by-one. The figures below are `model/compare.py` against the saved tt loop run, with parameters from block runs of the same netlists.
- **Replay of the loop's own capp − capn.** Fed with vd(t) of the saved loop run, the model's line gave the transistor span errors within 0.1 ps from the fifth cycle on, but 0.75 ps too much in the step's cycle and 0.7 ps too little two cycles later: the control reaches the line later than the model's first-order DDA and overshoots. Short runs at tt placed it. A 1 mV step into the dda, rbias and the whole line (band 2, no tap loads, 93 CPU-s) moved the span by 8, 83, 104 and 100.7 % of its step over four cycles, with vbn within a cycle of vctrl, so the replica bias is not the lag. The pump with the dda under ideal UP and DN pulses held vctrl on A·vd after a 30 ps longer DN pulse, so the pump's common mode is not it either. The dda with rbias and 18 held cells on vctrl is second order (509 MHz, damping 0.61, 4.7 % overshoot), where the model's DDA run, with 20 gates of 8 fins on vctrl (160 fins against about 700 in the core), read first order at 490 MHz. The missing pole is the DDA's output pole with the line's load on vctrl.
- **Attempt 1: second-order DDA (25.1 %).** The DDA's AC run now carries rbias, 18 held cells and the pump's two vctrl pairs on vctrl and fits natural frequency and damping (551 MHz and 0.66 at tt, 3.5 CPU-s), and the kernel carries vctrl's rate. model_err_pct at tt came to 25.1 %, against 34 % with the first-order DDA on the same block runs. With each response's static level taken off it would be 17 %. The rest is the static span error, −0.24 ps in the model against 0.1 to 0.4 ps in the loop around the step (still settling), and a 0.3 ps rise of every fourth span in the loop, which the pump's ck puts on vctrl (0.08 mV in that cycle) and the model does not carry.
- **The PFD's drive sets the pump's common mode.** Driven by the PFD through two d2s, as in the core, the pump holds capn 34 mV below vctrl (tt), as the loop does; under ideal complementary UP and DN pulses it held capn at vctrl. The step of capp − capn per ps of span error is then 0.031 (late) and 0.034 mV/ps (early) at ±10 ps, against 0.029 per ps of width under ideal pulses and 0.031 to 0.033 in the loop after the step. The PFD shortens the later pulse by 3.6 ps at a 20 ps error, so the gain per ps of error falls as the error grows, and a 30 ps early error moved 0.87 mV in the loop where 30 × 0.034 gives 1.02 mV.
- **ref lags fb by 1.7 to 1.9 ps.** The receiver's output edge, which comes from the CMOS clock, and the divider's second d2s on t0 make the d2s on t0 slower than the one on t16: 34.11 against 32.43 ps on the whole line with the core's tap loads (tt, 199 CPU-s), and 1.6 and 1.8 ps on the chain's way up and down (band 2, tt).
- **Attempt 2: pump driven by the PFD, and the ref lag (31.7 %).** The pump run now drives the pump from taps through two d2s and the PFD, and the chain gives the ref lag (1.88 ps). The model's response above its static level then matches the loop's better than in attempt 1 (peak 4.5 against 4.4 ps, a decay of 0.82 to 0.84 a cycle as in the loop, 15 % with the static levels taken off), because G rose from 0.129 to 0.145 with the pump's gain in the loop's common mode. But the static span error came to +0.99 ps, and model_err_pct at tt to 31.7 %. The parts that we measured, +1.9 ps of ref lag and −0.9 ps of pump and PFD in the loop's common mode, do not add up to the loop's level; we have not found the missing −0.6 to −0.9 ps. The 30 ps pulse also moves 17 % too much (above). We keep attempt 2, whose loop gain and response shape follow the transistors, over attempt 1, whose static level came closer.
- **Attempt 3: pump run nearer the loop's capp − capn (27.7 %).** The pump run's window sits where its zero-error drift takes capp − capn, +1.6 mV at tt, while the loop holds −1.4 mV. Started 2.6 mV lower (window at −0.7 mV), the static span error came to +0.80 ps and model_err_pct to 27.7 %, in line with the 0.08 ps/mV of the detector runs. The lock point is not known when the pump run starts, so the bench keeps the start at 0 mV. The tt figure stays over the 20 % of the specification after three attempts; the best is attempt 1's 25.1 %.
- **Block runs of the model bench.** On the saved netlists the DDA's AC load added 3.5 CPU-s, the PFD-driven pump run took 57.6 to 89.5 CPU-s against 41 for the pump run with ideal pulses, the preset run 8.1 CPU-s, and the chain decks with the receiver's tap loads 68.5 to 80.5 CPU-s against 60.7 to 69.3 before (tt, loaded machine), about 60 CPU-s more in all. The saved netlists' dda needed the 1 GOhm node shunts in the pump run to find an operating point, and with a 20 ps step ceiling the pump run lost its time step on a tap source, so it keeps 5 ps. The model bench at tt on the current netlists (two cores, loaded machine) took 601.7 CPU-s of block runs (pump 100.8, chains 84.4 to 96.3, dda 25.3, preset 12.0) and gave G = 0.146, bw_mhz = 41.2, a static span error of +0.96 ps, lock_cycles = 308 and rj_ps = 3.12.
- **Cheaper block runs.** We looked for simulated time and solver work in the block runs that carries no information and kept the cuts below. Each was checked against the unchanged decks on the same netlists at tt, ss and ff. No parameter in params.json moved by more than 1e-5 of its value, except the comparator's offset, which stays at 1e-10 mV, and the sampling instant, which moved by under 0.003 ps with the timing run's step ceiling below. The figures that follow from them (bw_mhz at 1.2, 1.6 and 2.0 GHz, G, the static span error, the peak span error after a 30 ps step and the rail trips) moved by under 1e-5 at every corner, and at tt, where the whole bench ran before and after, lock_cycles, rj_ps and its sources came out the same to their printed digits. A deck's CPU time varies by up to half with the rest of the machine's load (the unchanged output run read 20.4 and 29.3 CPU-s at ff in two sets started together), so the savings of each cut come from time points and from the old and new decks run side by side.
- **Operating points by source stepping.** Dynamic gmin stepping took 4.9 CPU-s for a chain deck's operating point and 3.0 for the pump's and the preset's, where source stepping alone took 0.5 to 0.8 (operating point only, side by side, tt). The node voltages agree within 50 uV in the pump and preset decks and within 0.24 mV (a cell's diode node) in the chain decks, except that source stepping leaves the chain decks' samplers at their metastable point (0.34 V). They resolve at the first sampler clock, at the start of the run, and chain1 gave the same span table and ref lag to 0.001 ps. A deck whose source stepping fails is run again with gmin stepping.
- **The DDA's two copies in two decks.** The DC sweep solved the AC copy, with rbias, the 18 cells and the pump's pairs, at every one of its 241 points. In two decks, with source stepping, the run takes 2.0 to 2.8 CPU-s against 11 to 48 for the one deck (tt, ss, ff), and its figures agree to seven digits.
- **Timing run cut after its decision.** The sampling instant is read at the second clk_div4 rise, because the first comes out of the divider's start-up. Its samplers have decided 5.8 T after the start, so the run now stops at 6.5 T instead of 9.5 T. It reads the same edge as before, and its three figures are identical at every corner. It has 3634 time points against 5260 (tt) and saves 5 to 19 CPU-s. A 4 ps step ceiling against 2 ps then took it to 2825 time points (26 to 28 CPU-s at a corner) and moved the sampling instant by at most 0.003 ps, clk_div4 after t0 by at most 0.10 ps (0.2 %, ff) and the d2s delay by at most 0.08 ps (0.3 %, tt).
- **Comparator run at a 10 ps ceiling.** The run makes 23 decisions on a ramp of 1 mV a decision, so its offset moves only if a decision does. With a 10 ps ceiling against 5 ps every decision and output level matched (tt), with 6303 time points against 12300, which saves 2 to 7 CPU-s.
- **Attempt: chain decks at T/150.** The chain decks' step sits at its ceiling (2911 points in 14 cycles), and 90 % of their time goes into device evaluation, with KLU and Sparse alike. At T/150 they took a fifth less CPU time (chain0 88.4 against 70.4 CPU-s) and the span table moved by at most 0.12 % (0.44 ps, band 1). But the ref lag, read from band 2's d2s edges, moved from 1.880 to 1.918 ps, 2 % of it and about 4 % of the static span error, which follows it. The decks keep T/200.
- **Attempt: pump run at a 10 ps ceiling.** It took 59 CPU-s against 105, but the UP gain rose by 4 %, the DN gain by 11 %, the pump offset from 0.16 to 0.29 mV and the PFD's reset by 1.4 ps (tt). The pump run keeps 5 ps. We have not checked how far the 5 ps figures lie from a finer step.
- **Attempt: output run at a 5 ps ceiling.** Against 3 ps it had 2833 time points against 4496, but the duty shift moved from 4.99 to 5.08 % at code 24 (1.8 %) and from 0.17 to 0.22 % at code 16, which is 0.3 ps of the strobe's high time (tt). The run keeps 3 ps.
- **DDA curve stood still under the pump fault.** The planted pump fault (reference sink at a quarter of its fins, so four times the pump current) moves the pump run's capn to 46.6 mV below vctrl, and the DDA's DC sweep at that offset gave vctrl the same value at two neighbouring 1 mV steps of capp − capn in three places (plateaus of about 1 mV). The preset levels read from that curve refused it, so the model bench exited before it printed bw_mhz, and the fault gave no value where it had to move loop_bandwidth. The sweep steps from one solution to the next and stops within the default tolerances, so the sweep now runs at reltol 1e-4 and vntol 1e-7 (1e-6 left it with no operating point). Under the fault the model bench now gives bw_mhz = 119.1 at tt (gain 0.347), 54.5 at ss and 157.1 at ff, and on the design 42.68 MHz (gain 0.151, dda_gain 1.052, lock_cycles 304, rj_ps 3.17), the same as before to the printed digits of bw_mhz (model bench by hand at tt, 307 CPU-s each).
- **Left as they were.** The pump's common mode comes within 0.1 mV of its level only after about 32 cycles, so its settling was kept. The chain points before the ramp set the coverage check at the slow end, and the last edges, 13.3 T into the run, lie in the fit of bands 0 and 1. The PFD's widths hold to 1e-4 ps from the second pulse on, and ending that run one cycle earlier would save about 1 CPU-s.

| Block runs (CPU-s) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| pump | 104.6 | 80.2 | 73.5 | 79.5 | 94.0 | 89.6 |
| chain0 | 88.4 | 72.7 | 68.5 | 68.5 | 68.1 | 70.9 |
| chain1 | 93.7 | 76.6 | 73.4 | 69.5 | 83.3 | 78.4 |
| chain2 | 98.7 | 85.4 | 80.8 | 79.1 | 93.7 | 84.8 |
| chain3 | 85.2 | 74.8 | 81.1 | 74.0 | 78.2 | 84.2 |
| timing | 51.4 | 24.9 | 48.6 | 29.8 | 42.9 | 34.6 |
| dda (both decks) | 26.2 | 1.9 | 11.3 | 2.0 | 48.2 | 2.4 |
| output | 20.6 | 23.4 | 20.0 | 19.5 | 20.4 | 29.3 |
| cmp | 13.2 | 6.0 | 11.4 | 4.8 | 7.8 | 5.7 |
| preset | 12.3 | 9.8 | 12.8 | 8.7 | 15.1 | 14.8 |
| pfd | 9.9 | 9.4 | 12.5 | 10.6 | 13.2 | 10.7 |
| All, with the averager | 604.1 | 465.1 | 494.1 | 446.0 | 564.8 | 505.5 |

The tt columns are the model bench before and after (two cores each, 70 minutes apart, the timing run at its 4 ps ceiling). The machine was quieter for the second run, so the pump and chain decks, whose only change is the operating point (3 to 4 CPU-s), ran 13 to 23 % faster. The ss and ff columns are the block runs alone, old and new started together on one core each, before the timing run's ceiling changed. The loop bench's model comparison runs the same decks and was not rerun.

- **Pump charge held at the pump run's frequency.** The model scaled the pump's charge by the voltage across Cref alone, while Icp = Cref·(vdd − v(sense))·f_ck with f_ck a quarter of the reference, so its G was 1.6 GHz / f_ref times the circuit's (4/3 at 1.2 GHz, 0.8 at 2.0 GHz). The model bench at tt read G = 0.205 / 0.149 / 0.121 and bw_mhz = 44.0 / 42.1 / 42.9 at 1.2 / 1.6 / 2.0 GHz. The pump run now records the frequency of its ck, and the kernel and G scale the charge by f_ck against it. The same bench then read G = 0.154 / 0.149 / 0.152 and bw_mhz = 31.9 / 42.1 / 55.3, with lock_cycles 304 before and after (at 1.2 GHz), and the logic bench on the regenerated typical parameters passed every case with lock_cycles_worst 304.
- **The kernel's step response decays faster than its G (open).** Fitting the model's own 30 ps step response as the loop bench now fits the transistor loop's (ln of the response at its peak and 4 and 8 cycles later) gave 0.194 a cycle in band 2 with the typical parameters of `tests/cases/model_tt.json`, 0.190 over its tail, where G = 0.153 and the sampled loop of `model/analysis.py` with the same DDA has its dominant pole at e^−0.170. With the DDA's natural frequency set to 1 THz the kernel decayed by 0.166, and with equal UP and DN gains by 0.201 (0.172 with both). So the kernel's continuous DDA, with its damping of 0.66, speeds the decay by about 15 %, which the step-invariant DDA of the analysis does not show. The same model then reads 43.6 MHz as bw_mhz and 51.0 MHz from its step response. We have not found which of the two is nearer the transistors, and the loop bench compares step bandwidths only with each other.

### Transistor loop against the model after a step (design review R25)

The transistor loop kicked less than the model after the 30 ps step and then decayed faster: at tt (band 2, loop run on commit 52acd6e) it peaked at 4.21 ps against 4.65 and decayed by 0.234 a cycle against 0.194, and at ff (band 4, loop run on commit 38da1c6's netlists) 4.90 against 6.11 ps and 0.254 against 0.227, with model_err_pct 14.7 and 24.7 % (model/compare.py, block runs of the same netlists). We first split the saved loop runs, which hold capp − capn and vctrl at T/200, at Cf and at vctrl, without new simulations, and then ran blocks for each suspect. All runs are schematic, and the block decks are the model's pump run with other schedules unless a note says otherwise.

- **The line is not the cause.** The loop's own vctrl, fed through the model's span table, gave the loop's response within 0.1 ps from the step on (4.00 / 4.17 ps against 3.94 / 4.21 at tt, 5.04 / 4.37 against 4.90 / 4.34 at ff, second and third cycles). The loop's capp − capn fed through the model's DDA gave 3.78 ps at the peak (tt) and 4.58 ps (ff), 10 and 7 % low: cycle by cycle the loop's vctrl moved 1.09 times A·(capp − capn) with A = 0.970 (24 cycles from the step, both corners).
- **The pump's kick was short.** The step's cycle moved capp − capn by −0.868 mV (tt) and −0.941 mV (ff) in the loop, against 1.05 and 1.29 mV from the model's gains at ±10 ps. Both plates rose in that cycle, the common mode by 2.6 mV, and the common-mode loop took about 15 cycles to remove it.
- **Mechanism tried: the DDA's gain at the pump's common mode (explains the line's 8 %).** In lock the PFD's drive holds capn 34.5 mV below vctrl (loop run, tt), as in the pump run (−33.6 mV), while the model's DDA deck held capn at vctrl. DC sweeps with capn at vctrl plus an offset (0.2 CPU-s each) gave A = 0.971, 1.020, 1.052 and 1.078 at 0, −20, −35 and −50 mV (tt), and 0.970, 1.020, 1.051 and 1.079 (ff), with V0 0.5 mV higher at −35 mV. The loop's line gain is therefore 8 % above the model's. The same sweeps put the rail trips at −43 / +45 mV (tt) and −41 / +45 mV (ff), against −48 / +50 mV with capn at vctrl.
- **Mechanism tried: the pump's step against the span error (explains the kick).** Each error held for a ck period, with zero-error periods between (5 ps ceiling, as the pump run then had): 0 to ±30 ps (about 90 CPU-s at tt, 98 at ff) and ±40 to ±120 ps (80 and 63 CPU-s). At tt −30 ps moved −0.873 mV, the loop's kick. The step a ps of error was 0.035 at 10 ps, 0.033 at 20, 0.030 at 30 and 0.027 at 120 ps (tt), and 0.043, 0.037, 0.033 and 0.029 at ff on the early side. Two parts add up. The PFD's width difference grows by 1.17 ps a ps of error up to about 10 ps and by 1.0 beyond, because the later pulse shortens from 49.5 to 45.5 ps (tt). The charge a ps of width falls by about 8 % from 10 to 120 ps.
- **Mechanism tried: the common mode's recovery after a kick (not needed).** Single kicks of ±3, ±10 and ±30 ps on one ck phase and of ±30 ps on the other three, each followed by 15 cycles at zero error (246 cycles, 142 CPU-s at tt, 183 at ff). A 30 ps kick of either sign lifted the common mode by 2.5 mV, as in the loop, and moved capp − capn by 0.86 to 0.92 mV with the ck phase. The steps of the following cycles stayed within 0.01 mV of those before the kick, so the recovery adds less than 1 % of the kick a cycle.
- **The pump block alone holds the mechanism.** The loop's own PFD errors, less the ref lag, from 8 cycles before the step to 28 after it, fed to the pump run's deck (55 CPU-s at tt, 67 at ff): the block's steps followed the loop's within 0.015 mV a cycle at tt and 0.02 mV at ff, less a constant 0.007 and −0.013 mV, and its common mode followed the loop's (2.64 mV after the kick, 0.94 mV eleven cycles later). Nothing else of the core is needed.
- **The pump run's 5 ps ceiling blurred the small errors.** Errors of ±0.5 to ±7 ps under the 5 ps ceiling gave a PFD width difference that did not rise monotonically (−3.62 ps at −3 ps, −3.58 at −4 ps, 113 CPU-s), and a step a ps that seemed to fall to 0.028 within ±2 ps. Under a 2 ps ceiling (210 CPU-s) the difference was 0.63 + 1.17·e within 0.1 ps, and a 1 ps ceiling (406 CPU-s) agreed with it within 0.1 ps of width and 2 % of step, so the fall was the ceiling's. The pump run now steps at 2 ps.

The model's step now comes from a table of the pump run's steps at errors of 0, ±2, ±5, ±10, ±20, ±30, ±60 and ±120 ps, and its DDA curve from decks that hold capn where the pump run holds it. The rows below other than the first take the pump's table or gains from the held runs (2 ps ceiling below 5 ps, 5 ps beyond) and everything else from the block runs of the same netlists, so that each part shows alone.

| Model, against the saved loop runs | tt peak (ps) | tt decay | tt model_err_pct | ff peak (ps) | ff decay | ff model_err_pct |
|---|---|---|---|---|---|---|
| Transistor loop | 4.21 | 0.234 | | 4.90 | 0.254 | |
| Committed model (its own block runs) | 4.65 | 0.194 | 14.7 | 6.11 | 0.227 | 24.7 |
| Gains at ±10 ps, capn at vctrl | 4.48 | 0.200 | 11.0 | 5.80 | 0.241 | 18.3 |
| Gains at ±10 ps, capn at the pump's offset | 4.78 | 0.219 | 18.5 | 6.14 | 0.261 | 25.4 |
| Table, capn at vctrl | 3.95 | 0.200 | 6.1 | 4.64 | 0.254 | 5.4 |
| Table, capn at the pump's offset (adopted) | 4.22 | 0.219 | 5.2 | 4.92 | 0.276 | 2.3 |

- **Trend of the table fitted over every error.** The first model bench on the new pump run stopped with the pump's charge moving by −10.2 % over the window (tt). A trend fitted beside one mean a level took most of its slope from the ±60 and ±120 ps periods, within which the step follows the ck phase and capp − capn moves by up to 13 mV, while the zero-error steps fell by only 0.0025 mV over 40 cycles (1.8 % of the step at 10 ps). The trend now comes from the zero-error cycles alone.
- **capn − vctrl over the whole window.** Taken over the pump run's whole window, capn − vctrl read −27.7 mV and A 1.038, because the large errors lift the common mode by up to 10 mV for a few periods; the loop holds −34.5 mV in lock. The DDA's decks now take the last ck period of the settling, at zero error (−34.5 mV, tt).
- **Presets at the dividers' common mode.** With the DDA's curve at the pump's offset, the model bench's lock case at 1.2 GHz failed: band 7 at the slow preset (−71.9 mV) spanned 1610 ps, within the PFD's reset of 2T, so the end test paired the wrong edges and the search set cal_fail (logic trace, tt). The dividers place capn anywhere from 19 mV below vctrl to 76 mV above it (preset run with vctrl saved, tt), so A in a preset is neither the loop's nor the one with capn at vctrl. Each preset's level is now the capp − capn that gives the preset's own vctrl on the DDA's curve: 45.5, 33.0, −2.2, −25.0 and −68.7 mV for codes 1 to 5 at tt, where the dividers set 69.4, 35.3, −2.0, −33.0 and −71.9 mV. The lock cases then took 304, 268 and 288 reference cycles at 1.2, 1.6 and 2.0 GHz.
- **The fast preset barely passes the fast rail trip (open).** On the loop's own curve the fast preset reaches 45.5 mV at tt against a trip at 45.0 mV, and at ff it stops short of it (39.9 against 45 mV), while ss keeps 0.5 mV (48.5 against 48 mV) (model bench). The logic bench on the regenerated typical parameters failed two cases. In cal_fail_rail_zone the fast zone is 0.5 mV wide, and at three quarters of it (2.38 GHz) the loop locked in band 0 at 45.0 mV with `rail` low, which is a lock inside the trip, not a miss of the logic; it stays failed. cal_fail_harmonic's input at 0.59 of band 0's span at the fast preset no longer led to a harmonic lock: shares of 0.50 to 0.61 and 0.68 to 0.72 set cal_fail at the fast end test after 48 cycles, and 0.62 to 0.66 gave three harmonic restarts and cal_fail after 716 to 764 reference cycles (scratch runs of the case), so the case now runs 0.64. The presets, the rail trips and the end tests were set with capn at vctrl, which neither the presets nor the loop hold.

The model bench on the new model, by hand on each corner (commit a20eead, Cref still 25 fF):

| Figure | tt | ss | ff |
|---|---|---|---|
| G at 1.6 GHz (lock band) | 0.160 (1) | 0.121 (1) | 0.207 (4) |
| bw_mhz at 1.2 / 1.6 / 2.0 GHz | 35.3 / 45.7 / 59.2 | 25.2 / 33.9 / 45.6 | 44.6 / 60.05 / 74.0 |
| Pump's slope at its zero (mV/ps) and the error there (ps) | 0.0335, −0.79 | 0.0357, −1.41 | 0.0411, −0.69 |
| A at the pump's offset (offset, mV) | 1.052 (−34.5) | 1.010 (−25.5) | 1.052 (−34.2) |
| Static span error, peak after the 30 ps step (ps) | 0.38, 4.64 | 0.03, 3.59 | 0.24, 5.59 |
| lock_cycles, rj_ps | 304, 3.18 | 272, 2.94 | 280, 2.86 |
| Pump run / all block runs (CPU-s) | 141 / 326 | 109 / 265 | 162 / 380 |

- **Model against the saved loop runs.** With the parameters of these block runs, model_err_pct is 8.6 % at tt (band 2) and 9.1 % at ff (band 4); the model peaks at 4.35 and 5.35 ps and decays by 0.219 and 0.275 a cycle, against 4.21 and 4.90 ps and 0.234 and 0.254 in the transistors. The static levels are 0.38 against 0.42 ps at tt and 0.24 against −0.29 ps at ff. The pump run costs about 100 CPU-s more than before on a quiet machine (141 against about 40 at tt), from the 2 ps ceiling and 100 cycles against 64.

## Loop bench and detector mismatch

The loop bench now runs a seeded detector path (both d2s, pfd, cp with Cf, dda) beside the loop deck, 16 seeds and the nominal path at each corner. Each seed's offset is the span error at which capp - capn holds still, from its drift at zero error and the gain shown by a 10 ps error in the same run, less the nominal path's own offset, which the loop run already holds. spe_ps is the loop's own mean plus the offset of the seed that adds most to it. Runs 1 and 2 below are `benches/loop.py` at tt (schematic) with the cp and dda of that time: run 1 from the tree at 02:06, run 2 from a copy of the cells taken at 02:44 (`SIGNOFF_NETLIST`), which the seeded run also used.

- **Detector path four times the first estimate.** After the splits of d2s, cp and dda the flat path has 804 devices (202 before), and one seed cost 70 CPU-s at tt. Merging the N devices of each m=N line back into one instance with the mean of their N draws cost 25 CPU-s, but moved seed 1 from 1.17 to 0.93 ps: the pump's m=16 sources and sinks run near subthreshold, where the spread of 16 draws changes the summed current by about 1 %, and not alike on UP and DN. We keep d2s, pfd and cp as drawn and merge only the dda's devices, which gave 1.171 against 1.174 ps at 50 CPU-s a seed. The detector part took 1011 and 932 CPU-s (runs 1 and 2), well over the few CPU-minutes we planned; it runs beside the loop deck, so the bench takes no longer.
- **The offset follows the Cf voltage.** The nominal path gave -3.62, -0.91 and +1.43 ps at capp - capn of -30, 0 and +30 mV (tt), about 0.08 ps/mV from the pump's output conductance. In the loop the line fixes vctrl at lock, so a seed whose dda is off holds another vd. Each seed now runs at the vd that puts its vctrl where the nominal path's is at the lock point, from one operating point a seed and the dda's gain. A plain `op` ignored the .ic that sets Cf (every case read the same vctrl and the gain came out 0), so these are the operating points of a 1 ps transient.
- **Detector seeds at zero error drift with the reference.** With the seeded reference of the old cp, the drift at zero error fell from 32 to 17 uV a cycle over 30 cycles (nominal path, tt) as refgate and the common mode settled. The error stretch therefore sits between two zero stretches of one clk_div4 period each, vd is read at the same ck phase, and each offset is taken against the nominal path's.
- **The dda's offset sets the worst seed (open).** The vd that holds vctrl at the nominal lock spread from -46 to +59 mV over the 16 seeds (run 2), about 30 mV sigma. Seed 12 needs +59 mV, beyond the +50 mV rail trip, and it is the worst seed (+5.98 ps), so spe_ps = 0.42 + 5.98 = 6.41 ps describes a part that band 2 could hold only with `rail` high; with the band search such a part would move band. In run 1 seed 6 needed +101 mV and gave +11.74 ps, so spe_ps was 12.14 ps, over the 10 ps row. An operating point of seed 6 with the dda of 02:44 showed the dda's mirror and output devices moving vctrl by 17.5 mV on their own.
- **Reference settled from the operating point.** With the pump's pre-bias leg the loop decks no longer pull refgate for 1.5 ns. refgate averaged over four clk_div4 periods was 0.17302 V at the step and 0.17299 V at the end (run 1, -0.015 %), and 0.15697 and 0.15692 V (run 2, -0.036 %), inside the 1 % of the review with START_CYCLES still 4.
- **Seeded loop locked at twice the period.** The first whole-loop run with seed 12's draws on the detector path (`make loop-seed`, tt, cells of run 2) started from the nominal start voltage, 12.85 mV. The seed's dda moves vctrl so far that the first span was 236 ps long instead of 62 ps short, the PFD was enabled above T and paired the wrong edges (review R2), and the loop held the span at 2T (+620 ps, about 27 CPU-minutes lost). The seeded run now starts at the seed's own lock point, the nominal lock vd plus the shift that the detector's operating points give (+60.5 mV for seed 12), settles and holds 32 cycles, with no step. From there the operating point failed with every shunt of the loop bench (1, 0.5 and 2 GOhm) and converged with 0.3 GOhm, which the seeded run tries first.
- **Seeded loop not settled (open).** With 12 settling cycles the seeded run (seed 12, tt, cells of run 2, 780 CPU-s) started 24.4 ps short, because the detector's operating points put the seed's lock at +59.3 mV where the loop held +52.7 mV. It then climbed through the held cycles (mean 2.63 ps, last 8 cycles 5.12 ps, last cycle 5.10 ps and still rising by about 0.1 ps a cycle), against the sum of 0.42 + 5.98 = 6.41 ps. The sum is therefore not confirmed within 1 ps: the held mean misses it by 3.77 ps, and the last cycles are 1 to 1.3 ps short and still moving. The seeded run now settles 36 cycles, as the loop run does before its step, and `make loop-seed` must be run again.
- **Loop deck slower.** The main run cost 1493 and 1373 CPU-s (14.8 to 16.1 CPU-s a cycle, runs 1 and 2) against 1143 before, with the split pump and dda on a busy machine; the presets cost 509 and 594 CPU-s. The bench's time-out is now 50 minutes.
- **Detector cost with the new pump reference.** The reference that follows the loads' overdrive brought 544 more split devices into the detector path, and its 16 seeds took 1858 CPU-seconds at tt against 1234 before (loop bench, tt, Cref at 34 fF). The reference's devices set Icp for UP and DN alike, so their draws move the pump's gain and not the UP-to-DN offset that the detector reads; they are now lumped with their mean draw, as the dda's are, which takes the flat path from 1216 to 627 lines.
- **Detector spread with the new pump reference.** The detector's offset sigma rose from 3.15 / 3.58 / 3.18 ps to 4.36 / 4.65 / 4.40 ps at tt / ss / ff, and spe_ps from 6.75 / 7.29 / 5.71 to 7.75 / 8.55 / 8.88 ps against 10 (sign-off run on a clean clone of commit 7989109). The cause is not yet isolated; the pump's own UP-to-DN spread fell (both pulses at 45 ps: 1.56 ps sigma against 1.93, cp bench, tt), and the rise is the first thing to look at for the stretch row.

- **Seeded loop over the sum.** `make loop-seed` after the tt loop bench run by hand on commit 9621e38's tree: seed 6 (offset +7.31 ps, the worst) drawn on the detector path of the whole core, started by the logic with no step and no relock, climbed from −131 ps and held 11.40 ps over its last 32 cycles (the last 8 at 11.40, flat from 25 cycles after the pump release, 2426 CPU-s). The loop bench's sum for that seed is 0.44 + 7.31 = 7.74 ps, so the whole loop reads 3.66 ps more and the sum is not confirmed within 1 ps. The loop held capp − capn at −7.75 mV where the detector's operating points put the seed's lock at −4.67 mV, which accounts for about 0.25 ps at 0.08 ps/mV. The rest most likely comes from the detector path's taps, ideal ramps of 35 ps through 6 kOhm, where the line's own tap edges drive the d2s in the core, so the d2s pairs' offsets turn into more delay there; we have not checked this. Until the detector path is driven like the core, spe_ps reads low by about 3.7 ps at tt, and with seed 6 the static phase error is over the 10 ps row.
- **Detector path driven by ideal ramps.** The loop's own taps cross at 6.9 mV/ps (t0) and 7.9 mV/ps (t16) differential, where the detector path's tanh sources of 35 ps crossed at 13.6 mV/ps (seeded loop run and detector decks, tt). A d2s pair's offset turns into delay over that slope, so the detector path gave the d2s offsets at about half their weight. With the sources fitted to the loop's slopes, seed 6 read 9.90 ps; with line cells driving t0 and t16 and the core's loads on those taps, 10.54 ps. The path now has one drive run a corner, in which cells of the lock band on the nominal vctrl drive t0 from the clock and t16 through a cell, with a cell, a sampler, a d2s, the wire and the multiplexer on each tap; every seed and the nominal path then replay the recorded tap waveforms, and each offset is taken from the tap errors that the waveforms hold. Replayed through V-source pwl, with a breakpoint at each of 3000 points, a run cost 195 CPU-s; a B-source pwl costs 58, as the old ramps did, and gave the same offset (10.367 against 10.360 ps). The drive run's own offset and the replayed nominal's agree within 0.02 ps (0.796 and 0.777 ps). The replayed taps are stiff sources, so a seed's own kickback onto t0 and t16 is not seen, only the nominal path's, which the recording holds; for seed 6 that left 10.37 ps against 10.54 ps with line cells in its own run. The model block benches still drive their taps with the 35 ps ramps (tap-edge-benches on `signoff/pending`); the timing and output benches have since moved to the line's edges (see Timing blocks and Output bench).
- **Seeded loop confirms the sum.** The loop bench at tt by hand (commit 7cab7e1) gave a loop mean of 0.437 ps and seed 6 as the worst seed at +10.367 ps, so spe_ps is 10.80 ps. `make loop-seed` with seed 6, run after it, held 11.405 ps against the sum of 10.803 ps, 0.601 ps over it and inside the 1 ps of design review R19 (1735 CPU-s); its deck is the same as that of the earlier seeded run, which held the same 11.40 ps. The detector's offset sigma rose from 4.36 to 5.39 ps, and spe_ps at tt is now over the 10 ps row (open, on `signoff/pending`).
- **The d2s pairs set the offset.** Seed 6's draws on one part of the path at a time gave 5.99 ps from the ref d2s (4.89 from its input pair, 1.22 from its mirror, 0.75 from its inverters, -0.06 from its tail), 3.39 ps from the fb d2s, 0.67 from the pfd and 1.03 from the cp (detector path, tt, Cf at the nominal lock point). The input pair of two single fins is fixed by the load it may put on a tap. A larger pair on ref and fb alone would slow cell 16 against the other cells unless the multiplexer's matching capacitor on t16 gives up the same gate area, so every tap's d2s was enlarged instead (see d2s).
- **Seeded loop on the new d2s.** `make loop-seed` after the tt loop bench by hand on commit 52acd6e drew seed 14 (−5.415 ps, the worst) on the whole core's detector path. The run held −5.119 ps over its last 32 cycles (−5.110 over the last 8) against the sum of 0.487 − 5.415 = −4.927 ps, 0.19 ps off and inside the 1 ps of R19 (1000 CPU-s).
- **The DDA's offset moves the lock point.** In the same run vd held −34.5 mV, where the nominal loop holds +4.2 mV, and the detector path had put seed 14 at −35.7 mV. The detector's seeds place vd at lock with a sigma of about 27 mV (seeds 6 and 9 at +52.8 and +51.4 mV, tt), nearly all of it the DDA's offset, because the line fixes vctrl at lock and the DDA maps vd onto vctrl. In the product the band search absorbs this, since it tests the quarter points in capp − capn through the DDA that the part has, so a part whose offset would put lock beyond a quarter point is given the neighbouring band. The detector path and `make loop-seed` hold the nominal search's band, so two seeds at tt sit past the fast rail trip there; their pump balance at that vd is what the detector reads, which is a small error in the offset.

- **Loop band from the search, ff.** The loop bench at ff by hand on commit 38da1c6 (three processes) ran the model's block runs (186 CPU-s) and the lock_1g6 case against them (8 CPU-s) for 71.8 s before its main run. The search chose band 4 in all four start phases, with the model locked at +0.52 mV, and band 4 is also the fitted model's lock band (+0.53 mV, band 5 at +9.0 mV), so at ff the loop still runs in the band that the old table forced. The main deck found no operating point with 0.4 or 0.3 GOhm and converged with 0.5 GOhm. It locked (lock_err 0.353 ps, spe_run −0.289 ps, 2.0651 mW, 989.6 CPU-s), the detector sigma was 2.854 ps and spe_ps 5.898 ps (seed 14, −5.609 ps), and the bench took 1064 s on the clock.
- **Step responses at ff (open).** In the same run the transistor loop's response, less its level of −0.291 ps before the step, peaked at 4.90 ps and decayed by 0.254 a cycle (G 0.224, 65.8 MHz), and the model's, less its level of +0.032 ps, peaked at 6.11 ps and decayed by 0.227 (G 0.203, 58.6 MHz). model_err_pct read 24.7 %, the difference at the peak. The transistor loop's step bandwidth lies above the 30 to 60 MHz window at ff. With the pump's charge following f_ck, the fitted model of that run gives bw_mhz = 38.9 / 54.7 / 66.9 at 1.2 / 1.6 / 2.0 GHz, also above 60 MHz at 2.0 GHz.

## Random jitter estimate

`model/noise.py` estimates the random jitter that the loop adds at tap 15, against t0, from 10 kHz to 800 MHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate: device noise comes from .noise at the lock bias points and timing sensitivities from noiseless transients. The model bench passes the band, capp − capn at lock, G and the DDA pole.

| Source | Noise | Sensitivity | Loop shaping |
|---|---|---|---|
| Line cells | One cell, inputs balanced at the crossing's common mode, vctrl and vbn at lock, referred to a current between the outputs | 21 kicks of 0.05 fC on t2 of a five-cell chain with the tap loads of core.sp, one a cycle, timed at t4 against a clean run | 15 cells, less 15/16 of the loop's correction of the 16-cell span |
| DDA | vctrl, vbn and their sum, DDA at lock, rbias and the 18 cells as load | delay slopes against vctrl and vbn, control stepped by 5 mV in the clean run | one sample a cell, aliases folded, 1 − H |
| Replica bias | vbn with vctrl from a quiet source | as the DDA | 1 − H |
| Pump and its reference | differential output current, UP and DN held on | UP and DN overlap at zero phase error over the UP current | 15/16 of H |

The white part of a noise current gives (S/2)·∫h² a cycle and the excess over its 2 to 20 GHz level (flicker) passes with (∫h)². The DDA's share is the control deck less the replica deck. The pump's reference and bias noise is common to both halves and cancels in the differential current.

Figures at G = 0.145, DDA pole 500 MHz and capp − capn of −0.9, −0.13 and −5.0 mV (from each corner's cell delay and slope), schematic noise and model shaping. The DDA and cp netlists were being reworked by other changes at the time of these runs.

| rms at tap 15 (ps) | tt | ss | ff |
|---|---|---|---|
| Line cells | 0.97 | 1.04 | 0.86 |
| DDA | 2.82 | 2.62 | 2.61 |
| Replica bias | 1.00 | 0.92 | 0.95 |
| Pump and its reference | 0.21 | 0.26 | 0.17 |
| Total (rss), limit 1.5 | 3.15 | 2.97 | 2.91 |
| Span slope against vctrl with rbias following (ps/mV) | 4.68 | 3.46 | 5.01 |
| vctrl noise, 45 to 800 MHz (mV rms) | 0.67 | 0.84 | 0.57 |
| CPU seconds, two decks at a time | 180 | 171 | 194 |

- The DDA dominates, as the design review found (2.9 ps from arithmetic). The replica bias is the second source: vbn carries about 12 nV/√Hz of its own from 10 to 300 MHz at tt, and the span's slope against vbn at fixed vctrl is −3.3 ps/mV, steeper than the 1.8 ps/mV against vctrl at fixed vbn. Line and replica alone come to 1.4 ps at tt.
- The line is mostly thermal noise, 0.24 ps a cell and edge at tt. With the pair steered by the input at the output's crossing (0.25 V) instead of balanced, the line reads 5 to 8 % lower.
- The kicks are small enough to be linear: at 0.1 fC instead of 0.05 fC, ∫h moved by 0.9 % and ∫h² by 1.8 % (tt). Kicks far from the edge read under 0.02 ps at every corner, the runs' numerical floor.
- **DDA held at the wrong common mode.** The first bias deck read A = 0.13 instead of 0.97 (tt). The decks' 1 GOhm node shunts sat across the 1 GOhm resistor that holds capn at vctrl, so capn settled at VDD − swing/2 and the input pairs left their range. The hold is now 1 Ohm into 1 kF.
- **Pump reference without a DC current.** With ck static the committed pump has no reference current at its operating point, and with ck at a DC level between the rails its one-fin switches passed at most 0.16 uA against the 1.0 uA the switched capacitor draws in lock (tt). We first widened the switches with `alter` to bias the pump (6.3 uA of UP current). The pump now has a pre-bias leg that feeds its reference while ck is static, and the deck uses the block's own operating point (7.1 to 10.4 uA of UP current over the corners); a pump that carries under 0.5 uA there fails the estimate.
- **Sensitivity cut short one cell on.** Timed at t3, one cell after the kicked tap, the sensitivity fell from −2.7 to 0 ps/fC between +32 and +40 ps after t2's crossing (tt): a kick after t3 has crossed does not move that crossing, but it still moves the rest of t3's edge and so t4. Timed at t4, the tail falls smoothly to zero by +56 ps.
- **Over the CPU share.** The first runs at 28 kicks and two cycles a control level took 188 to 195 CPU-seconds a corner (committed netlists, kick run 107 to 119 s). The slopes from the first cycle of each level lie within 2 % of those from two cycles (tt, ss), so a level now lasts one cycle, and the kicks are 21, spaced 16 ps where the sensitivity changes slowly.

### Control-path noise (design review R22)

The DDA and the replica bias carry most of the estimate. To find where the DDA's part comes from, we ran the control deck at tt with a noise summary for every device (committed netlists, by hand) and weighted each device's vctrl spectrum as the estimate weights vctrl. The first stage carries three quarters of it:

| DDA devices | Share of the DDA's part at tt (%) |
|---|---|
| Mirror (Nmirror, Nmirrorout) | 43 |
| Input pair halves (capp, capn, ref, fb) | 34 |
| Output stage (Nout1, Nout2, Nload) | 23 |

The DDA's noise above the loop bandwidth is therefore the first stage's input-referred noise, about 24 nV/√Hz, over the DDA's closed-loop bandwidth, and not kT/C at vctrl. It falls with a narrower DDA or with more current in the first stage. We changed only the output stage, its load on vctrl and rbias, in three attempts, each run through the model bench at tt (schematic). The added power comes from the block currents at tt (dda bench and the control deck's operating point), against the 1.217 mW of the committed loop run, and the loop bench was not rerun.

| Attempt | Change | rj_ps at tt | Line / DDA / replica / pump (ps) | bw_mhz | lock_cycles | Added power | Adopted |
|---|---|---|---|---|---|---|---|
| Committed | | 3.05 | 0.95 / 2.73 / 0.96 / 0.20 | 36.0 | 308 | | |
| 1 | Output stage at 4 times its current, 910 Ohm and 4 pF in series from vctrl to vdd | bench stopped | by hand: DDA 1.61, replica 0.97 | about 40 by hand | not run | 33 uW | no |
| 2 | Output stage at 4 times; rbias amplifier at 4 times with 100 fF on vbn | 2.57 | 0.95 / 2.30 / 0.62 / 0.20 | 36.7 | 308 | 84 uW | no |
| 3 | Output stage at 2 times; rbias as in attempt 2 | 2.69 | 0.93 / 2.44 / 0.61 / 0.20 | 36.3 | 308 | 62 uW | not yet |

The committed figures are those of the sign-off run in the README. "By hand" figures are the estimate's control and replica decks run alone and combined as `model/noise.py` combines them, with the line's slopes and G (0.129) of the committed run; on the committed netlists this reproduces the DDA and replica parts of the model bench to three digits.

- **A bare capacitor on vctrl peaked.** The DDA's dominant pole sits on drive (Ndrivecap), so a capacitor from vctrl to vdd made a second pole under the amplifier's crossover: 6000 and 20000 fins of PMOS capacitance (about 0.3 and 1 pF) gave 6.0 and 7.7 dB of peaking (the model's DDA deck, tt), while the DDA's part fell only to 2.5 and 2.1 ps. Attempt 1 used a lag network instead, a resistor in series with the capacitor, which cuts the loop gain by about 3 above its zero at 44 MHz. The dda bench (tt) read a 171 MHz bandwidth with 0.23 dB of peaking, 0.35 mV rms of vctrl noise from 45 to 800 MHz against 0.60 mV, and rail trips of 41 / 59 mV over 16 seeds.
- **Attempt 1 stopped in the model's span runs.** capp − capn ramps by 190 mV in five cycles, and the span table needs vctrl to reach its value at ±80 mV within 2 mV. With the DDA at 171 MHz, vctrl reached 0.240 to 0.348 V against the 0.218 to 0.373 V needed, and the bench stopped ("band 0: the ramp did not cover the table's control range", tt). By hand the estimate gave the DDA 1.61 ps and the replica 0.97 ps; with rbias's amplifier at four times its current and 500 fF on vbn as well, 1.45 and 0.45 ps.
- **A floating resistor moved the operating point search.** With 900 Ohm in the lag network the model's DDA deck found no operating point at tt, where its DC sweep steps onto the fast rail trip at +50 mV, and 910 Ohm converged at every corner. The resistor carries no DC current, so this is the solver at the comparators' steep step, and any change to the DDA can meet it.
- **Attempt 2 slowed the ramp response.** Four times the output stage puts four times Nout's gate capacitance on drive, and the DDA's pole fell from 490 to 431 MHz (tt) and from 416 to 364 MHz (ss). It met the adoption rule at tt, but the span runs at ss, run by hand with the bench's deck and its coverage check, missed the table's slow end by 0.6 to 1.3 mV beyond the 2 mV allowed (bands 0, 1, 6 and 7), so the model bench would stop at ss. The committed DDA leaves 7.0 mV there (bands 0 and 1). Attempt 3 uses twice the output stage, which leaves 1.8 mV (bands 6 and 7) and 3.1 mV (bands 0 and 1).
- **Replica amplifier.** rbias's amplifier at four times its current, at the same densities, would widen the replica loop from 1.7 to 10 GHz (vbn against vctrl, tt). 100 fF on vbn holds it at 1.7 GHz and lowers vbn's own noise from 0.31 to 0.20 mV rms (45 to 800 MHz), and the replica's part fell from 0.96 to 0.61 ps. 500 fF gave 0.45 ps with the loop at 350 MHz, but vbn then lags vctrl in the span runs, where the bias lag already sets a 45 ps scatter of the span fit, and in the loop, whose model holds only the DDA's pole. We kept the bandwidth.
- **Supply ripple and power.** With attempt 3 the dda bench (tt) reads 0.12 / 0.43 mV of swing ripple at 50 / 300 MHz against 0.12 / 0.40 mV for the committed DDA (its transfer and ripple decks by hand), 0.55 mV rms of vctrl noise (45 to 800 MHz, against 0.60) and a 456 MHz bandwidth. The DDA draws 116.6 uA against 100.8 uA, and rbias 73 uA more than before.
- **Attempt 3 at every corner.** The model bench by hand on attempt 3's netlists, with the pump reference and the model as they were before the reference that follows the loads' overdrive:

| Figure | tt | ss | ff |
|---|---|---|---|
| rj_ps, limit 1.5 (ps rms, estimate) | 2.69 | 2.49 | 2.47 |
| Line / DDA / replica / pump (ps) | 0.93 / 2.44 / 0.61 / 0.20 | 0.99 / 2.22 / 0.52 / 0.21 | 0.82 / 2.25 / 0.59 / 0.17 |
| DDA pole (MHz) | 457 | 387 | 555 |
| bw_mhz | 36.3 | 26.1 | 40.7 |
| lock_cycles | 308 | 288 | 292 |
| Peak span error after a 30 ps step (ps) | 3.17 | 1.63 | 3.82 |
| CPU seconds | 483 | 359 | 503 |

- **Attempt 3 is not in the netlists yet.** It was made on a tree without the new pump reference and the model's second-order DDA, it leaves only 1.8 mV of the span runs' slack at ss, and the line and loop benches have not been run with it. It goes in with a run of the line, loop and model benches at every corner.
- **What the row still needs (open).** By hand, the DDA's first stage at four times its current with its output stage at sixteen times, Ndrivecap sixteen times and 32000 fins of PMOS capacitance from vctrl to vdd (pole 149 MHz), with the committed rbias and 3000 fins of NMOS capacitance on vbn (replica loop at 230 MHz), give the DDA 0.64 ps and the replica 0.60 ps, about 1.3 ps in all with the line and pump at tt, for about 0.2 mW more. That needs the model's span runs to ramp several times slower, and a first stage that this change does not touch. The shallower line gain of the design review is not built.

## Supply ripple bench

Figures come from the ripple bench (`benches/ripple.py`, schematic) by hand on commit 08b777a unless a note names another run.

- **Time step collapsed with the logic bits in series from vdd.** The first search run drove the high band and select bits through 0 V sources from the vdd node, so that they would follow the ripple. At every node shunt the run stopped with the time step too small, at xline.xcell3.tail 325 ps in under the loose tolerances and at bcapp's branch at the first time point under ngspice's own, and at 1 GOhm no operating point was found (tt). We did not find the cause. In 1.5 ns runs of that deck by hand the bits on fixed sources ran, and so did each bit on its own source carrying the supply's waveform, which the bench now uses.
- **The ripple moves V0 slowly.** In a run of the dda and rbias alone with 18 static cells (tt, by hand), 20 mV of ripple raised the mean swing by 0.53 mV over 260 ns at 50 MHz and by 0.2 mV over 60 ns at 300 MHz, settling with a time constant near 275 ns, and V0 moved with it. With a quiet supply the swing held within 1 uV. The reference divider's diodes rectify the ripple that the 1.5 pF capacitor puts across them. A run cannot wait a microsecond for this, so the drift stays in dj and is printed beside it (−0.35 to −0.16 ps between the two repeats at every corner). The start-up check compares each repeat's pattern less its own mean, and the repeats differ by 0.035 ps at most.
- **Tolerances and time step.** The 300 MHz run at tt gave dj300 8.322 ps under ngspice's own tolerances, the same as under reltol 5e-3, abstol 1e-9 and vntol 1e-4, and 8.329 ps at T/400 (319 against 193 CPU-s). The bench keeps the loose tolerances and T/200.
- **The band capacitors set the 50 MHz figure (open, stretch).** At ff dj50 read 9.27 ps against 4.67 at tt, with the swing and vbn ripple as small as at tt (0.13 and 0.17 mV). Diagnostic 50 MHz runs by hand over 32 edges gave these span ripples:

| Run | Span (ps) | Span ripple (ps) | Share of the span (%) |
|---|---|---|---|
| tt, band 1, lock point (bench) | 623 | 3.58 | 0.57 |
| ff, band 1, the ff lock control | 500.1 | 3.23 | 0.65 |
| tt, band 4, the tt lock control | 749.7 | 8.46 | 1.13 |
| ff, band 4, lock point (bench) | 623 | 8.26 | 1.33 |
| tt, band 4, low band bits carry the ripple | 749.8 | 0.56 | 0.07 |
| tt, band 1, low band bits carry the ripple | 623.5 | 1.30 | 0.21 |

  The band, not the corner, sets the share. A varactor that is on has its source and drain on a grounded bit and its gate on the output, which follows the supply, so its capacitance follows the supply. With the low bits made to follow the ripple, which is not the design, the span ripple fell by 15 times in band 4 and 2.7 times in band 1. The rows hold at every corner (dj50 9.27 ps and dj300 9.80 ps at worst, against 12), and we made no circuit change. The diagnostic runs suggest that a band capacitor whose off and on levels both follow the supply would remove most of the 50 MHz figure. The 300 MHz figure also carries 0.6 to 1.3 mV of swing ripple and 1.2 to 2.7 mV of vbn ripple from the DDA's pole and the replica amplifier, and misses the 6 ps stretch at every corner.

## Logic in the transistor decks

The logic runs in Icarus inside ngspice through the d_cosim code model. `areastrobe/cosim.py` compiles `benches/cosim/logic_cosim.sv`, a wrapper that flattens `areastrobe_logic` to one input and one output vector, into the run folder and writes the bridges and the d_cosim instance. The cosim bench checks every pin through the bridges (`benches/cosim/check.py`).

- **d_cosim hung on a 35-bit output vector.** With the whole 16-bit read port in the wrapper's output vector, ngspice spun at full CPU without end at the first output change after reset (8.5 ns into the check deck), while the same wrapper in a plain Icarus testbench ran. The Icarus shim keeps each port in one 32-bit word and walks the changed bits with a mask of 1 << (width − 1), which is out of range above 32 bits, so its loop never clears the high bits. The wrapper now brings out only the low byte of the read port (locked, harmonic, lost, cal_fail, dcc_fail and the band), 27 bits in all, and `cosim.port_map` refuses a vector wider than 32 bits.
- **Pins low at the operating point.** d_cosim gives no output until the first time step, so every pin starts at 0 V at the operating point. That is band 7 with the preset released, where the logic's reset asks for band 0 at the fast end and trim code 16. The wrapper sends the bits that are high in reset (ps0, b0 to b2, c4) inverted and the deck inverts them back at the d_cosim instance, so the operating point sees every pin at its reset level (check deck log, tt).
- **PWL times out of order.** Back-to-back register writes computed the end of one slot and the start of the next as different sums, which did not compare equal, so the address returned to its rest value and left it again at the same instant and the source's PWL went back in time (ngspice warning on reg_addr2, check deck). Slots that meet within 1 fs are now joined.
- **Whole core with the logic.** The core deck (`benches/cosim/core.py`, every control pin from the logic, reset released at 0.2 ns, no register write) found its operating point with the 1 GOhm shunt after gmin stepping failed and source stepping converged, as the loop decks do. It ran 18 reference cycles, and the sequencer raised pfd_en on the fourth clk_div4 rise after the release, 42 ps after that edge at 8.997 ns, with every other pin at its reset level (tt, hand run, 320 CPU-seconds with the operating point on a loaded machine). The samplers' outputs sit near vdd/2 at the operating point, which the bridges pass as either level; the logic is in reset there and synchronises them, so no pin moves.
- **Cost of the logic.** The check deck (logic, bridges and sources, 805 ns at a 50 ps step, 21,737 time points, before the harmonic phase was added) took 1.49 s of analysis against 0.29 s for the same deck without d_cosim and the output bridges, so the logic adds about 55 us a time point (tt, hand run). At the loop's step of T/200 that is about 0.01 CPU-seconds a reference cycle, against 12.3 for the transistors.

- **Loop run started by the logic.** The loop bench's main run now takes every control pin from the RTL through d_cosim. The logic leaves reset 0.2 ns into the run, the bench writes CTRL with `en` clear, BAND_SET, CTRL with `en` and `band_force`, and SEL, and the sequencer enables the PFD at band 0's fast end, presets the forced band's fast end and releases the pump. Cf starts from the pump's preset at the operating point, so the loop decks carry no initial condition inside the core any more. The first runs (main run only, by hand, with the step 68 cycles after the latest planned release) locked at every corner: the pump was released at 36.50, 37.78 and 36.49 ns, the loop climbed from −156 to −234 ps, and `locked` was 1 at the end at tt and ff with harmonic, lost and cal_fail low. lock_err_ps was 0.583 and 0.535 ps and the held mean 0.436 and −0.464 ps at tt and ff, against 0.603 / 0.436 and 0.460 / −0.394 ps in the sign-off run of commit 7989109, which started 62 ps short from an initial condition on Cf.
- **oe late at ss.** At ss the lock pattern comes last, because the sampling instant lies at 18 % of T and the pattern needs a span above 0.91T, and oe rose at 92.81 ns, 1.1 ns before the held cycles began, so the strobe did not run through them (the bench stopped with its oe check). The step now comes 76 cycles after the latest planned release, which leaves about 8 cycles.
- **Register writes shortened.** A write held its slot for two clk_div4 periods with reg_we high from a quarter to one and a half. Since reg_we over any 1.1 periods holds one or two rises, the slot is now 1.5 periods with reg_we from 0.2 to 1.3, and the first write comes two periods after the reset release, after the register block's synchroniser has let go in every clock phase. The pump release moves about 8 cycles earlier, about 100 CPU-s a corner. The cosim check passed unchanged (165 checks).
- **Schedule cut to the lock count.** The run is as long as the pump release plus the lock count and oe, about 88 cycles after the release at tt and ss, and with the step 76 cycles after the release and 32 held cycles after oe it came to 181 cycles, the longest single run of the sign-off (2503 CPU-s at tt on a loaded machine). The step now comes 50 cycles after the latest planned release, when the climb has settled to about 0.1 ps (ss, where G is least), the 32 held cycles still start 20 cycles after it, and the supply power is taken over the last 8 cycles, two clk_div4 periods with the strobe running. The run is 155 cycles. Main runs by hand on commit aec5997 (loaded machine): at tt the held mean was 0.437 ps (0.436 with the longer schedule), the worst 0.591 ps, the power 1.2238 mW and `locked` 1, 2600 CPU-s; at ss 0.470 ps, 0.665 ps, 1.0236 mW and `locked` 1, 2380 CPU-s, with oe 7 cycles before the power window.
- **A coarser time step moved the static error.** The same tt main run with a largest step of T/150 instead of T/200 took 2362 against 2873 CPU-s on a loaded machine, but its held mean came out 0.299 against 0.436 ps and its step response about 0.13 ps lower throughout. We kept T/200.
- **Cost of the logic in the loop run.** The forced start costs about 60 cycles before the pump release (reset synchroniser, four writes, the sequencer's seven clk_div4 cycles) and the lock count 64 more before oe, so the main run is 181 cycles against 92. The pump preset runs that found a 62 ps start are gone (about 420 CPU-s a corner), and the detector path now runs at the lock point of the model's span table from the loop bench's own block runs, which it waits for.

## Sign-off runs

- **Half-written start-up file.** Under load a model block run stopped with the kit's models unknown (chain deck, ss, hand run). Several decks of one bench start at once in one folder, and each run rewrote `.spiceinit` while another ngspice was reading it. The file is now written under a private name and renamed into place.
- **Seeded sampler sweep too narrow at ss.** The timing bench stopped at ss with no decision flip for one seed, because the sweep walked only ±4.8 ps about the nominal aperture. It now walks ±9.6 ps in 0.8 ps steps (latest sampling instant 18.7 % of T at ss with the worst shift, timing bench by hand).
- **Operating point of the ff check deck.** With the new rail detector in the dda, the loop bench's check run at ff found no operating point with 1, 0.5 or 2 GOhm of node shunt (loop bench by hand, ff). 0.3 GOhm converged by source stepping, and raising the iteration or source-step limits did not help. In the sign-off run that followed, the line bench at tt and ff and the loop's main deck at ff failed in the same way, while 0.4 GOhm converged in op-only runs of those decks. Both benches now try 0.4, 0.3, 0.5, 1 and 2 GOhm in turn, and the hand runs of line and loop at every corner converged at 0.4 GOhm.
- **Loop runs starved in the sign-off run.** In the sign-off run on a clean clone of commit aec5997 every bench and corner ran at once with a load of 15 to 19 on 8 cores, and the loop bench's main runs, which need about 2600 CPU-s, had taken 23 CPU-minutes after 52 minutes on the clock, so they would reach the bench's 70-minute time-out. Every ngspice run now starts at niceness 5 except the loop bench's main and seeded runs, the longest decks, and the bench time-outs allow 75 to 100 minutes. That run took 89 minutes and 489 CPU-minutes and ended SIGNOFF FAIL on the tt loop time-out; the sum of the benches still needs more than 60 minutes on 8 cores.
- **Bench cost over the plan.** The benches added up to about 490 CPU-minutes in the sign-off run of commit aec5997. We cut the line, timing, pfd, output and cp benches by 33 to 65 % each, keeping every row figure within a set tolerance of the unchanged bench at tt and ff (runs by hand, old and new bench at the same corner under similar load):
  - Line: band runs at T/180 with reltol 5e-3, abstol 1e-9 and vntol 1e-4 (20 % fewer Newton iterations, spans within 0.001 ps over three cycles at ff), a five-cycle slow level for bands 0 to 3, and the code run at T/75 with one settle cycle. 1958 to 1263 CPU-s at tt and 2019 to 1346 at ff. Band spans moved 0.15 ps at most and span_code_move 0.053 to 0.044 ps (tt) and 0.398 to 0.427 ps (ff). At ff the tie between bands 4 and 5 at vd = 0 is now 0.12 ps against 0.23, so lock_band stays 5 with half its margin. T/175 and T/150 band steps moved spans by 0.09 and 0.22 ps and were dropped, and reltol 5e-3 stopped the code run at ff with too small a time step, so the code run keeps the default.
  - Timing: KLU in every transient, the chains at 1.2 and 2.0 GHz stopped after one settled clk_div4 edge, shorter kick and aperture walks, and a seeded sampler walk of 9.6 ps to the late side and 6.4 ps to the early side. 607 to 313 CPU-s at tt and 705 to 319 at ff; the sampling instants are unchanged to 0.01 % of T at tt, ss and ff. A walk of 6.4 ps on both sides failed at ss, where two seeds decided 1 at the first point.
  - PFD: KLU, pulse widths averaged over pulses three to five, and the enable run stopped half a cycle after its fourth ref edge at a 4 ps step. 362 to 125 CPU-s at tt and 290 to 119 at ff, with every case still run and no order or early error. A 4 ps step in the sweep moved pfd_offset_ps by 7 % and was dropped.
  - Output: the path deck at a 4 ps step and the comparator ramps halved with half the decisions at the same slope. 437 to 266 CPU-s at tt and 512 to 277 at ff, with the shortest pulses within 0.8 ps.
  - Pump: shorter settles in the static, ramp, op and pulse decks, 20 ps steps in the ramp and op decks, 12 ps in the preset deck, and the seeded decks' windows from 6 ns with source stepping first. 1365 to 740 CPU-s at tt (the 16 seeded decks 1034 to 538) and 297 to 185 at ff; the seeded gain sigma moved from 4.64 to 4.62 %. One cycle a seeded window raised the gain sigma by 16 %, and 5 ns presets took preset_error_pct at ss past 5 %, so neither was kept.
- **Solver tolerances of the loop and detector decks.** With reltol 5e-3, abstol 1e-9 and vntol 1e-4, as in the line's band runs, the loop bench's main run at tt took 1596 CPU-s against 2141 (runs by hand under different loads), with locked, the power and the held spans unchanged to 0.001 ps and every span error after the step within 0.003 ps. A detector path run took about half its CPU time, and seeds 6 and 4 moved by 0.000 and 0.009 ps. Both benches run a deck again with ngspice's own tolerances if its time step collapses, as the line's code run did at ff under reltol 5e-3.
- **Sign-off run inside the hour.** `.ci/run` on a clean clone of commit 2fe8f50 with an empty HOME took 52 minutes on the clock and 368 CPU-minutes, and ended SIGNOFF OPEN (27 of 39 spec items, every failure on `signoff/pending`; faults 2 of 2 caught in 362 s). The benches add up to 333 CPU-minutes. signoff started line, model, and the loop at tt and ss first; the loop at ff waited 11 minutes for one of the eight places, and its main run (1939 CPU-s) ended the spec check at 45 minutes, when every other bench had been done for about 5 minutes.
- **Loose tolerances at ss and ff (design review R29).** `make loop-tolerances` ran the loop's main run and detector seed 14 under the loose tolerances and under ngspice's own, each in the band that the search chose (by hand, ss on commit 451804e and ff on commit cb0480f). At ss (band 1) the held mean moved by 0.003 ps, the worst held error by 0.004 ps, the step response by 0.005 ps at most and the power by under 0.1 uW; the seed's offset moved by 0.0004 ps and the nominal path's by 0.006 ps. At ff (band 4) no node shunt let the main deck find its operating point under ngspice's own abstol and vntol, so its second run kept ngspice's own reltol, which sets the time step, with the loose abstol and vntol. The held mean then moved by 0.043 ps, the worst held error by 0.044 ps, the step response by 0.063 ps at most and the power by 0.1 uW, and the detector seed (under ngspice's own tolerances) by 0.0014 ps. The loose main runs cost 1249 and 1306 CPU-s with their detector seeds, the others 1411 and 1462.
- **The same work an hour apart.** A second `.ci/run` on a clean clone of commit 7c45a29 (the loose-tolerance runner shared by the loop and detector benches, and documents) gave the same figures and SIGNOFF OPEN, with lock 2 of 2 passed, but took 64 minutes on the clock and 449 CPU-minutes, the spec check 56 minutes. Every deck ran 20 to 30 % slower than in the run of commit 2fe8f50 (the loop's main run at ff 13.9 against 11.2 CPU-s a cycle, the line's band runs alike), and the benches added up to 410 CPU-minutes against 333. The sign-off run is therefore not yet inside the hour with margin on this machine; the loop at ff starting 11 minutes late is the largest single cost on the clock.
- **Pump fault gave no value.** A sign-off run on the commits with the pump's common mode in the model ended SIGNOFF FAIL after 39 minutes: under the planted pump fault the model bench stopped at tt on the DDA's curve (Model, DDA curve stood still under the pump fault), so loop_bandwidth had no value there and the fault counted as not caught. With the sweep's tolerances tightened the fault gives 119.1 MHz at tt.
- **Loop bench first.** `.ci/run` on a clean clone of commit 751c195 with an empty HOME took 36 minutes 52 seconds on the clock and 236 CPU-minutes, and ended SIGNOFF OPEN (32 of 39 spec items, every failure on `signoff/pending`; faults 3 of 3 caught in 428 s). The benches printed 12516 CPU-seconds in all, against 410 CPU-minutes of the run of commit 7c45a29, and the decks ran at well under half their CPU time there (the loop's main run at ff 5.7 against 13.9 CPU-s a cycle). No other work ran on the machine this time. The loop bench is now listed first, so its three corners start together and its main runs no longer wait for a place.
- **The mismatch bench at the end of the hour.** `.ci/run` on a clean clone of commit 0bc78ec with an empty HOME took 60 minutes 17 seconds on the clock (spec 3097 s, faults 3 of 3 caught in 504 s) and ended SIGNOFF OPEN with 32 of 39 spec items, every failure on `signoff/pending`. The benches printed 19357 CPU-seconds, the new mismatch bench 4578 of them, and every deck ran about a fifth slower than in the run of commit 751c195 (the line 4.1 to 4.5 against 3.3 to 3.6 CPU-s a cycle). One ngspice run of the doubled-wire work ran beside it for part of the time. The mismatch bench finished last: after its model block runs and the detector path, its 17 code runs of about 140 CPU-s go three at a time. Listing it first beside the loop, or letting its code runs take more processes once the other benches are done, are the next steps to bring the run back inside the hour.
- **Receiver and doubled wire, inside the hour.** `.ci/run` on a clean clone of commit 8699860 with an empty HOME took 47 minutes 55 seconds on the clock (spec 2495 s, faults 3 of 3 caught in 363 s), and ended SIGNOFF OPEN: 33 of 39 spec items passed, and random_jitter and the five flow rows failed, all on `signoff/pending`. tap_spacing read 7.706 ps, the same as the mismatch bench by hand. The benches printed 17772 CPU-seconds. Nothing else simulated on the machine during the run; the doubled-wire runs had ended before it started. After the run only documents, the pending list, and the report's wording in `areastrobe/wires.py` (its intro and the Exit column's meaning) changed; the report's unit tests passed on that change, but it was not part of a sign-off run.
- **Flow in the sign-off run.** `.ci/run` on a clean clone of commit 51fe64f (the flow branch) with an empty HOME ended SIGNOFF OPEN with exit 0 in 66 minutes 41 seconds: spec 38 of 39 items in 3452 s (random_jitter open), faults 4 of 4 caught in 526 s, flow_period_in_ns among them. The flow bench gave the same figures as by hand (430.5 CPU-s). The run is over the hour that we aim for: the spec phase took 16 minutes longer than on commit 8699860, with the flow's multi-threaded router among the benches and the mismatch bench again the last to end.
- **Bandwidth over the window on the mended PFD.** `.ci/run` on a clean clone of commit 19f31e9 (the slow end test of design review R38 and the PFD's early flop) ended SIGNOFF FAIL with exit 2 after 6200 s (spec 5190 s, faults 984 s): the model bench's bw_mhz read 60.28 MHz at ff, and the planted fault cp_sink_count could catch nothing on loop_bandwidth, which failed without it. The sign-off run of commit 8699860 had read 58.0 MHz there; which of the changes between the two commits moved it was not isolated. The stacked reset of design review R39 brought the loop back inside the window.
- **Mismatch bench past its time-out under load.** `.ci/run` on a clean clone of commit 5e9590d, with the search bench by hand running beside it for its first hour (two threads), had a load of about 16 on 8 cores; the mismatch bench's 16 line runs of the codes stage took 12 to 14 minutes each, three at a time, and the bench had not finished when its 90 minutes ran out (seed 16 left), so tap_spacing gave no value. The other rows read as in the runs by hand (loop bandwidth 52.66 / 33.61 / 54.72 MHz, model bw_mhz 41.30 / 32.10 / 51.43 MHz, startup 1161 / 751 / 1020 ns, the search's rows met). The bench's time-out is now 110 minutes, and the run was repeated with nothing beside it.
- **Planted pump fault at ss.** `.ci/run` on a clean clone of commit 9cd99be with an empty HOME, nothing else on the machine, took 6589 s (spec 5827 s, 43 of 47 items, every failure on `signoff/pending`; faults 724 s) and ended SIGNOFF FAIL on the faults check alone: under cp_sink_count the model bench read bw_mhz 127.0 MHz at tt and 169.9 MHz at ff, but at ss the pump run stopped on its check that the reference has settled (the charge a pulse moved −6.1 % over a window), so loop_bandwidth gave an error, which the faults check does not count as a catch. With the stacked reset the faulted reference, at four times its current, has not settled within the pump run's window at ss. The fault is on `signoff/pending` until the pump run gives it a value. The mismatch bench finished within its time-out with nothing beside it.
- **Over two hours on the CI machine.** The sign-off run of commit 372f4b3 did not end within CI's 7200 s; the same tree (commit 9cd99be) took 6589 s here. The benches' CPU seconds have grown: in the first run below the line bench printed 1335 CPU-s at ss on the decks that printed 619 there in the sign-off run of commit 8699860, and one line band deck cut to 2 ns took 18.85 CPU-s alone, 20.4 to 26.3 with eight copies at once and 25.1 on average with twenty-four (hand runs on an idle machine), so the machine gives about six quiet cores' worth of work at most and the whole run is near 40,000 CPU-s. The search bench's search run, a single deck of 2111 to 2282 CPU-s whose rows come last but one in the configuration, started 39 minutes in and shared its core with 25 other processes.
- **Attempt 1: the search at full priority, one and a half runs a core (commit c7a5a46, stopped at 43 minutes).** signoff counts a bench command as one core while most run two to five ngspice processes. With `-j 12` the first twelve runs (the line at five points, the mismatch bench, ripple and duty trim at three corners) held their slots for 36 to 39 minutes, so the loop and search benches started 37 to 39 minutes in, and the run was on course for about as long as before.
- **Attempt 2: shared decks, every run at once (commit dae9c88, stopped at 52 minutes).** Benches of one sign-off run now share identical decks (`areastrobe/spice.py`, Shared runs): the model's block runs of the model, loop and mismatch benches, and a planted fault's decks that leave its cell out. With `-j 24` every bench started at once and the other benches' runs at niceness 12; the search ended 36 minutes in, but the block runs, still at background priority, held the loop's main runs back for 23 to 30 minutes, and the mismatch bench, which waited for them, had used 313 CPU-s of ngspice at 50 minutes against 2776 at 43 minutes in attempt 1 (ngspice processes sampled every 30 s).
- **Attempt 3: block runs at full priority and the mismatch seeds between (commit 87ba693, stopped at 68 minutes).** The block runs took the main runs' priority and the mismatch bench's seed runs niceness 5, and a shared deck that ngspice ended with an error is kept, since the same deck fails alike. The loop's main runs started 8 to 9 minutes in and the search ended 44 minutes in, but the other benches shared what was left of the cores until then, and at 68 minutes the duty trim bench had finished 9 or 10 of its 18 trims a corner, on course to reach its 90-minute time-out.
- **Attempt 4: every simulating bench may take 115 minutes (commit 51124dd, still running when this was written).** With every run started at once most benches end together late in the run, so no bench's time-out is shorter than the loop bench's. At 74 minutes the line bench's ngspice runs had used about two thirds of the CPU time that the bench printed in attempt 1 at each corner, the duty trim bench had finished 6 of its 18 trims a corner and the mismatch bench none of its 16 seeds' code runs, so the run was on course for about as long as before. Its decks took more CPU time than in attempt 3 on the same configuration: the search bench's two decks 1211 + 3186 against 813 + 2282 CPU-s, ending 62 against 44 minutes in, the flow 1057 against 700, and the pfd bench 210 against 136 CPU-s at tt (attempt 2). With some fifty processes on eight cores the decks slow each other down beyond what the idle machine's test showed.
- **Adopted: one and a half runs a core again (commit after 51124dd, not yet through a whole sign-off run).** `make test` starts `signoff run -j 12` on eight cores, as in attempt 1, where the line, ripple and duty trim runs among its first twelve ended within 40 minutes and the mismatch bench ran on past 43, and keeps the shared decks, the priorities of attempt 3 and the 115-minute time-outs. The search then starts about 39 minutes in, at full priority. The whole run's length on this configuration is not measured; the sign-off run still holds about 36,000 CPU-s of ngspice after the shared decks, near the machine's limit for two hours once the planted faults are added, so the benches' own cost has to come down (open).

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

### Sampler

- **Tap load changed with the clock phase.** The input devices carry a channel during evaluation and hardly any during precharge, so a tap crossed 0.2 ps later while clk_div4 was high. With the line, that is a pattern on the span with a period of 4 T. A one-fin gate capacitor on each input, with its channel on ck, is on while the sense stage is off. The shift is now 0.002 ps at tt.
- **Over the device budget.** With the compensation, a NAND SR latch made 19 devices. Two set PMOS and a weak cross-coupled keeper hold q with 6 devices, 17 in all.

### Divider and sampling instant

- **Sampling instant late with the divider on t1.** The d2s (32 ps), the divider (19 ps into 4 samplers) and the sampler aperture (10 ps) add 61 ps at tt, against the T/16 (39 ps at 1.6 GHz) that t1 leaves. The instant falls at 18.4 % of T at 2.0 GHz tt and at 19.5 % (1.6 GHz) and 22.7 % (2.0 GHz) at ss, against the 20 % edge of the lock window. The d2s delay follows from the 35 ps tap edges and its 11 uA tail, so 39 ps is out of reach. With the divider on t0 and all 17 samplers on clk_div4 the instant falls at 8.3 to 13.5 % of T at tt and 6.6 to 18.3 % over tt, ss and ff, inside the 5 to 20 % window at 1.2, 1.6 and 2.0 GHz (timing bench, signoff run).
- **Divider slowed by 17 samplers.** The core hangs all 17 samplers on clk_div4, not 4, and clock-to-q grew from 24 to 35 ps with a 6-fin driver. A 10/8-fin driver with a 3-fin output stage in flop B gives 19 ps with 4 samplers and 26 ps with 17 at tt (35 ps at ss).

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

### obuf

- **Strobe pulse cut short by oe.** With the latch and the gate both on the obuf input, dropping oe while the strobe was high cut that pulse to 287 ps at ss (output bench, sel 3 to 4). The corrector's last falling edge is starved and slow, so the latch's PMOS clock opened before the NAND saw the input low, and the new oe reached the gate inside the pulse. Both now take a squared-up copy of the input (two inverters), and the latch clock is one further inverter late.

### cmp

- **Latch state set the decision.** The comparator first held its decision with NAND gates whose upper NMOS took the sense-amplifier outputs. The load on each output then depended on the held state, and a ±0.5 mV input stayed on its old decision (cmp trial, tt). Moving the outputs to the grounded NMOS of each NAND removed the memory, and the threshold now lies within 0.08 mV of zero on both ramps.
- **Offset used up the trim range.** With 8-fin input devices (m=4) and single latch devices the offset was 11 mV sigma over four seeds (output bench, tt), close to 0.8 % of duty. The swap cancels it in the mean, but each of the two searches must still land inside the code range. Input devices of m=16 and latch devices of m=4 bring it to 2.2 mV sigma (output bench, tt).

### dcsense

- **Averager just short at ff.** 117 kOhm and 800 fF give 93.6 ns, which is 59.9 ns at ff (0.8 × 0.8). We use 118 kOhm, 94.4 ns nominal, 60.4 ns at ff and 135.9 ns at ss.

### Output bench

- **Pulse-source taps doubled the run time.** Thirty-two pulse sources put a time-step breakpoint at both ends of every tap edge, and a 6-period multiplexer run took 30 s against 13.5 s with smooth sources (mux trial, tt). The bench drives each tap with a tanh of a sine (35 ps from 20 to 80 %) through 6 kOhm. One corner still takes about 9 CPU-minutes over two processes, most of it the 31-period path run.

## Control path

Figures come from the dda and cp benches (schematic) unless a note names another run.

- **A of 0.26 does not fit 0.7 V.** With a +-0.25 V input range the DDA input pair would need inputs up to 0.48 V under a PMOS source, and the pump's output-resistance mismatch grows with the range (about 12 % at the ends). We use two matched PMOS pairs, so A is set by matching at about 0.97, and the range is +-67 mV.
- **The pairs saw different tail voltages.** With capp and capn at a fixed common mode, pair A's tail sat 40 mV away from pair B's and A ran from 0.73 to 1.1 over the range. The pump's common-mode loop now holds capn at vctrl, so both pairs share one common mode and A stays within 0.95 to 0.97.
- **A single-stage DDA passed supply ripple.** A five-transistor OTA with vctrl on the mirror output moved vctrl by 1.2 mV for 20 mV of ripple, because the NMOS mirror is referred to vss while the output follows vdd. The DDA is now two stages: a symmetric first stage and an NMOS driver into a diode-connected PMOS load from vdd, which refers vctrl to the supply as the cell loads are.
- **An off PMOS is no resistor.** Filtering vref through an off PMOS (about 250 MOhm) let the gate tunnelling of the devices on vref shift V0 by 7 to 13 mV. vref now comes straight from a 0.17 uA divider of two diode pairs, and a 1.5 pF gate capacitor to vdd makes it follow vdd above about 2 MHz.
- **A stacked output driver unbalanced the first stage.** With the driver at a higher current density than the mirror, the first-stage output sat above the mirror node and A fell to 0.84 at ss. The driver now runs at the mirror's density (20 fins, stacked).
- **The first rail comparator never tripped.** Its loads sank less than half the tail current, so the tail starved and both outputs sat high until the extreme. rail now compares two vctrl-gated sensors against copies of the tail current (both PMOS near vsg = V0).
- **The reference loop had two integrators.** The amplifier output (refgate) and the sense node both integrate, and with 0.3 pF on refgate the loop rang with a period of 80 ns at ff. refgate now carries 1.2 pF and sense 36 fF (six times Cref); the loop settles in about 150 ns from a seeded start.
- **Switch charge against a small Cref.** With Cref at 3 fF the reference current came out 16 % high from switch injection. Cref is 6.2 fF with single-fin switches.
- **Pseudo-NMOS idle sat at mid-rail.** With 1-fin inputs against the 1-fin load, idle stayed near 0.3 V and the divider tops were half on. The inputs are now four times the load (16 fins against 4).
- **Divider taps are not linear in resistance.** A tap moves as 1/R, so equal segments cannot give steps of 33.5 mV around 0.3 V. Each tap has bit-controlled segments at the vdd end whose sizes were fitted over the three corners; capp - capn is the difference of two taps, so the irregular code map needs no decoder.
- **The static Icp is not the loop's Icp.** With capp and capn held by sources, the NMOS sinks run 15 to 25 % below the PMOS sources; in the loop the common-mode amplifier raises them to match, so a pulse carries the PMOS current. The gain is therefore taken from the change of capp - capn per ps of pulse width, and Cref is set on that figure.
- **A capacitor across the bias lines made disabling fail.** It cancelled the drain kicks of the switching sources and sinks, but pulling pbias to vdd then kicked nbias up and left the sinks on; with en low and UP still pulsing, capn ran down by 1 mV a cycle. We removed it: nbias now drains through its own diode when pbias goes high, and the pulse gain spread over the corners came out smaller without it once the common-mode capacitors were in.
- **A preset release pulled the common mode to vss.** The divider bottoms switch off one inverter delay after the tops, and in that time they pulled capp and capn from 0.29 V to 0 V; nothing restores the common mode until the pump pulses again. A faster decode (4-fin load, 16-fin inputs, 8-fin inverter) and 20 fF from each node to vdd leave a drop to about 0.14 V, which the common-mode loop removes within a few reference cycles once the pump runs.
- **The reference has a zero-current state.** With ck static there is no charge packet, so the DC operating point has no reference current. Every testbench seeds refgate with `.ic` (0.25 V is close at every corner); a deck that starts from its own operating point must do the same.

### Open points of the control path

- DDA output noise from 40 MHz to 2 GHz is 0.7 to 1.1 mV rms (schematic, .noise, dda testbench at tt, ss, ff). At 4.8 ps/mV this is several ps of span jitter, far beyond the 0.5 ps allotted to the control path in the areastrobe architecture, Loop budget. The closed-loop bandwidth must stay above 300 MHz, so only more DDA current lowers it.
- The pump's change of capp - capn per ps of pulse, at a fixed swing of 0.405 V, is 0.0322 mV/ps at tt, 4 % lower at ss and 20 % higher at ff. Cref/Cf removes the capacitor spread, but the PMOS mirror ratio and the reference's sense ripple do not track; with the line's Kdl still to come, G may leave the +-15 % window at ff.
- Icp/f_ck drops by 4 to 8 % from 300 to 500 MHz (largest at ff), because the sense node's ripple and the DIBL of the mirror change with the packet rate.
- en low with the PFD still pulsing moves capp - capn by up to about 0.16 mV a cycle at ss while nbias drains (0.07 mV at tt); with UP and DN low nothing moves. A preset holds against the pump in every case.
- cp has 51 devices against the budget of 50; the two common-mode capacitors are the additions.
- While a preset is active the dividers and the decode draw about 1 mA at tt (0.76 mA at ss, 1.5 mA at ff), the price of 5 ns settling onto 300 fF with steps fitted to 3 % (cp testbench, schematic). The settling has 40 % margin at tt and 13 % at ss, so the dividers could be made somewhat weaker.
- At a preset release the common mode drops to about 0.14 V until the pump pulses again; capp - capn moves by less than 0.4 mV.
- V0 is 404 mV at tt and ss but 418 mV at ff; the reference divider follows half of the supply step.
- The rail high trip sits 5 mV inside the fast end at ss (35 mV at tt).

# areastrobe design

areastrobe delays the forwarded clock through sixteen differential cells that together span one reference period, so tap k lags tap 0 by k·T/16. A 16:1 multiplexer picks the strobe phase. The loop has no divider and no oscillator, so it is first order: the floating capacitor Cf is its only integrator.

## Delay cell and bias

The cell is an NMOS source-coupled pair on one NMOS tail with symmetric PMOS loads, a diode-connected PMOS in parallel with a triode PMOS whose gate is vctrl. The swing runs from VDD down to vctrl, so it is referred to the supply. The DDA makes vctrl from the capacitor voltage as an offset below VDD, and rbias sets the tail current so that a half-cell replica's low level equals vctrl. When VDD moves, vctrl, the swing and the current move with it and the delay stays put.

We run the cell at about 400 mV of swing and 67.5 uA (linecore bench, tt, schematic). At the 300 mV of the first plan the loads sit only 40 mV above the PMOS threshold and the delay falls 4:1 over 100 mV of swing, which makes the loop gain and the corners hard to hold. The tail is a stack of two devices, since a lone 20 nm tail has gds/ID near 0.45 per volt and would pass supply ripple into the current. Each output carries binary NMOS varactors (gate on the output, source and drain on the band bit), which are on while their bit is low. Band k drives the bits with not k, so band 0 is the fastest.

## Control path

The pump moves charge onto the floating capacitor Cf (300 fF, scaled with the corner), and the DDA turns capp − capn into the swing. Two matched PMOS pairs set A by matching at about 0.97, so the input range of ±67 mV (Vdmax) maps to a swing of 0.34 to 0.47 V. The pump's common-mode loop holds capn near vctrl, which keeps both pairs near one common mode. Under the PFD's drive it settles 24 mV below vctrl (tt), where A is 1.03 rather than the 0.97 it has with capn at vctrl, and the rail trips lie at −44 / +46 mV of capp − capn rather than −48 / +50 mV (model bench). Icp comes from a switched-capacitor reference. Once a clk_div4 cycle Cref (25 fF) is reset to vdd and then shares its charge with sense, which the reference amplifier holds a load threshold and 60 mV above vctrl, and the sink that carries that charge is mirrored 1:7 into the pump. Icp is therefore Cref·(Vsw − Vsg − 60 mV)·f_ck, where Vsg is the source-gate voltage of a stacked PMOS like the cell's loads, biased at about 75 nA a fin. The line's gain at lock goes as one over the loads' overdrive, which rises at the hot corner, so a pump current that goes with the overdrive keeps G within its window over the corners (see Loop). Two matched NMOS followers bring sense and the shifted vctrl down to the amplifier's input range, and the reset and transfer switches are PMOS with non-overlapping phases, because sense sits only about 0.15 V below vdd. The reference amplifier has its own bias, so the reference cannot rest at zero current, and a pre-bias leg supplies about the running current while ck is static, so a deck that starts from its operating point settles within the 20 ns that the loop bench allows (cp bench). A resistor in series with the gate capacitor gives the reference loop a zero. `en` opens switches beside the pump's drain switches, so the reference keeps running while the pump is off.

The rail detector compares capp − capn with a fixed share of the swing taken from a resistor string between vdd and vctrl, in two comparators of split PMOS pairs. It trips near ±50 mV of capp − capn, outside the quarter points (±33.5 mV) and inside the preset ends (±67 mV), with 3 to 4 mV sigma under mismatch (dda bench).

## Supply ripple

The ripple bench (`benches/ripple.py`) puts 20 mV peak of sine ripple on the IP's supply at 50 and 300 MHz and measures the deterministic jitter at tap 15 with the control held. Its deck is the line bench's: dda, rbias, the 18-cell line and every tap load of core.sp, with capp − capn from a bench source and capn following vctrl, as the pump's common-mode loop holds it. The pump returns its common-mode capacitance to vdd, so at these frequencies the plates follow the supply as vctrl does. Every part of the IP runs from the rippling supply, including the samplers' clock drivers (they stand for div4) and the band and select bits, whose high level follows the supply as a flop output on it would. The clock input comes through the kit inverters on the quiet bench supply and is the clean reference.

The bench finds its own lock point at each corner with a quiet supply. The tap drive's calibration (`areastrobe/taps.py`) picks the band whose cell delay at capp − capn = 0 lies nearest T/16 and estimates the control. One run of the whole line at that estimate ±8 mV then gives the capp − capn at which the span is T, on a straight line of log(span). Both ripple runs hold that level.

Each clock input edge is followed through taps 0 to 16. The time interval error of tap 15 is its delay from the input's differential crossing less the mean over the window, and dj50_ps and dj300_ps are its peak-to-peak. The window starts at the sixth input edge and holds two repeats of the shortest stretch with whole periods of the ripple and of the samplers' clock: 2 × 32 cycles at 50 MHz and 2 × 16 cycles (six ripple periods) at 300 MHz. The bench fails if the pattern of the second repeat, each repeat less its own mean, differs from the first by more than 0.5 ps, or if the mean span lies more than 3 ps from T.

Two things besides the ripple's own pattern stay in the figure:

- the samplers' kickback, a pattern of 4 T that the quiet search run shows (quiet_dj_ps);
- a slow drift of the mean, because the DDA's reference divider rectifies the ripple and V0 settles with a time constant near 300 ns, far longer than a run (dj50_drift_ps, dj300_drift_ps).

The bench also prints the tone at the ripple frequency alone, tap 15 against tap 0, the span's ripple, and the ripple of vctrl, of the swing (vdd − vctrl) and of vbn, each the peak-to-peak of its component at the ripple frequency. Figures from the bench by hand on commit 08b777a (schematic):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lock band | 1 | 1 | 4 | |
| capp − capn at lock (mV) | −3.62 | −2.76 | 0.74 | |
| Swing at lock (mV) | 401.7 | 402.3 | 419.7 | |
| dj50_ps (ps) | 4.67 | 5.38 | 9.27 | ≤ 12 (stretch 6) |
| dj300_ps (ps) | 8.32 | 9.79 | 9.80 | ≤ 12 (stretch 6) |
| Tone at the ripple frequency, 50 / 300 MHz (ps) | 4.24 / 8.12 | 4.99 / 9.75 | 8.79 / 9.54 | |
| Tap 15 against tap 0, 50 / 300 MHz (ps) | 3.32 / 7.04 | 3.65 / 8.37 | 7.74 / 8.32 | |
| Span ripple, 50 / 300 MHz (ps) | 3.58 / 7.44 | 3.98 / 8.84 | 8.26 / 8.79 | |
| Swing ripple, 50 / 300 MHz (mV) | 0.07 / 0.79 | 0.26 / 1.31 | 0.13 / 0.62 | |
| vbn ripple, 50 / 300 MHz (mV) | 0.25 / 1.45 | 1.66 / 2.67 | 0.17 / 1.16 | |
| vctrl ripple, 50 / 300 MHz (mV) | 40.00 / 39.74 | 40.21 / 39.64 | 39.99 / 39.79 | |
| Quiet supply, tap 15 over 4 cycles (ps) | 0.43 | 1.21 | 0.07 | |
| Drift of the repeat means, 50 / 300 MHz (ps) | −0.29 / −0.17 | −0.22 / −0.16 | −0.35 / −0.21 | |
| Repeat change, 50 / 300 MHz (ps) | 0.017 / 0.006 | 0.025 / 0.035 | 0.019 / 0.007 | ≤ 0.5 |
| Mean span error, 50 / 300 MHz (ps) | −1.74 / −1.11 | −1.22 / −0.48 | −1.99 / −1.28 | within 3 |
| CPU seconds | 651 | 577 | 852 | |

`rail` stayed low in every window. At 50 MHz the DDA holds the swing within 0.3 mV of the supply, and most of the span's ripple comes through the cells themselves. The band capacitors carry it: an NMOS varactor that is on has its source and drain on a grounded bit and its gate on the output, which follows the supply. With the low bits made to follow the ripple as well (a diagnostic run, not the design), the span ripple at 50 MHz fell from 8.46 to 0.56 ps in band 4 and from 3.58 to 1.30 ps in band 1 (tt). That is why ff, whose lock band has the 56-fin unit on, reads twice the tt figure at 50 MHz. At 300 MHz the DDA, whose closed-loop pole lies at 430 to 610 MHz, and the replica amplifier let the swing move by 0.6 to 1.3 mV and vbn by 1.2 to 2.7 mV, and that path adds to the varactors'. The receiver adds about 1.3 ps at both frequencies, the difference between tap 15 against the input and against tap 0. The rows hold at every corner. The ripple bench takes band 1 at tt, where the search picks band 2, which carries twice band 1's varactor. The stretch holds at 50 MHz in band 1 at tt and ss only, and band 2 at tt misses it (6.31 ps, ripple bench by hand with the band forced).

## Blocks and ports

| Block | Ports | Function |
|---|---|---|
| `dcell` | inp inn outp outn vctrl vbn b0 b1 b2 vdd vss | Delay cell; b0 to b2 active low |
| `rbias` | vctrl vbn vdd vss | Half-cell replica and amplifier that set vbn, with a start-up path |
| `dda` | capp capn vctrl rail vdd vss | vctrl = VDD − (V0 + A·(capp − capn)); rail high beyond about ±50 mV of capp − capn |
| `cp` | up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd vss | Differential pump onto Cf with common-mode feedback, Icp from a switched-capacitor reference that follows the loads' overdrive, and a coded preset |
| `pfd` | ref fb en up upb dn dnb early vdd vss | NAND-latch PFD; en retimed on ref; early is DN sampled on ref by a TSPC flop whose output holds as charge, with the clocked PMOS next to it |
| `d2s` | inp inn out vdd vss | Tap levels to CMOS; one design for t0, t1, t16, the output path and the dummies |
| `tgmux` | t0p…t16p t0n…t16n s0 s1 s2 s3 outp outn vdd vss | PMOS pass tree, 4:1 then 4:1, with its decoder and a switched load that keeps every tap's load equal; t16 carries a load-only input |
| `sampler` | inp inn ck q vdd vss | Sense-amplifier flop on a tap, clocked by clk_div4 |
| `div4` | ck q vdd vss | Divide-by-4 of t0 after its own d2s, making clk_div4 |
| `dcc` | in out c0 c1 c2 c3 c4 vbn vdd vss | Duty corrector, falling edges starved by stacks at full gate drive, 5-bit code; vbn is not connected inside |
| `obuf` | in oe strobe strobe_b vdd vss | Strobe driver with a complementary output and an enable latch that is transparent only while its input is low |
| `dcsense` | strobe strobe_b avgp avgn vss | Two RC averagers |
| `cmp` | inp inn swap ck q vdd vss | Clocked comparator with an input swap |

`circuits/line.sp` holds the receiver of the CMOS clock and cells 0 to 17 (cell 0 takes the receiver's differential output, so every tap comes from a cell driven by a cell; cell 17 is a dummy load on t16) and `circuits/core.sp` holds every block. Each tap from t0 to t16 carries the next cell, a sampler and a d2s, real or dummy, and taps 0 to 16 carry a multiplexer input (t16's is a load only).

### Pump preset code

| ps2 ps1 ps0 | Capacitor |
|---|---|
| 0 | released, pump free |
| 1 | fast end, capp − capn = +Vdmax |
| 2 | fast quarter point, +Vdmax/2 |
| 3 | middle, Cf shorted |
| 4 | slow quarter point, −Vdmax/2 |
| 5 | slow end, −Vdmax |
| 6, 7 | middle |

The band search needs all five levels: the binary search runs at the middle, the neighbouring bands are tested at their quarter points, and a search that ends at band 0 or 7 tests that band's far end.

## Loop

Per reference cycle the span error e = t16 − t0 − T changes by −G·e with G = Icp·A·Kdl/Cf, where Kdl is the span's slope against vctrl. The sampled loop's −3 dB point is near −ln(1 − G)·f_ref/2π, so 30 to 60 MHz at 1.6 GHz needs G from about 0.11 to 0.20, and we centre it near 0.15. Cref shares cap_scale with Cf, so the capacitor spread cancels in G. The lock point holds the swing near V0 at every corner, so Kdl there goes as one over the loads' overdrive, and it falls from 4.94 ps/mV at tt to 3.70 at ss as the threshold drops at 105 C (model bench). Icp goes as the swing less a load-like Vsg and 60 mV, which rises by about 1.25 from tt to ss, The pump moves more charge a ps of error when its pulses are short, so the PFD's reset pulse, which sets their length at lock, is made by two stacked fins: it is longest at ss (84 ps) and shortest at ff (50 ps), which narrows the spread of G that the pump's efficiency would otherwise add. G then holds its window over the corners: 0.146 / 0.115 / 0.181 at tt / ss / ff (model bench, 1.6 GHz), and the transistor loop's step decay gives 52.7 / 33.6 / 54.7 MHz (loop bench).

UP (ref before fb, span longer than T) raises capp − capn, which widens the swing and shortens the span.

## Duty corrector

The corrector (`dcc`) is four inverters in a row whose falling edges are starved. x and z fall on a rising input and carry the code capacitors, NMOS gate capacitors that are on while their bit is low, with 4, 8, 16, 32 and 64 fins on each of the two nodes. y and out fall on a falling input and carry a fixed load of 66 fins always on and 64 always off, which is the code-16 load plus 6 fins that put code 16 on the input duty. A code step moves one unit on x and one on z, so the duty moves by the same share of T at every code. Every timed edge is an NMOS current into NMOS capacitance, which keeps code 16 within about 0.5 % of the input duty over the corners. The rising edges come from 6-fin PMOS devices, so the code load that they also see takes back little of the step.

Each starving source is a stack of three 20 nm devices of two fins with their gates on vdd, 32 uA at tt with the node at vdd/2. The first design starved from the line's vbn, so that the step would follow the line's current. The code capacitors are gate capacitance, though, which grows about 1.7 times from ss to ff with the thinner oxide of the ff models, while a device at vbn carries only 1.4 times more current there. The step was then 0.46 % of T at ss and 0.73 % at ff, and no unit gave ±9 % at ss with at most 0.8 % a code at ff. A device at full gate drive carries 2.0 times more at ff, which covers the capacitance and the larger swing. The vbn port stays so that the core keeps its wiring, and nothing inside the corrector uses it.

The range needed is ±9 % of T about code 16: a 45 to 55 % input widened by the line's pulse-width distortion at tap 15 and the path's own offsets under mismatch. Step and range come from the output bench, and the single steps from a run that stepped all 32 codes (d2s on a replayed tap 15, dcc, obuf with its fanout), both by hand. The codes are monotonic at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| Step (% of T a code) | 0.626 | 0.689 | 0.625 |
| Range about code 16 (% of T) | −10.08 / +9.31 | −11.66 / +9.69 | −9.98 / +9.40 |
| Code 16 less the input duty (%) | −0.11 | −0.50 | +0.35 |
| Largest and smallest single step (% of T) | 0.67 / 0.58 | 0.78 / 0.61 | 0.68 / 0.57 |

## Model

The model in `model/` follows every reference edge, rising and falling, through cells 0 to 16 in time order, together with the PFD's events and the clk_div4 edges, in one numba kernel (`model/kernel.py`). Each cell's delay is one sixteenth of the span of its band at the line's control when the edge enters it. The line's control follows capp − capn through the DDA's second-order response (natural frequency and damping), so the model works in capp − capn throughout. The PFD is a NAND latch in time: the first of ref (t0) and fb (t16) sets its flop, the second starts the reset pulse, and at the end of the reset the pump moves capp − capn by the pump run's step at the span error between t16 and t0, less the ref lag, the time by which the d2s on t0 is slower than the d2s on t16. The step is read from a table, PCHIP between its points and straight beyond its ends, because it is not linear in the error: the PFD widens the leading pulse by 1.17 ps a ps of error up to about 10 ps and by 1.0 beyond, and the charge a ps of width falls by about 8 % from 10 to 120 ps, so a 30 ps error moves 17 % less (tt) than the slope near zero would give. The pump's charge is scaled by the voltage across Cref, vdd − vctrl(vd) − (v(sense) − vctrl), and by f_ck, a quarter of the reference frequency, each against its value in the pump run, with vctrl(vd) = VDD − (V0 + A·vd) from the DDA's line, because Icp = Cref·(vdd − v(sense))·f_ck. `early` is DN sampled on each t0 edge. The PFD is held while pfd_en is low and is released one release delay after the t0 edge that follows pfd_en. A preset code other than 0 pulls capp − capn to its level with the preset time constant and ignores the pump. The level is the capp − capn at which the DDA's curve gives the preset's own vctrl, because the dividers place capn from 19 mV below vctrl to 76 mV above it, where A differs from the loop's. The samplers read the level of taps 0, 4, 8 and 12 one sampling delay after every fourth t0 edge. The strobe's duty is the selected tap's duty plus the dcc code's shift, zero while oe is low, and the averager follows it as vdd·(2·duty − 1) with its time constant. The comparator decides on that average, negated while swap is high, less its offset. The power-up voltage of Cf is drawn from the seed, because Cf has no DC path.

`Loop(params, frequency_hz, duty, seed, start_phase).step(inputs)` runs to the next clk_div4 edge, which falls every fourth reference cycle, and returns what the logic's synchronisers see there (start_phase, in clk_div4 cycles, places the first reference edge on the divider's count).

| Output | Meaning |
|---|---|
| early, rail, q0, q4, q8, q12, cmp_q | Levels at the clk_div4 edge; rail is high while the line's control lies beyond either trip |
| span_err_ps | t16 − t0 − T of the last edge that reached tap 16 |
| vd_mv | capp − capn |
| duty_pct | Strobe duty |

### Parameters

Every parameter is measured at the corner by `model/blocks.py`, which the `model` bench runs through the corner's header and netlist (500 to 600 CPU-seconds at tt, depending on the machine's load). `python3 benches/model.py --write-case tests/cases/model_tt.json` writes the tt file that the logic bench reads.

| Parameter | Run |
|---|---|
| span(band, capp − capn) | Two bands a deck, each a receiver, cell 0, a driving cell, the cell under test and the next cell, with rbias and dda. Every tap from cell 0's on carries a sampler, a d2s, a multiplexer input and the wire, as in core.sp, and cell 0's tap a second d2s, as t0 carries the divider's; the receiver's output carries the wire only. capp − capn ramps from −95 to +95 mV and back in 10 cycles. The span is 16 cell delays, fitted as log(span) against vctrl (degree 4) and read on a 10 mV grid through the DDA's DC curve. Going up and down cancels the lag of the bias |
| Ref lag | The same runs: cell 0's d2s delay less the tested cell's, each from its tap's crossing, read where the lock band's span passes one period on the way up and on the way down, and averaged |
| A, V0, rail trips | DC sweep of the dda with capn held at vctrl plus capn − vctrl of the pump run's last settling ck period, run after the pump run |
| DDA natural frequency and damping | vctrl against capp − capn (AC) with capn held as the pump's common-mode loop holds it and the core's load on vctrl (rbias, 18 cells held in one state, the pump's two vctrl pairs), fitted as ω²/(s² + 2ζωs + ω²) where the response is above 0.2; the run fails when a point lies more than 0.03 from the fit |
| Pump step table, reset pulse | Pump with dda, driven by the PFD through two d2s from taps whose crossings lie 2, 5, 10, 20, 30, 60 and 120 ps apart, each early and late for a ck period, after 32 cycles at zero error, in which the common mode settles, and with a zero-error ck period after each of the pairs up to 10 ps. The step ceiling is 2 ps. The table is the mean step of capp − capn a cycle at each error, each step taken back to the window's mean capp − capn by the pump's scale, less the trend of the zero-error cycles; the run fails when that trend exceeds 5 % of the step at 10 ps over the window, or when the step does not rise with the error. The reset pulse is the DN width at zero error. The slope of the table where its step is zero is the pump's gain in G |
| Voltage across Cref, ck frequency | vdd − v(sense) and capp − capn over the same window, and the frequency of ck from its rises there (400 MHz) |
| Preset levels and time constant | Pump with dda, codes 5, 1, 5, 2, 4, 3 held 5 ns each; each level is the capp − capn that gives the code's vctrl on the DDA's curve, and the time constant comes from the 1 % settling of capp − capn in the step from code 5 to 1 |
| Release | PFD with ref and fb together, enabled mid-run |
| Sampling delay | t0 through the divider's d2s and div4 onto 17 samplers, each reading a tap that crosses 6 ps later than the one before |
| dcc shift, averager, comparator | d2s, dcc, obuf with its fanout at codes 0, 8, 16, 24 and 31; a step into dcsense; cmp on a ±6 mV ramp |

### Loop figures

G is the span error removed a cycle at the lock point, the slope of the pump's table where its step is zero times −∂span/∂(capp − capn) there, on the same PCHIP curve that the kernel uses. The lock band is the band whose lock point lies nearest the middle of the control range (capp − capn = 0), which at ff picks band 4 at +0.2 mV over band 5 at +8.0 mV. The product's band is the one that the logic's search chooses, which need not be the lock band. With the typical parameters of `tests/cases/model_tt.json` the search chooses band 2 at 1.6 GHz (lock point +4.7 mV), where the lock band is 1 (−3.0 mV). G includes the pump's scale at the lock point and at the reference frequency, so G holds near 0.15 from 1.2 to 2.0 GHz and the bandwidth rises with f_ref (31.6, 41.3 and 54.1 MHz at 1.2, 1.6 and 2.0 GHz at tt, model bench). At 1.6 GHz bw_mhz is 32.1 MHz at ss and 51.4 MHz at ff, and G at ff is 1.58 times G at ss: the pump's step a ps of error per mV across Cref is 17 % above tt's at ff and 12 % below it at ss, which the reference does not follow; with a single reset fin it was 24 % and 15 %. bw_mhz is the −3 dB point of |H|, the closed-loop phase transfer of the sampled loop: the control integrates the span error once a reference cycle and reaches the line through the DDA's second-order response, taken step invariant at the reference rate (`model/analysis.py`). Without the DDA it matches −ln(1 − G)·f_ref/2π within 1 % for G up to 0.2, and the DDA's lag raises it a little.

In the model a correction reaches the edge already in the line from the cell it enters after the reset pulse, and the receiver's delay moves with it, so the span error falls by a constant ratio that lies within 1 % of 1 − G for G up to 0.15.

The loop bench runs the transistor loop in the band that the search chooses at 1.6 GHz. It measures the model's parameters at its corner with the model bench's block runs, runs the cocotb bench's lock_1g6 case (the RTL's search against the model, four start phases) with them, and forces that band through the register block. The detector path runs at the model's lock point in the same band.

The bench compares the two responses to a 30 ps input phase step, applied once the model has settled for 200 cycles at its own lock point, and in the transistor loop 50 cycles after the latest planned pump release. Each response is the span errors from the step on, less the response's own static level, which is the mean span error over the 8 cycles before the step. model_err_pct is the largest difference between the model's and the transistor loop's responses over the 20 cycles from the step, in percent of the largest magnitude of the transistor response in those cycles. The two static levels are printed apart. The model carries neither the rise of every fourth span that the pump's ck puts on vctrl (0.3 ps at tt) nor the dependence of the pump's offset on capp − capn (about 0.08 ps/mV), Its static level lies within 0.04 ps of the loop's at tt and 0.55 ps above it at ff (loop bench, ff, and the saved tt run), which the design notes do not yet account for.

The decay a cycle of each response is fitted to ln of the response at its peak and 4 and 8 cycles later, so that the ripple of the pump's ck, which repeats every fourth span, drops out. The decay is the closed loop's slowest pole, which already holds the DDA's lag. The loop gain of the response is the G whose sampled loop of `model/analysis.py`, with the DDA's response from the model's parameters, has its slowest pole at that decay, and its bandwidth is the −3 dB point of |H| for that G, within 2 % of decay·f_ref/2π for G from 0.12 to 0.23. That is the transistor loop's small-signal bandwidth, which the row loop_bandwidth_transistor holds to the specification's 30 to 60 MHz at every corner. The model's own step response decays faster than its G gives. With the typical parameters in band 2 it decays by 0.202 a cycle, where the sampled loop with G = 0.154 has a dominant pole at about 0.17, and with a DDA far faster than the reference it decays by 0.173. The kernel's continuous DDA therefore speeds the decay more than the step-invariant DDA of `model/analysis.py` does, and the step bandwidths of the two loops must be compared with each other, not with bw_mhz.

## Logic

The logic (`rtl/`, top `areastrobe_logic`) is synthesisable SystemVerilog on one clock, clk_div4 (300 to 500 MHz). Reset is asserted at once and released through a two-flop synchroniser, and every analog output into it (samplers, early, rail, cmp) passes a two-flop synchroniser. Every control pin comes straight from a flop (the band bits through an inverter). The rules below come from the design review. The RTL keeps them as described under Sequence.

- After reset the pump is off, the PFD held, band 0 selected and Cf preset to the fast end. The PFD is enabled only there, where the span is below T at every frequency, and then stays enabled.
- Reset is held until VDD has been within its range for at least 2 µs, with the forwarded clock running for at least the last 0.1 µs. The bias path settles within 1161 / 751 / 1020 ns of the end of a 20 ns supply ramp at tt / ss / ff (`startup` bench: the swing and vbn within 1 mV of their values at 5 µs), mostly the DDA's reference on its 1.5 pF capacitor, and the pump's reference needs at most 17 clk_div4 cycles of a running clock (cp bench). The search decides on the swing, so it must not start on a moving one.
- The forwarded clock must run whenever `en` is set, and `en` is cleared before the clock stops and set again once it runs. The PFD keeps the pairing that it takes when it is enabled, and a clock that stops and restarts under a running loop can leave it pairing each tap 16 edge with its own tap 0 edge, which drives the line to its fast end until a loss of lock and a new search recover it.
- The band search runs on `early`, eight samples a decision, for the band whose control range holds T in its middle half. A T that an end band reaches only inside its rail zone (beyond the control values at which `rail` trips, where the line bench measures band_fast and band_slow) must end in cal_fail, never in lock.
- Lock is the sampler pattern (t0, t4, t8, t12) = (1, 0, 0, 1) for 16 consecutive cycles. A span of 2T gives (1, 0, 1, 0), which sets `harmonic` and restarts the sequence. A broken pattern or `rail` high for 4 cycles sets `lost`.
- A `sel` write drops `oe`, switches the multiplexer while the strobe is low, and raises `oe`. It also aborts any duty trim in progress and starts a new one once the strobe is back and the averager has settled, so no code trimmed at another tap stays in use.
- The duty trim waits at least 340 clk_div4 cycles at 500 MHz after each code step. That settles the averager to 0.1 % of duty after a 16-code step at the slowest corner, where a code moves the duty by 0.69 % of T and the averager's time constant is 141 ns (output bench, ss, 332 cycles).

### Sequence

The sequencer holds band 0 at the fast preset for 2 cycles and then enables the PFD there. Each search decision sets a band and a preset, waits 4 cycles (2 for the preset to settle, 2 for the synchroniser) and takes the majority of the next 8 samples of `early`, a tie reading as not early. It stops sampling as soon as the remaining samples cannot change the majority, so a clear decision takes 8 or 9 cycles. `early` high means that the span is below T. A sample with q8 high counts as not early in every decision, for the reason given below.

| Step | Band | Preset | Next |
|---|---|---|---|
| Fast end test | 0 | fast end (1) | not early sets cal_fail; the PFD starts during its wait |
| Binary search, three decisions | found plus the trial bit (4, 2, 1) | middle (3) | the bit is kept when early, so found ends as the highest band whose middle lies below T |
| Upper test | found + 1 | fast quarter (2) | early: found + 1 is chosen, band 7 included, since its middle was found above T; otherwise the lower test, or band 0 when found is 0 |
| Lower test | found | slow quarter (4) | not early: found is chosen; early: T lies between the two bands' middle halves and found + 1 is chosen, whose fast end is still below T |
| Slow end test, when found is 7 | 7 | slow end (5) | early sets cal_fail; otherwise band 7 is chosen |

The fast end test comes first because a T below band 0's reach would otherwise meet trial spans above 2T, where the PFD pairs tap 16 with a later tap 0 edge and `early` reads wrong. Once T lies above band 0's fastest span, the trials stay below about 2T (band 4's middle lies 1.97 times band 0's fast end at tt). No search takes more than six decisions. With `band_force` the search is skipped and `band_set` is used after 2 cycles of PFD start. Cf is then preset to the fast end of the chosen band for 2 cycles, and the pump is released (cp_en high, preset 0), so the span climbs to T from below.

A trial span between T and 2T is read right as long as the PFD keeps the pairing that it took at band 0's fast end. The span crosses T on the way up, UP then leads and `early` stays low. Within one PFD reset pulse (64 ps at tt, pfd bench) below 2T, the tap 0 edge that follows a tap 16 edge arrives during the reset and is lost. The PFD then pairs each tap 16 edge with the tap 0 edge two periods on, DN leads and `early` reads high. That pairing stays until the span falls back below T. The samplers tell such a span apart. Tap 8 lags tap 0 by half the span, so with the sampling instant d after t0 and the input duty D, q8 is high for spans from 2d + 2(1 − D)·T to 2d + 2T. With d = 68.7 ps (tt), this range starts above T and covers the lost-edge zone for D from 45 to 55 % and T up to 1.37 ns. The search uses this in two ways:

- A sample with q8 high votes not early.
- A decision in which q8 was high, and which does not end the search, is followed by a detour. Band 0 at the fast end is held for 4 cycles before the next trial is set, because that span lies below T and restores the pairing.

The slow end test runs only after a binary search that ends on band 7, where band 7's middle span T_m lies below T. Its span at the slow preset can still lie within a reset pulse below 2T: at 1.2 GHz, tt and 28 C it is 1.963T, `early` reads high on every vote and q8 on every vote (search bench), so q8 votes in the slow end test as in the others. Over tt, ss and ff, 0.665 and 0.735 V and 0 to 105 C band 7's slow-end span is 1.36 to 2.12 times T_m where the line passes its edges, and it stays at least 816 ps short of 3T_m less the reset pulse, the next zone in which the PFD drops an edge and q8 is low (`make slow-end`, 24 points at 1.2 GHz, schematic, with a single reset fin; the stacked reset of the Loop section is 12 to 18 ps longer at the corners). At 0.665 V and 0 C, and at ss and 25 C, band 7 at the slow preset drops edges, a stall that the test reads as late; T_m lies above T there. Tap 8 is also high for spans just below T when T exceeds 2d/(2D − 1), 1.37 ns at 55 % duty and tt, so an input a little slower than band 7's slow end at that duty is taken into band 7 and ends in cal_fail through two time-outs (904 reference cycles with the typical parameters) instead of at the search.

We chose a robust decision over a bound on harmonic restarts alone, because a bound only stops a wrong choice after several harmonic locks (about 700 reference cycles at 2.6 GHz) and reports it as a harmonic failure, while the robust search gets the band right and lets the rail rule below report a rail-zone input. For an input far above the range (4.6 GHz at tt), the fast end test can itself pass on a wrong pairing, and neither the PFD nor the samplers can tell T from 2T or 3T. A bound covers that case. The third harmonic restart without a lock between them sets cal_fail instead of restarting.

From reset release the budget is 2 cycles of reset synchroniser, 2 of preset, at most 6 × 12 of search and 4 for each detour, 2 of preset, the climb, 2 of synchroniser and 16 of lock count. At 2.0 GHz and 55 % duty three decisions see q8 high, which adds 48 reference cycles (312 in all).

The presets have no level at the rail trips, so the end tests use the preset ends, and a T between a band's rail trip and its preset end passes the search. The rail zone is caught at the end of the lock count instead. `rail` counts from the pump release, and a lock count that ends with `rail` high for 4 cycles does not set `locked`. It restarts the sequence, remembering the band, and a second such count in the same band sets cal_fail, so a loop in the rail zone never reports lock.

A lock count must end within 64 cycles of the pump release. In-range inputs end it at most 20 cycles after the release (1.2 to 2.0 GHz, 45 to 55 % duty, typical model parameters), so the bound leaves more than three times that. A count that has not ended by then is a time-out, which restarts the sequence, and a second time-out without a lock in between sets cal_fail. The time-out does not depend on auto_relock. Only a pump release arms it, so the lock count that follows a loss without auto_relock runs unbounded. It covers inputs whose samplers never show the lock pattern, where `rail` cannot act because no lock count ends. In the upper part of band 7's slow rail zone at a long input duty, q8 is still high at a span of T once T exceeds 2d/(2D − 1) (1.37 ns at 55 % duty and tt), and the samplers read (1, 0, 1, 1).

In lock, 4 cycles of `rail` or of a broken pattern set `lost`. With auto_relock the sequence restarts from the band 0 fast preset with the PFD held, since the PFD may pair wrong edges after a loss. A restart that follows a rail trip and returns to the same band ends in cal_fail at the next trip, unless the lock has first held for 1024 cycles in a row with `rail` low, which clears the memory of the band. That window is more than ten times the longest search and lock count (312 reference cycles, or 78) and far beyond the loop's settling (a lock count ends at most 20 cycles after the pump release) and the rail filter (2 cycles of synchroniser and 4 of count), so a loop that locks next to a trip and trips again as it settles is still caught. At 300 to 500 MHz it lasts 2.0 to 3.4 us, while a temperature drift moves the lock point over milliseconds and longer, so a trip that such a drift causes later is handled like the first one. Without auto_relock the pump keeps running and the lock count starts again. Four cycles of (1, 0, 1, 0) set `harmonic` and restart the sequence, whether locked or not, and the third such restart since the last lock sets cal_fail. After cal_fail the pump is off, the PFD held and the sequencer idle until `en` is cleared and set again.

### Strobe and duty trim

`oe` follows `locked`. A `sel` write drops `oe` on the next edge, the multiplexer code `s` changes 2 cycles later and `oe` returns 3 cycles after that. Any stop of the strobe (a `sel` write or a loss of lock) drops the trimmed code back to 16 and starts a new trim once `oe` is back.

The trim runs with dcc_en set and dcc_force clear. Each search is five decisions, from code 16 down to bit 0, each the majority of 8 comparator samples taken after the averager has settled. `cmp_q` high means a duty above 50 % with swap low and below it with swap high. The code is the mean of the two results rounded to nearest, and a result of 0 or 31 sets dcc_fail. The first decision of a trim waits 488 cycles after `oe` rises, because the averager then starts from a stopped strobe, a full-swing step that takes ln(1000) time constants to settle to 0.1 % (141 ns at ss). Later decisions wait 340 cycles after each code step. A whole trim takes about 3,600 cycles. dcc_force puts `dcc_set` on the pins, and with neither the code is 16.

### Ports

| Port | Direction | Bits | Function |
|---|---|---|---|
| clk_div4 | in | 1 | Clock, a quarter of the reference |
| rst_n | in | 1 | Asynchronous reset, active low |
| q0, q4, q8, q12 | in | 1 each | Samplers on taps 0, 4, 8 and 12 |
| early | in | 1 | PFD: tap 16 came before the next tap 0 |
| rail | in | 1 | DDA: control within reach of either end of its range |
| cmp_q | in | 1 | Duty comparator |
| reg_addr | in | 3 | Register address |
| reg_wdata | in | 5 | Write data |
| reg_we | in | 1 | Write enable, taken at the clock edge |
| pfd_en | out | 1 | PFD enable |
| cp_en | out | 1 | Pump enable |
| ps | out | 3 | Pump preset code |
| b | out | 3 | Band bits, active low (not band) |
| s | out | 4 | Multiplexer code |
| oe | out | 1 | Strobe enable |
| c | out | 5 | Duty corrector code |
| swap | out | 1 | Comparator input swap |
| reg_rdata | out | 16 | Read data of reg_addr, one cycle after it |

### Registers

| Address | Register | Field | Bits | Reset | Access |
|---|---|---|---|---|---|
| 0 | sel | sel | 3:0 | 0 | read and write; every write starts a tap switch |
| 1 | ctrl | en | 0 | 1 | read and write; clearing it idles the loop and clears the flags |
| 1 | ctrl | auto_relock | 1 | 1 | read and write |
| 1 | ctrl | dcc_en | 2 | 1 | read and write |
| 1 | ctrl | band_force | 3 | 0 | read and write |
| 1 | ctrl | dcc_force | 4 | 0 | read and write |
| 2 | band_set | band_set | 2:0 | 0 | read and write |
| 3 | dcc_set | dcc_set | 4:0 | 16 | read and write |
| 4 | status | locked | 0 | 0 | read only |
| 4 | status | harmonic | 1 | 0 | read only, held until `en` is cleared |
| 4 | status | lost | 2 | 0 | read only, held until `en` is cleared |
| 4 | status | cal_fail | 3 | 0 | read only, held until `en` is cleared |
| 4 | status | dcc_fail | 4 | 0 | read only, from the last finished trim |
| 4 | status | band | 7:5 | 0 | read only |
| 4 | status | dcc | 12:8 | 16 | read only, the code on `c` |

Unused bits and addresses read as 0.

### Testbenches

`benches/logic.py` builds the RTL from source and runs two benches in Icarus. The reset test (`tests/logic/reset_tb.sv`) drives every input, asserts reset before the first clock edge and counts the output bits that are X or Z at reset, with the clock running in reset and for 12 cycles after the release. The cocotb bench (`tests/logic/cases.py`) closes the loops around the model with the typical parameters of `tests/cases/model_tt.json`. At each clk_div4 edge the model steps one period on the RTL's pins, and its outputs reach the RTL's inputs before the next edge, with clk_div4's period following the reference. Every case checks these rules at every cycle: no unknown output, `s` changes only with `oe` low for 2 cycles on either side, the PFD is enabled only after 2 cycles of band 0 at the fast preset, the pump runs only with preset 0 after 2 cycles of its band's fast preset, nothing runs after cal_fail, `locked` rises exactly at the 16th lock pattern in a row since the pump release (and within the lock window of the span error), and with `oe` high each code step comes at least 340 cycles after the last.

| Case | Run | Expected |
|---|---|---|
| lock_1g2, lock_1g6, lock_2g0 | Reset at 1.2, 1.6 and 2.0 GHz, four start phases of the divider each | Lock within 400 reference cycles of the release, no flag, lock held 48 cycles within 5 % of T, a band that holds T in its middle half; the status and ctrl words read back through the port (1.6 GHz) |
| duty_45, duty_55 | The same at 45 and 55 % input duty, then the trim at 1.6 GHz | Lock at each frequency; trimmed code within 1 of the code nearest 50 % and duty within 1.5 % of 50, no dcc_fail |
| harmonic_start | The model locked at 2T in band 7 at 2.0 GHz, the RTL released into band 7 by band_force | harmonic, then a lock at T within 400 reference cycles of the restart |
| frequency_jump | Lock at 1.2 GHz (or 2.0 GHz), then a jump to the other end of the range that the lock band cannot reach between its rail trips | lost within 40 cycles, a new lock within 432 reference cycles in a band that holds T in its middle half |
| cal_fail_fast, cal_fail_slow | T at 0.9 of band 0's span at the fast preset, and 1.1 of band 7's at the slow preset | cal_fail within 400 reference cycles, never locked, nothing moves for 200 cycles |
| cal_fail_slow_duty | T 10 ps above band 7's span at the slow preset, at 55 % duty, where q8 is high at the slow end test | cal_fail within 1600 reference cycles, never locked, nothing moves for 200 cycles |
| slow_end_zone_upper | 1.2 GHz, band 7's curve below its middle stretched so that its slow-end span lies half a reset pulse below 2T, and the search reaches band 7 through the upper test | Lock as in lock_1g2, in band 7 |
| slow_end_zone_test | The same stretch with T 15 ps above band 7's middle span, so that the slow end test decides, at 45, 50 and 55 % duty | Lock as in lock_1g2, in band 7 |
| cal_fail_rail_zone | T a quarter, a half and three quarters of the way across each end band's rail zone, between its span at the rail trip and at its preset end | The same within 1600 reference cycles |
| cal_fail_rail_zone_duty | T a quarter, a half and three quarters of the way from 2d/(2D − 1) to band 7's span at the slow preset, at 55 % duty, where no lock count ends | Two pump releases, each ended by the time-out, then cal_fail within 1600 reference cycles, never locked, nothing moves for 200 cycles |
| cal_fail_harmonic | T at 0.59 of band 0's span at the fast preset, 45 % duty, where the search leads to a harmonic lock | harmonic, then cal_fail within 1600 reference cycles after exactly 3 pump releases, never locked, nothing moves for 200 cycles |
| rail_stuck | `rail` held high at 1.6 GHz | Two pump releases in one band, cal_fail, never locked |
| rail_relock_same_band | Lock at 1.6 GHz, then `rail` forced high by the bench for 8 cycles, twice. The first trip must relock into the same band, and the second comes 8 cycles before the end of the window, 8 cycles after it, or at four times the window | lost at each trip. Before the end of the window cal_fail, with the pump off and no lock for 100 cycles. After it a relock into the same band without cal_fail, held 48 cycles within 5 % of T |
| sel_during_trim | A `sel` write after the trim's first code step, the input duty moved with it | oe dropped within 4 cycles, code 16 when oe returns, first step at least 340 cycles later, trimmed code right for the new duty |
| sel_after_trim | A `sel` write after a finished trim, the input duty moved with it | A new trim whose code differs from the old one and is right for the new duty |
| reset_in_search | Reset asserted during the second search decision | Pins at their reset values before the next edge, then a lock within 400 reference cycles |

The search bench (`benches/search.py`) runs the band search on transistors at 1.2 GHz, tt and 28 C, the whole core with the RTL through d_cosim from reset release until the pump release or cal_fail, and prints each setting that the search took with the mean span over T of its settled edges. Beside it, band 7 is held at the fast quarter with the PFD running, then at the slow preset and then at the middle, with the pins on sources and the pump off, and the run prints both spans over T and the slow end test's 8 votes of `early` and q8, taken from the levels that the synchroniser captures at the third to tenth clk_div4 rise after the preset changes.

The start-up bench (`benches/startup.sp`) ramps the supply from 0 to VDD in 20 ns under the line, the replica bias, the DDA and the pump with the logic's pins at their reset values (PFD held, pump off, band 0, fast preset) and the clocks static, runs 5 µs, and prints the time from the ramp's end until the swing and vbn stay within 1 mV of their final values.

A failing case that stays in is listed with its reason in `tests/logic/known_misses.txt`, and only unlisted failures count in logic.failures. The bench moves the input duty with a `sel` write because every tap of the model has the same duty, and a code trimmed at the old tap would otherwise look right at the new one.

## Tap spacing bench

`benches/mismatch.py` measures the spacing of the taps at the multiplexer's output under mismatch (row tap_spacing, tt). The deck is the line bench's: the line with its receiver and 18 cells, rbias, the DDA and the multiplexer with every tap load of core.sp, capp − capn from a bench source and capn following vctrl. Every transistor of the line, rbias, the DDA and the multiplexer (3432 in all) draws its own 10 mV threshold offset for each of seeds 1 to 16, in netlist order with the receiver's 126 devices last: the receiver came in after the seeds were fixed, and drawing it last kept every other device's draw (its own offsets move only the clock's arrival at t0). The N devices of an m=N line are then merged back into one instance that carries the mean of their N offsets, as the detector path merges its DDA, because they share every node and their summed current follows the mean offset to first order (`AREASTROBE_MISMATCH_EXPANDED=1` keeps them apart).

The band and the lock point are the loop bench's: the RTL's search on the model fitted to the corner's own block runs. The span of each seed is set where that seed's loop would hold it, T plus the detector path's offset for the same seed (the loop bench's detector run with the same draw, `areastrobe/detector.py`), because tap 15 carries 15/16 of the static phase error. A nominal run at two levels gives the line's slope of log(span), each seed's span is read at the nominal lock level, and up to three more level runs bring it within 1 ps of its target. The code run then holds that level, and its own span miss is taken out of each tap at k/16 of it.

The code run holds code 0 for a window of four cycles, one period of the samplers' clock, and then steps sel through 1 to 15 with the clock running, one settle cycle and one measured cycle a code. A select change lands half a period from the crossings of the old and the new tap at the multiplexer's output, as a change made while `oe` holds the strobe low would. The output's differential crossing under each code, behind its clock rise, is its tap's place, less the samplers' kick that the tap shows at that phase in the code-0 window. The deviation is the place less the place of code 0 less k·T/16. The bench prints the worst deviation over all taps and seeds (tap_dev_ps), each seed's worst, the cell delay sigma (pooled over the 16 cells), the worst seed, and the pulse-width distortion of tap 15 (its duty less the line input's, in % of T, mean and sigma over the seeds). At ss and ff it measures the nominal line alone.

Figures from the sign-off run on a clean clone of commit 8699860 (schematic, tt, band 2, lock point 4.59 mV):

| Figure | Value | Limit |
|---|---|---|
| tap_dev_ps, worst deviation over 16 seeds and 16 taps (ps) | 7.71 (seed 16, tap 15) | ≤ 8 |
| Worst deviation of the nominal line (ps) | 1.01 | |
| Span error at which seed 16's loop holds, detector nominal 0.09 plus its offset −5.22 (ps) | −5.13 | |
| Detector offset sigma (ps) | 3.00 | |
| Cell delay, mean and sigma (ps) | 39.02, 0.85 | |
| Tap 15 pulse-width distortion, nominal / mean / sigma over seeds (% of T) | −1.37 / −0.93 / 0.86 | |
| Tap 15 pulse-width distortion, mean in magnitude plus three sigma (% of T) | 3.50 | |
| Largest span miss of a code run against its target (ps) | −0.83 | |
| CPU seconds | 4161 | |

The row is met by 0.29 ps. When cell 0 took the CMOS clock, t0 and t1 had edges of their own shape, code 0 sat 1.1 ps behind the other codes in every seed, and the row missed by 0.06 ps. The receiver ahead of cell 0 took that offset to about 0.3 to 1.0 ps in the nominal line; the worst seed gained only 0.36 ps, because its detector-path offset, which sets its span, moved by −0.73 ps with the new t0 edge. Seed 16's span error puts −4.81 ps on tap 15. With the wire doubled the row reads 8.41 ps (`doc/wire_loads.md`). The pulse-width distortion is what the duty trim bench widens its outer input duties by.

## Duty trim bench

`benches/dcc.py` holds the duty after trim (row duty_trimmed) at each corner. The output path from the multiplexer to the comparator runs on transistors, and the project's RTL trims the code on the comparator's decisions. The path is tgmux, the output d2s, dcc, obuf with its fanout (16 INVx2 inputs and 10 fF), dcsense and cmp. Each of six seeds (31 to 36) draws a 10 mV threshold offset for every one of the path's 325 devices, split devices one by one. The taps come from a line drive run at 1.6 GHz, as in the output bench, every tap is replayed at the input duty, and sel is 15. The input duties are 45, 50 and 55 %, with the outer two moved outwards by the line's pulse-width distortion at tap 15, to 41.50 and 58.50 %. The distortion, 3.50 % of T, is the tap spacing bench's mean in magnitude plus three sigma over its 16 seeds (see Tap spacing bench), and the bench prints it (line_distortion_pct).

### The RTL and its comparator

The logic top runs unchanged in Icarus under cocotb (`benches/dcc_trim.py`). For each trim the bench resets it, forces band 2 and sel 15 through the register port and holds the samplers at the lock pattern, so `locked` and then `oe` rise and the trim starts. clk_div4 runs at 400 MHz, a quarter of 1.6 GHz. The comparator output that the RTL samples comes from transistor runs. The 18 trims of a corner run in two Icarus processes at once, each running its own ngspice decks one at a time.

We did not put the RTL into the transistor deck through d_cosim. A trim takes about 3,600 clk_div4 cycles, 9 us or 14,400 periods at 1.6 GHz, and the path costs about 1.5 CPU-seconds a period (output bench), so one trim would take about 6 CPU-hours and a corner about 100.

Each decision takes two runs, both kept for the codes that the two searches share. A run whose operating point fails runs again with a shunt on every node (0.4, 0.3, 0.5 and 1 GOhm in turn), as the line and loop decks do.

- A recording run of the path from the replayed taps to the strobe at the code, 3 periods from the operating point. The averager's two resistors, with their values read from dcsense, load strobe and strobe_b and are returned to vdd/2. It gives the strobe's duty over the last two periods and its last period, which must close on itself within 5 mV.
- A decision run of dcsense and cmp at the code and swap, on strobe and strobe_b replayed from the recording. The comparator is clocked at 400 MHz, locked to the strobe and rising T/8 after t0, as clk_div4 does in the core. Its first decision is dropped and the next three are kept. The averager shows the comparator the same voltage at every edge, so the decisions repeat, and the RTL's votes cycle through them.

### Why the decision run starts settled

The averager's capacitors are inside the IP, and an initial condition on them would be a seed inside the IP, which no deck of the project carries. The decision run reaches the settled state through the averager's own inputs instead. Its sources hold strobe and strobe_b at the means of their recorded periods through the operating point, and each goes over to its recorded waveform at the phase where its settled ripple crosses its mean. This is the state that the averager reaches after many time constants on that strobe:

- dcsense is a linear RC of ideal parts, and the comparator's inputs draw no DC current, so the settled mean of each averager is the mean of its input whatever the time constant, and the operating point reaches it through the resistor.
- For an averager much slower than the period, the settled ripple is the running integral of the input less its mean, divided by the time constant, so the phase where it crosses its mean does not depend on the time constant. An averager started there at the mean lies within about 1.3 uV of its periodic path, against a ripple of about 1 mV (square waves of 30 to 62 % through time constants of 100 and 155 periods, solved for their periodic state; a unit test checks the same against a simulated RC).
- Every decision run checks it. avgp − avgn may move by at most 0.5 mV over the kept decisions, and the largest movement is printed (averager_drift_mv).

The recorded strobe carries the averager's load through the drivers' output resistance. With the resistors returned to vdd/2 instead of to the settled levels, avgp − avgn came out 1.6 mV (0.12 % of duty) nearer zero for a strobe at 43.5 %, and with dcsense itself attached from its operating point at the rails it came out 10.8 mV (0.8 %) further from zero (tt, code 16, seed 31, hand runs). The error goes as the distance of the duty from 50 %, about 1.8 % of it, so it cannot turn a decision, and the decisions that set the code are taken within a code or two of 50 %.

### The averager's settling and the logic's wait

Between decisions the bench follows the averager as a first-order lag, with the time constant that it measures at the corner by the output bench's averager run, towards the settled difference of the code on the pins, and towards −vdd while `oe` is low. The comparator output given to the RTL is the decision run's, cycle by cycle, once the lag has come within 0.1 % of duty of its target, and unknown (X) before. A vote that finds X fails the trim, so the bench checks that the logic waits for the averager at the corner. At 1.6 GHz and ss a 15-code restart between the searches needs about 262 cycles and the first decision after `oe` about 351, against the logic's 342 and 490.

The duty is measured on transistors at the final code, by the recording run at that code.

| Figure | Meaning |
|---|---|
| duty_err_pct | Worst distance of the trimmed duty from 50 % over the three inputs and six seeds (%) |
| worst_seed, worst_input_pct, worst_tap_duty_pct, worst_duty_pct, worst_code | The trim that gave it |
| dcc_fail | Trims whose search ended at code 0 or 31 |
| trim_failures | Trims that voted on an unsettled averager, did not finish, or ended on a code other than the rounded mean of the two searches |
| averager_drift_mv | Largest movement of avgp − avgn over the kept decisions of a decision run |
| line_distortion_pct | The distortion that widens the outer inputs |
| recording_runs, decision_runs, shunted_runs, trim_cpu_s, cpu_s | Runs, runs that needed a shunt, and CPU seconds of the corner |

Each trim is also printed with the two searches' results, the code and the duty.

Runs of the bench by hand at each corner gave these figures, and `signoff sim` of it at ff, in a copy whose configuration lists it, gave the same figures with duty_trimmed met. The trims pass every check, so the logic waits long enough for the averager at every corner, and no search ends at either end of the code.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_err_pct (%) | 0.433 | 0.450 | 0.689 |
| Worst trim (seed, input, code, duty) | 32, 45 %, 27, 49.57 % | 31, 50 %, 16, 49.55 % | 31, 55 %, 4, 49.31 % |
| Codes at 45 / 50 / 55 % input over the seeds | 26 to 27 / 15 to 17 / 4 to 7 | 26 to 28 / 16 to 18 / 5 to 7 | 25 to 26 / 14 to 16 / 4 to 6 |
| averager_drift_mv | 0.017 | 0.012 | 0.028 |
| Recording and decision runs, of them with a shunt | 103, 187, 0 | 112, 189, 1 | 100, 186, 0 |
| CPU seconds (wall seconds) | 863 (483) | 734 (403) | 592 (329) |

The error is mostly the searches' quantisation. Each search ends on a whole code, so the rounded mean of the two can land up to about one step (0.63 to 0.69 % of T) from 50 %. The averaged strobe that the comparator balances also reads 0.13 to 0.24 % above the duty at the strobe's mid-level crossings (recording runs near 50 %, every corner), which moves the trimmed duty down by as much.

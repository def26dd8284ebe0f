# areastrobe

areastrobe is a delay-locked loop for the read path of a wide stacked-memory PHY, on ASAP7 LVT FinFETs at 0.7 V. Sixteen differential cells span one period of the 1.6 GHz forwarded clock (1.2 to 2.0 GHz), and a 4-bit register picks the tap that times each read strobe. The cell's swing is referred to the supply and held there by a replica bias, so the supply noise of the neighbouring data flops moves the delay little. Every analog block is a hand-written transistor netlist, the logic is synthesisable SystemVerilog, and an edge-by-edge Python model takes its parameters from short block runs at each corner. No layout is drawn yet.

## Block diagram

```
 ckp/ckn ─► receiver ─► cell0 ─t0─► cell1 ─t1─► … ─t15─► cell16 ─t16─► cell17 (dummy load)
                          │  vctrl, vbn, band[2:0] to every cell        │
                          t0 ─► d2s ─► pfd (ref)          (fb) ◄─ d2s ◄─┘
                           │ up/dn, early
                           ▼
       cp (Icp from a switched-capacitor reference) ═ Cf ═ ─► dda ─► vctrl ─► rbias ─► vbn
 t0..t15 ─► tgmux(sel[3:0]) ─► d2s ─► dcc(code[4:0]) ─► obuf(oe) ─► strobe ─► fanout
                                                               └► dcsense ─► cmp ─► logic
 t0 ─► d2s ─► div4 ─► clk_div4 ─► logic, samplers on t0 t4 t8 t12
```

## Results

Every transistor figure below is from the schematic (no layout is drawn yet), simulated in ngspice 45 with the kit's BSIM-CMG models at the corners of the locked limits (tt: 0.70 V, 25 C; ss: 0.665 V, 105 C; ff: 0.735 V, 0 C). Model figures come from the model with parameters that its bench measured on the schematic at the same corner. Unless a table says otherwise, its figures are from the sign-off run (`.ci/run`) on a clean clone of commit 8699860 with an empty HOME, which ended SIGNOFF OPEN in 47 minutes 55 seconds (33 of 39 spec items passed, every failure on `signoff/pending`, faults 3 of 3 caught). That commit has the receiver cell ahead of cell 0 (see Tap spacing). The rows that are still open are listed in `signoff/pending`. The same benches with every wire capacitor of the line and the multiplexer doubled are in `doc/wire_loads.md`.

### Closed loop

The whole core in transistors (line, bias, DDA with its rail detector, pump with its self-starting reference, PFD, d2s, multiplexer, samplers, divider and the output path into 16 inverters) with the logic's RTL driving every control pin through ngspice's d_cosim and Icarus. The bench first runs the model's block runs at the corner, and the RTL's band search (under cocotb, against the model fitted to those runs) picks the band. The logic leaves reset at 0.2 ns, the bench forces that band through the register block and selects tap 8, and the sequencer enables the PFD, presets the band's fast end and releases the pump. The input phase steps by 30 ps 50 cycles after the latest planned pump release, and the last 32 cycles, 20 after the step, are held. No node inside the IP is seeded, and Cf starts from the pump's preset. Beside the loop deck the bench runs the detector path (both d2s, pfd, cp, Cf and dda) at the model's lock point with a 10 mV threshold draw on every device for 16 seeds, and the static phase error is the run's own mean plus the worst seed's offset.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band chosen by the RTL search on the model | 2 | 1 | 4 |  |
| Pump release (ns) | 31.52 | 32.79 | 31.51 |  |
| Span error of the first cycle after the pump release (ps) | −201.6 | −163.0 | −219.8 |  |
| The logic's `locked` at the end of the run | 1 | 1 | 1 | 1 |
| Peak span error after the 30 ps step (ps) | 3.86 | 2.02 | 3.81 |  |
| Worst span error over the last 32 cycles, lock_err_ps (ps) | 0.205 | 1.473 | 0.819 | ≤ 10 |
| Mean span error of the run over the last 32 cycles, spe_run_ps (ps) | −0.114 | −1.377 | −0.752 |  |
| Detector offset sigma over 16 seeds (ps) | 4.43 | 4.33 | 4.64 |  |
| Worst seed and its offset (ps) | 3, 9.23 | 3, 8.91 | 3, 10.17 |  |
| Static phase error with the worst seed, spe_ps (ps) | 9.12 | 7.53 | 9.42 | ≤ 10 (stretch ≤ 5) |
| Three sigma of the detector offset plus the run's mean, spe_3sigma_ps (ps) | 13.39 | 14.38 | 14.67 |  |
| Supply power in lock over the last 8 cycles, strobe running, power_mw (mW) | 1.517 | 1.182 | 2.138 | ≤ 2 at tt |
| Supply power while the pump's presets hold, power_preset_mw (mW) | 2.660 | 1.953 | 3.827 |  |
| refgate from the step to the end (%) | 0.003 | 0.010 | 0.000 | within 1 (R18) |
| Step response decay a cycle, loop / model | 0.206 / 0.197 | 0.132 / 0.146 | 0.214 / 0.229 |  |
| Bandwidth of the transistor loop from its step decay, loop_step_bw_mhz (MHz) | 52.7 | 33.6 | 54.7 | 30 to 60 |
| Bandwidth from the model's own step decay, model_step_bw_mhz (MHz) | 50.5 | 37.4 | 58.6 |  |
| Model against transistors after the step, model_err_pct (%) | 7.66 | 14.31 | 9.13 | ≤ 20 |
| Node shunt of the main run (GOhm) | 0.4 | 0.4 | 0.4 |  |

The whole loop with seed 14's draws on its detector path (`make loop-seed`, tt, by hand after the loop bench by hand on commit 52acd6e, with the d2s of design review R26) held −5.119 ps against that bench run's sum of 0.487 − 5.415 = −4.927 ps, so the sum is confirmed within the 1 ps of design review R19. The table is from the loop bench by hand with the PFD's stacked reset and Cref 25 fF (design review R39): tt on these circuits and this bench (2172 s on the clock), ss and ff on a copy of the tree with the same circuits, and the sign-off run on a clean clone of commit 9cd99be gave the same figures to the printed digits. The static phase error misses its 5 ps stretch row at every corner. The transistor loop's bandwidth is the −3 dB point of the sampled loop whose slowest pole decays as the response does after the step, within 2.3 % of decay·f_ref/2π; the model's −3 dB bandwidth bw_mhz below is taken from its small-signal G, and the model's own step decays faster than that G gives (design notes, Loop figures).

![Lock transient at tt](doc/plots/lock_transient.png)

![Step response of the transistor loop and the model at tt](doc/plots/step_response.png)

The plots are drawn by `make sim` (loop bench at tt by hand on commit 60426e7, with the same figures as the sign-off run's tt to the printed digits).

### Model

The model bench (`benches/model.py`) runs the block runs at the corner, then the model. The bandwidth is the −3 dB point of the sampled closed loop's phase transfer at the band the search picks, with the DDA's second-order response fitted with the core's load on vctrl and the pump's step read from a table of span errors through the PFD at the pump's common mode. Random jitter is an estimate: device noise from `.noise` at the lock bias points, each cell's sensitivity from small charge kicks in a transient, shaped by the loop. No transient carries noise. The figures below are from the model bench by hand at each corner on the tree with the PFD's stacked reset and Cref at 25 fF (design review R39), 838 to 880 CPU-s a corner, and the same to the printed digits in the sign-off run of commit 9cd99be.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Loop gain G a cycle at 1.2 / 1.6 / 2.0 GHz | 0.152 / 0.146 / 0.149 | 0.117 / 0.115 / 0.118 | 0.176 / 0.181 / 0.173 | |
| Bandwidth at 1.6 GHz, bw_mhz (MHz) | 41.3 | 32.1 | 51.4 | 30 to 60 |
| Bandwidth at 1.2 / 2.0 GHz (MHz) | 31.6 / 54.1 | 24.1 / 42.3 | 36.7 / 62.6 | |
| Lock from reset release, worst of 1.2, 1.6, 2.0 GHz and four start phases, lock_cycles | 288 | 272 | 280 | ≤ 400 |
| Random jitter at tap 15, 10 kHz to 800 MHz, rj_ps (ps rms, estimate) | 3.16 | 2.95 | 2.84 | ≤ 1.5 (open) |
| of it: line cells / DDA / replica bias / pump (ps rms) | 0.97 / 2.83 / 1.00 / 0.20 | 1.02 / 2.61 / 0.91 / 0.20 | 0.84 / 2.55 / 0.91 / 0.18 | |
| Peak span error after a 30 ps step (ps) | 3.55 | 2.19 | 4.67 | |
| Static span error in lock (ps) | −0.51 | −1.25 | −0.30 | |
| Pump step per ps of span error near zero (mV/ps) | 0.0312 | 0.0344 | 0.0363 | |
| capn − vctrl held by the pump's common-mode loop (mV) | −24.1 | −20.5 | −22.2 | |
| Rail trips at the pump's common mode, slow / fast side (mV of capp − capn) | −44 / +46 | −51 / +48 | −43 / +47 | |
| Fast preset at the pump's common mode (mV of capp − capn) | 46.4 | 48.9 | 40.9 | |

The loop bandwidth at 1.2 GHz is below 30 MHz at ss and above 60 MHz at 2.0 GHz at ff; the row is judged at 1.6 GHz. The pump's charge follows the clock frequency, so G holds within 5 % over the range at a corner, and the spread over corners comes from the line's gain and the pump's current. The model runs 1000 reference cycles in about 0.004 s. The DDA's output noise above the loop bandwidth dominates the jitter estimate, as design review R22 found; the shallower line gain that it calls for is not built. At the pump's common mode the fast preset no longer reaches the fast rail trip at ff, so the fast rail zone is lost (`preset-rail-placement` on `signoff/pending`).

### Logic

Figures from the logic bench (`benches/logic.py`, Icarus 13 with cocotb against the model with the typical parameters of `tests/cases/model_tt.json`) and the d_cosim check (`benches/cosim/check.py`), by hand with `signoff sim` (28 CPU-s) on parameters written from the model bench's tt block runs with the PFD's stacked reset and Cref 25 fF, and the same in the sign-off run of commit 9cd99be.

| Figure | Value | Limit |
|---|---|---|
| Cases | 20 | |
| Failing cases not listed as known misses, logic.failures | 0 | 0 |
| Listed known misses | 0 | |
| Outputs unknown after reset, logic.unknown_outputs | 0 | 0 |
| Lock from reset release at 1.2 / 1.6 / 2.0 GHz (reference cycles) | 288 worst | ≤ 400 |
| Pins at a wrong level through d_cosim, cosim.pin_errors | 0 of 165 checks | 0 |

The band search counts a sample with q8 high as not early and takes a detour through band 0's fast end after such a decision, so an input in the fast rail zone ends in cal_fail instead of harmonic restarts, and a third harmonic restart without a lock sets cal_fail (areastrobe design, section Logic). The case cal_fail_rail_zone passes with the typical parameters by a small margin: at the pump's common mode the fast preset reaches 46.4 mV against the fast rail trip at 46.0 mV (tt), so the fast rail zone is 0.4 mV wide, and at ff the preset stops short of the trip (`preset-rail-placement` on `signoff/pending`). A relock into the same band with `rail` high sets cal_fail only until 1024 clk_div4 cycles of lock with `rail` low have passed (design review R28). The planted fault `tests/faults/logic_lock_count.patch` (a lock count one short) is caught by logic.failures in the sign-off run.

### Band search on transistors

The `search` bench (`benches/search.py`) runs the band search on the whole core in transistors with the RTL through d_cosim, from reset release to the pump's release or cal_fail, at 1.2 GHz, tt and 28 C, where band 7's slow-end span lies within a PFD reset pulse below 2T (design review R38). Beside it the bench runs band 7 at the slow preset, entered from its middle, and prints that span over T, `early` and q8. The rows search_release_1g2_28c (a pump release) and search_cal_fail_1g2_28c (no cal_fail) hold the first. `make slow-end` runs the slow preset run over tt, ss and ff, 0.665 and 0.735 V and 0 to 105 C (table in the design notes, section Logic).

### Logic through OpenROAD

`flow/run.sh` drives OpenROAD-flow-scripts' asap7 platform on `rtl/` with `flow/config.mk` and `flow/constraint.sdc` (clk_div4 at 500 MHz, 5 % derate on late and early paths, slow and fast corners). The `flow` bench runs it and reads the router's violations and each corner's worst slack from the flow's reports (`flow/corners.tcl` writes the slack of each corner from the final database and SPEF).

| Figure | Value | Limit |
|---|---|---|
| Router violations after detailed routing, route_violations | 0 | 0 |
| Setup / hold slack at the slow corner (ns) | 0.949 / 0.064 | ≥ 0 |
| Setup / hold slack at the fast corner (ns) | 1.423 / 0.016 | ≥ 0 |
| Cells after synthesis | 1229 (169 um²) | |

Figures from `python3 benches/flow.py` by hand (517 CPU-s, 4 minutes on the clock), and the same to the printed digits in the sign-off run on a clean clone of commit 51fe64f (SIGNOFF OPEN, 38 of 39 spec items, faults 4 of 4 caught, 66 minutes 41 seconds). The planted fault `tests/faults/flow_period_in_ns.patch` writes the clock period in ns where the asap7 SDC counts in ps.

### Line and bias

The `line` bench runs dda, rbias, the line (receiver and 18 cells) and every tap load of the core, with the pump's common-mode loop replaced by bench sources and capn held at vctrl. Each band is swept between the control values where `rail` trips.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band 0 span at the fast rail trip, span_fast (ps) | 413.5 | 458.3 | 333.6 | ≤ 500 |
| Band 7 span at the slow rail trip, span_slow (ps) | 1252.6 | 1100.6 | 1121.3 | ≥ 833.3 |
| Least overlap of adjacent bands (%) | 93.3 | 92.5 | 92.0 | ≥ 10 |
| Widest step between band mid-points (%) | 7.2 | 5.7 | 9.0 |  |
| capp − capn where `rail` trips, slow / fast (mV) | −48 / 50 | −53 / 49 | −47 / 51 |  |
| Lock band (T nearest the middle of its range) | 1 | 1 | 4 |  |
| Span slope against vctrl at the lock band (ps/mV) | 4.78 | 3.58 | 5.17 |  |
| Span move as the multiplexer code steps, span_code_move (ps) | 0.38 | 0.28 | 0.43 | ≤ 0.5 (R8) |
| Line, bias and DDA power at the lock band (mW) | 1.04 | 0.85 | 1.52 |  |

![Tuning curves of the eight bands at tt](doc/plots/tuning_curves.png)

### Tap spacing

The `mismatch` bench (`benches/mismatch.py`) runs the line, rbias, the DDA and the multiplexer with a 10 mV threshold draw on each of their 3432 devices for 16 seeds at tt, in the band and at the lock point that the loop bench takes. Each seed's span is set where its loop would hold it, T plus that seed's detector-path offset from the loop's own detector run, and sel then steps through 0 to 15 with the clock running. Each tap is measured at the multiplexer's output against k·T/16 behind tap 0 (areastrobe design, section Tap spacing bench).

| Figure | tt | Limit |
|---|---|---|
| Worst deviation of a tap from k·T/16 over 16 seeds, tap_dev_ps (ps) | 7.71 (seed 16, tap 15) | ≤ 8 |
| Worst deviation of the nominal line (ps) | 1.01 | |
| Span error held by seed 16's loop (ps) | −5.13 | |
| Cell delay, mean / sigma (ps) | 39.02 / 0.85 | |
| Tap 15 pulse-width distortion, mean / sigma over seeds (% of T) | −0.93 / 0.86 | |
| Tap 15 pulse-width distortion, mean in magnitude plus three sigma (% of T) | 3.50 | |

The row is met by 0.29 ps. Cell 0 first took the CMOS clock, whose crossing sits at half the supply where every other cell's input crosses near vdd − 0.2 V, so code 0 passed the multiplexer about 1.1 ps later than the other codes and the row missed by 0.06 ps. A receiver cell now takes the clock and drives cell 0, at 0.03 mW more in the line; the detector path's offsets moved with t0's new edge, and seed 16's loop now holds its span 5.13 ps short (design notes, Tap spacing bench). With the wire doubled the row reads 8.41 ps and is missed (`doc/wire_loads.md`, pending as wire-load-tap_spacing).

### Supply ripple

The `ripple` bench holds the capacitor voltage at the lock point and runs the line and bias with the DDA, replica bias and cells live, with 20 mV peak ripple on VDD. The jitter is the peak-to-peak time interval error at tap 15 against the clean input over whole ripple periods after the start-up. The bench takes the band whose cell delay at the middle of the control range lies nearest T/16, which is band 1 at tt, where the search picks band 2 (Closed loop); at ss and ff the two agree, on bands 1 and 4.

| Figure | tt, band 1 | ss, band 1 | ff, band 4 | Limit |
|---|---|---|---|---|
| Deterministic jitter at 50 MHz, dj50_ps (ps pp) | 4.55 | 5.14 | 9.47 | ≤ 12 (stretch ≤ 6) |
| Deterministic jitter at 300 MHz, dj300_ps (ps pp) | 8.43 | 9.91 | 10.02 | ≤ 12 (stretch ≤ 6) |
| Jitter with no ripple, quiet_dj_ps (ps pp) | 0.54 | 1.53 | 0.07 |  |
| vbn ripple at 50 / 300 MHz (mV pp) | 0.26 / 1.51 | 1.65 / 2.74 | 0.17 / 1.20 |  |
| Swing ripple at 50 / 300 MHz (mV pp) | 0.07 / 0.79 | 0.26 / 1.32 | 0.13 / 0.62 |  |

The stretch rows are missed at 300 MHz at every corner and at 50 MHz at ff. In band 2, the band that the search picks at tt, the 50 MHz stretch row is missed as well: the same bench with its band forced to 2 read dj50_ps 6.31 ps and dj300_ps 8.86 ps at tt (by hand on a copy of commit 19f31e9, not a sign-off run).

### Blocks

| Bench | Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| cp | Clock cycles from a supply ramp until Icp holds within 2 %, no seed | 14 | 17 | 12 | ≤ 40 (R17) |
| cp | Settling to 1 % from the deck's operating point (ns) | 14.23 | 17.45 | 13.36 | ≤ 20 (R18) |
| cp | Pump current at 1.6 GHz, UP / DN (uA) | 7.60 / 7.60 | 10.92 / 10.90 | 5.78 / 5.78 |  |
| cp | Change of capp − capn a ps of pulse (mV/ps) | 0.0303 | 0.0339 | 0.0325 |  |
| cp | Worst preset level error (% of the control range) | 3.7 | 4.7 | 3.0 | ≤ 5 (R12) |
| cp | Gain sigma / worst over 16 seeds (%) | 4.5 / −10.5 | | | |
| cp | UP and DN both 45 ps, sigma / worst over 16 seeds (ps) | 1.61 / −2.67 | | | |
| dda | Least and largest trip over 16 seeds, capn at vctrl (mV of capp − capn) | 41 / 59 | 43 / 59 | 40 / 61 | ≥ 37 / ≤ 63.5 (R21) |
| dda | Trip sigma, slow / fast side (mV) | 3.3 / 4.0 | 4.3 / 4.0 | 3.2 / 3.8 |  |
| dda | Output noise 45 to 800 MHz (mV rms) | 0.60 | 0.78 | 0.50 |  |
| pfd | Pairing errors at 0.9 T and 1.1 T, both edge orders | 0 | 0 | 0 | 0 (R2) |
| pfd | `early` errors at T ∓ 20 ps | 0 | 0 | 0 | 0 (R3) |
| pfd | Reset pulse (ps) | 50.1 | 68.3 | 39.6 |  |
| timing | Sampling instant after t0, latest, with the worst sampler shift (% of T) | 13.6 | 18.2 | 10.8 | ≤ 20 (R5) |
| timing | Sampling instant after t0, earliest, with the worst sampler shift (% of T) | 7.8 | 10.6 | 6.1 | ≥ 5 (R5) |
| timing | d2s rise delay sigma / worst ref−fb pair over 16 seeds (ps) | 1.63 / 4.45 | 1.90 / 5.25 | 1.40 / 3.91 |  |
| output | Shortest strobe pulse as oe and sel change (ps) | 303.3 | 301.0 | 305.0 | ≥ 281.25 (R7) |
| output | Duty step a code (% of T) | 0.63 | 0.69 | 0.63 |  |
| output | Duty range about code 16 (% of T) | −10.1 / +9.3 | −11.6 / +9.7 | −9.9 / +9.5 | ±9 (R14) |
| output | Averager time constant (ns) | 97.3 | 141.1 | 62.1 | ≥ 60 (R16) |

The planted fault `tests/faults/cp_sink_count.patch` (the pump's reference sink at a quarter of its fins) takes bw_mhz to 127.0 MHz at tt and 169.9 MHz at ff, and at ss the model bench stops on its check that the pump's reference has settled, so loop_bandwidth gives an error there; the sign-off run of commit 9cd99be counts only a move from pass to fail, so the fault is open on `signoff/pending`. The planted fault `tests/faults/obuf_latch_phase.patch` (obuf's enable latch on the wrong clock phases) took the shortest strobe pulse as sel steps 3 to 4 from about 309 ps to 23 to 38 ps (`signoff sim` of the output bench on a patched copy, by hand when the fault was added in commit 4d2b89a), and the sign-off run catches it on strobe_pulse_sel_3_4.

### Duty trim

The `dcc` bench (`benches/dcc.py`) runs the output path from the multiplexer to the comparator on transistors, with a 10 mV threshold draw on every device for six seeds, and the project's RTL, under cocotb, trims the code on the comparator's decisions, each taken from a transistor run at the code and swap. The input duties are 45, 50 and 55 %, the outer two widened to 41.50 and 58.50 % by the line's pulse-width distortion at tap 15 that the mismatch bench measures (3.50 % of T), and the duty is measured on transistors at the final code (areastrobe design, section Duty trim bench).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Worst distance of the trimmed duty from 50 %, duty_err_pct (%) | 0.617 | 0.766 | 0.534 | ≤ 1.5 |
| Worst trim (seed, input duty at the tap, code) | 31, 58.50 %, 1 | 32, 41.50 %, 31 | 34, 41.50 %, 28 | |
| Trims that voted before the averager settled or did not finish | 0 | 0 | 0 | 0 |
| Trims that ended a search at code 0 or 31 (the logic's dcc_fail), of 18 | 5 | 5 | 3 | |

With the measured distortion the outer inputs need the ends of the code range: at ss five trims of 18 end a search at code 0 or 31, and every trimmed duty still lies within 0.77 % of 50 %.

### Doubled wire loads

Nothing analog is drawn on this kit, so every wire capacitor on the line's and the multiplexer's nets (`{0.15f*wire_scale}`) was doubled instead, and every bench that sees those nets ran again at tt, ss and ff (`make wires`, commit 81985e1; the 1x figures are the sign-off run's). `doc/wire_loads.md`, written by `make wire-report`, holds every margin at both scales and the runs that made them. Two rows met at 1x are missed at 2x and stand on `signoff/pending`: span_code_move (0.714 ps at tt and 0.503 ps at ff against 0.5) and tap_spacing (8.41 ps against 8). At 2x the loop's search picks band 1 at tt where it picks band 2 at 1x, and every other row keeps its verdict.

### Simulator rate and bench cost

CPU seconds of each bench at each corner, as the benches print them, from the sign-off run on commit 8699860. Every ngspice run is one thread with KLU. The whole loop with the logic costs 5.1 to 5.6 CPU-seconds a simulated cycle and the line 3.9 to 4.3.

| Bench | tt | ss | ff | Time-out (minutes) |
|---|---|---|---|---|
| loop (main run + model block runs + detector path with 16 seeds) | 858 + 297 + 442 | 793 + 271 + 449 | 877 + 306 + 420 | 100 |
| mismatch (model block runs, detector path and line with 16 seeds, tt only) | 4161 | | | 90 |
| line | 675 | 619 | 773 | 90 |
| ripple | 534 | 522 | 558 | 60 |
| dcc | 602 | 587 | 578 | 75 |
| model (block runs, noise estimate, cocotb lock) | 359 | 332 | 367 | 75 |
| cp (16 seeds at tt) | 396 | 92 | 98 | 75 |
| timing (16 seeds) | 244 | 238 | 241 | 75 |
| output | 207 | 184 | 190 | 75 |
| pfd | 83 | 81 | 85 | 75 |
| dda (16 seeds at every corner) | 75 | 36 | 133 | 75 |
| logic, cosim | 8, 1 | | | 20, 5 |

The benches add up to 17772 CPU-seconds (296 CPU-minutes). The sign-off run took 47 minutes 55 seconds on the clock on 8 cores, the unit tests and the three planted faults included (spec 2495 s, faults 363 s), with no other simulation on the machine. The run before it (commit 0bc78ec) took 60 minutes 17 seconds with one ngspice run of other work beside it for part of the time; the benches then printed 19357 CPU-seconds, so the machine's load, not the receiver, sets most of the difference. The doubled-wire runs of `make wires` (22 runs on commit 81985e1) printed 14168 CPU-seconds as cpu_s, the loop bench's main runs alone counted there (`doc/wire_loads.md`).

## Using it

- **Power-up.** Hold reset until VDD has been within 0.665 to 0.735 V for at least 2 µs, with the forwarded clock running for at least the last 0.1 µs of it. From the end of a 20 ns supply ramp the swing and vbn come within 1 mV of their final values in 1161 / 751 / 1020 ns at tt / ss / ff (`startup` bench by hand with `signoff sim`, and the same in the sign-off run of commit 9cd99be; schematic, logic in reset and clocks static, about 230 CPU-s a corner; row startup_settle holds it to 2 µs), mostly the DDA's reference charging its 1.5 pF capacitor, and the pump's reference then needs at most 17 clk_div4 cycles of a running clock, 57 ns at 1.2 GHz (cp bench). The search and lock take about 0.2 µs from reset release and decide on the swing, and lock_time is counted from reset release.
- **Clock and enable.** The forwarded clock must run whenever `en` is set. Clear `en` before the clock stops, and set it again once the clock runs. The PFD keeps the pairing of edges that it takes when it is enabled, so a clock that stops under a running loop can leave it pairing each tap 16 edge with its own tap 0 edge, which drives the line to its fast end until a loss of lock and a new search recover it.

## Running it

Two commands do all the set-up and work on a fresh machine of this kind (Debian with ngspice 45, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT` and the `signoff` tool installed):

| Command | What it does |
|---|---|
| `make sim` | The main job: installs the Python packages, then runs the typical-corner closed loop on transistors and the line's tuning curves, prints their figures and draws their plots in `doc/plots/` (on commit 60426e7 by hand, the loop bench's main run took 991 CPU-s and the line's five-point run 1509 CPU-s) |
| `make test` | What CI runs (`.ci/run` installs make, ngspice and iverilog where they are missing, then calls it): installs the Python packages, runs the unit tests, then `signoff run -j N signoff/areastrobe.toml` with N one and a half times the machine's cores, every bench at tt, ss and ff, the longest single decks at full priority (design notes, Sign-off runs) |

`make -j2 wires WIRE_SCALE=2` runs every bench that sees the line's or the multiplexer's nets at tt, ss and ff with the wire doubled, one `signoff sim` a bench and corner in `build/wires/2x` (about 14000 CPU-seconds), and `make wire-report WIRE_BASELINE=…` writes `doc/wire_loads.md` from a 1x table, from `make wires WIRE_SCALE=1` or from a sign-off run through `python3 -m areastrobe.wires collect-signoff`.

`make loop-seed` runs the whole loop at tt with the detector's worst seed drawn on the detector path, after a tt loop run by hand (`AREASTROBE_CORNER=tt python3 benches/loop.py`), started by the logic with no step, and prints its mean span error against the sum that the loop bench gave for that seed.

The project needs these tools, all on PATH: ngspice 45 with OSDI (the kit's BSIM-CMG is loaded from `$PDK_ROOT/asap7/models/osdi`) and its Icarus link for d_cosim, Icarus Verilog, Python 3.11 with NumPy, SciPy, numba, matplotlib, pytest and cocotb, and `signoff`, the project's sign-off tool. signoff runs the benches listed in `signoff/areastrobe.toml` at each corner of the locked limits and holds every figure to the areastrobe specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of open rows and unbuilt parts, which CI prints.

The loop and line decks start from their operating point, solved with KLU and a shunt of 0.3 to 2 GOhm on every node (`rshunt`). Without the shunt the MOS capacitors' internal nodes leave the operating point near singular. The line and loop benches try 0.4, 0.3, 0.5, 1 and 2 GOhm in turn, and the loop bench prints the one that converged (`shunt_gohm`). No deck seeds or forces a node inside the IP. In the loop decks the logic holds the pump's preset at the operating point, which sets the floating capacitor Cf; block benches that hold Cf as a bench part start its plates from an initial condition, because it has no DC path.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | One block a file; `line.sp` and `core.sp` are the parents |
| `rtl/` | The logic in SystemVerilog, top `areastrobe_logic` |
| `flow/` | The OpenROAD flow of the logic: configuration, SDC, run script and the corner slack report |
| `model/` | Edge-by-edge loop model, its block runs, the sampled-loop analysis and the random jitter estimate |
| `benches/` | Python benches that write and run ngspice decks; `cosim/` runs the logic inside ngspice through d_cosim; `behavioural/` holds the bench-only stand-ins used to close the loop first |
| `areastrobe/` | ngspice runner, deck pieces, measurement, mismatch, detector path, cocotb runner and plotting code |
| `sizing/` | Scripts that sweep the kit, and the tables they write |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Design description (`design.md`), design review (`design_review.rst`), notes of the failures met (`notes.md`), the doubled-wire report (`wire_loads.md`, generated), plots |
| `tests/` | Unit tests; `logic/` holds the cocotb cases and the reset test, `faults/` the planted faults, `cases/` the typical model parameters that the logic bench uses (written by `python3 benches/model.py --write-case tests/cases/model_tt.json`) |

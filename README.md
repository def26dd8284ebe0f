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

Every transistor figure below is from the schematic (no layout is drawn yet), simulated in ngspice 45 with the kit's BSIM-CMG models at the corners of the locked limits (tt: 0.70 V, 25 C; ss: 0.665 V, 105 C; ff: 0.735 V, 0 C). Model figures come from the model with parameters that its bench measured on the schematic at the same corner. Unless a table says otherwise, its figures are from the sign-off run (`.ci/run`) on a clean clone of commit 0bc78ec with an empty HOME, which ended SIGNOFF OPEN (32 of 39 spec items passed, every failure on `signoff/pending`, faults 3 of 3 caught). The circuits are those of the sign-off run of commit 751c195, and the figures that we compared between the two runs (spe_ps, lock_err_ps, power_mw, model_err_pct, bw_mhz, rj_ps, lock_cycles, span_fast_ps, span_code_move_ps, dj50_ps and dj300_ps at every corner) agree to the printed digits. The duty trim's figures differ, because its outer inputs are now widened by the measured distortion. The rows that are still open are listed in `signoff/pending`.

### Closed loop

The whole core in transistors (line, bias, DDA with its rail detector, pump with its self-starting reference, PFD, d2s, multiplexer, samplers, divider and the output path into 16 inverters) with the logic's RTL driving every control pin through ngspice's d_cosim and Icarus. The bench first runs the model's block runs at the corner, and the RTL's band search (under cocotb, against the model fitted to those runs) picks the band. The logic leaves reset at 0.2 ns, the bench forces that band through the register block and selects tap 8, and the sequencer enables the PFD, presets the band's fast end and releases the pump. The input phase steps by 30 ps 50 cycles after the latest planned pump release, and the last 32 cycles, 20 after the step, are held. No node inside the IP is seeded, and Cf starts from the pump's preset. Beside the loop deck the bench runs the detector path (both d2s, pfd, cp, Cf and dda) at the model's lock point with a 10 mV threshold draw on every device for 16 seeds, and the static phase error is the run's own mean plus the worst seed's offset.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band chosen by the RTL search on the model | 2 | 1 | 4 |  |
| Pump release (ns) | 31.50 | 32.77 | 31.48 |  |
| Span error of the first cycle after the pump release (ps) | −201.8 | −162.7 | −219.2 |  |
| The logic's `locked` at the end of the run | 1 | 1 | 1 | 1 |
| Peak span error after the 30 ps step (ps) | 4.36 | 2.91 | 4.36 |  |
| Worst span error over the last 32 cycles, lock_err_ps (ps) | 0.635 | 0.351 | 0.353 | ≤ 10 |
| Mean span error of the run over the last 32 cycles, spe_run_ps (ps) | 0.499 | −0.253 | −0.294 |  |
| Detector offset sigma over 16 seeds (ps) | 2.96 | 3.25 | 2.94 |  |
| Worst seed and its offset (ps) | 14, −5.56 | 14, −6.84 | 14, −5.83 |  |
| Static phase error with the worst seed, spe_ps (ps) | 5.06 | 7.09 | 6.13 | ≤ 10 (stretch ≤ 5) |
| Three sigma of the detector offset plus the run's mean, spe_3sigma_ps (ps) | 9.39 | 9.99 | 9.13 |  |
| Supply power in lock over the last 8 cycles, strobe running, power_mw (mW) | 1.466 | 1.139 | 2.068 | ≤ 2 at tt |
| Supply power while the pump's presets hold, power_preset_mw (mW) | 2.590 | 1.897 | 3.727 |  |
| refgate from the step to the end (%) | 0.004 | 0.017 | −0.001 | within 1 (R18) |
| Step response decay a cycle, loop / model | 0.204 / 0.202 | 0.116 / 0.145 | 0.238 / 0.259 |  |
| Bandwidth from the step response, loop / model (MHz) | 53.8 / 53.3 | 30.5 / 38.3 | 61.6 / 67.0 |  |
| Model against transistors after the step, model_err_pct (%) | 6.16 | 17.06 | 7.97 | ≤ 20 |
| Node shunt of the main run (GOhm) | 0.4 | 0.4 | 0.5 |  |

The whole loop with seed 14's draws on its detector path (`make loop-seed`, tt, by hand after the loop bench by hand on commit 52acd6e, with the d2s of design review R26) held −5.119 ps against that bench run's sum of 0.487 − 5.415 = −4.927 ps, so the sum is confirmed within the 1 ps of design review R19. The static phase error misses its 5 ps stretch row at every corner. The bandwidths from the step response are read from each response's decay over the cycles after the step, so they differ from the model's −3 dB bandwidth below.

![Lock transient at tt](doc/plots/lock_transient.png)

![Step response of the transistor loop and the model at tt](doc/plots/step_response.png)

The plots are drawn by `make sim` (loop bench at tt by hand on commit 60426e7, with the same figures as the sign-off run's tt to the printed digits).

### Model

The model bench (`benches/model.py`) runs the block runs at the corner, then the model. The bandwidth is the −3 dB point of the sampled closed loop's phase transfer at the band the search picks, with the DDA's second-order response fitted with the core's load on vctrl and the pump's step read from a table of span errors through the PFD at the pump's common mode. Random jitter is an estimate: device noise from `.noise` at the lock bias points, each cell's sensitivity from small charge kicks in a transient, shaped by the loop. No transient carries noise.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Loop gain G a cycle at 1.2 / 1.6 / 2.0 GHz | 0.158 / 0.151 / 0.152 | 0.115 / 0.114 / 0.118 | 0.201 / 0.198 / 0.191 | |
| Bandwidth at 1.6 GHz, bw_mhz (MHz) | 42.7 | 31.8 | 57.1 | 30 to 60 |
| Bandwidth at 1.2 / 2.0 GHz (MHz) | 33.0 / 55.2 | 23.7 / 42.6 | 42.5 / 70.3 | |
| Lock from reset release, worst of 1.2, 1.6, 2.0 GHz and four start phases, lock_cycles | 304 | 272 | 280 | ≤ 400 |
| Random jitter at tap 15, 10 kHz to 800 MHz, rj_ps (ps rms, estimate) | 3.17 | 2.94 | 2.85 | ≤ 1.5 (open) |
| of it: line cells / DDA / replica bias / pump (ps rms) | 0.98 / 2.84 / 1.01 / 0.18 | 1.02 / 2.60 / 0.90 / 0.17 | 0.85 / 2.56 / 0.92 / 0.17 | |
| Peak span error after a 30 ps step (ps) | 4.35 | 3.34 | 5.27 | |
| Static span error in lock (ps) | 0.36 | −0.01 | 0.23 | |
| Pump step per ps of span error near zero (mV/ps) | 0.0315 | 0.0337 | 0.0393 | |
| capn − vctrl held by the pump's common-mode loop (mV) | −34.5 | −23.5 | −34.3 | |
| Rail trips at the pump's common mode, slow / fast side (mV of capp − capn) | −43 / +45 | −50 / +48 | −41 / +45 | |
| Fast preset at the pump's common mode (mV of capp − capn) | 45.5 | 48.6 | 39.9 | |

The loop bandwidth at 1.2 GHz is below 30 MHz at ss and above 60 MHz at 2.0 GHz at ff; the row is judged at 1.6 GHz. The pump's charge follows the clock frequency, so G holds within 5 % over the range at a corner, and the spread over corners comes from the line's gain and the pump's current. The model runs 1000 reference cycles in about 0.004 s. The DDA's output noise above the loop bandwidth dominates the jitter estimate, as design review R22 found; the shallower line gain that it calls for is not built. At the pump's common mode the fast preset no longer reaches the fast rail trip at ff, so the fast rail zone is lost (`preset-rail-placement` on `signoff/pending`).

### Logic

Figures from the logic bench (`benches/logic.py`, Icarus 13 with cocotb against the model with the typical parameters of `tests/cases/model_tt.json`) and the d_cosim check (`benches/cosim/check.py`).

| Figure | Value | Limit |
|---|---|---|
| Cases | 17 | |
| Failing cases not listed as known misses, logic.failures | 0 | 0 |
| Listed known misses | 1 (cal_fail_rail_zone) | |
| Outputs unknown after reset, logic.unknown_outputs | 0 | 0 |
| Lock from reset release at 1.2 / 1.6 / 2.0 GHz (reference cycles) | 304 worst | ≤ 400 |
| Pins at a wrong level through d_cosim, cosim.pin_errors | 0 of 165 checks | 0 |

The band search counts a sample with q8 high as not early and takes a detour through band 0's fast end after such a decision, so an input in the fast rail zone ends in cal_fail instead of harmonic restarts, and a third harmonic restart without a lock sets cal_fail (areastrobe design, section Logic). The case cal_fail_rail_zone is a listed miss: with the presets measured at the pump's common mode the fast preset stops short of the fast rail trip, so no input reaches that zone. A relock into the same band with `rail` high sets cal_fail only until 1024 clk_div4 cycles of lock with `rail` low have passed (design review R28). The planted fault `tests/faults/logic_lock_count.patch` (a lock count one short) is caught by logic.failures in the sign-off run.

### Line and bias

The `line` bench runs dda, rbias, the 18-cell line and every tap load of the core, with the pump's common-mode loop replaced by bench sources and capn held at vctrl. Each band is swept between the control values where `rail` trips.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band 0 span at the fast rail trip, span_fast (ps) | 414.1 | 459.4 | 333.9 | ≤ 500 |
| Band 7 span at the slow rail trip, span_slow (ps) | 1252.9 | 1101.3 | 1121.6 | ≥ 833.3 |
| Least overlap of adjacent bands (%) | 93.3 | 92.5 | 92.0 | ≥ 10 |
| Widest step between band mid-points (%) | 7.2 | 5.7 | 9.0 |  |
| capp − capn where `rail` trips, slow / fast (mV) | −48 / 50 | −53 / 49 | −47 / 51 |  |
| Lock band (T nearest the middle of its range) | 1 | 1 | 4 |  |
| Span slope against vctrl at the lock band (ps/mV) | 4.78 | 3.58 | 5.17 |  |
| Span move as the multiplexer code steps, span_code_move (ps) | 0.34 | 0.21 | 0.37 | ≤ 0.5 (R8) |
| Line, bias and DDA power at the lock band (mW) | 1.01 | 0.82 | 1.48 |  |

![Tuning curves of the eight bands at tt](doc/plots/tuning_curves.png)

### Tap spacing

The `mismatch` bench (`benches/mismatch.py`) runs the line, rbias, the DDA and the multiplexer with a 10 mV threshold draw on each of their 3306 devices for 16 seeds at tt, in the band and at the lock point that the loop bench takes. Each seed's span is set where its loop would hold it, T plus that seed's detector-path offset from the loop's own detector run, and sel then steps through 0 to 15 with the clock running. Each tap is measured at the multiplexer's output against k·T/16 behind tap 0 (areastrobe design, section Tap spacing bench).

| Figure | tt | Limit |
|---|---|---|
| Worst deviation of a tap from k·T/16 over 16 seeds, tap_dev_ps (ps) | 8.06 (seed 16, tap 15) | ≤ 8 |
| Worst deviation of the nominal line (ps) | 1.83 | |
| Span error held by seed 16's loop (ps) | −4.40 | |
| Cell delay, mean / sigma (ps) | 39.05 / 0.85 | |
| Tap 15 pulse-width distortion, mean / sigma over seeds (% of T) | −1.00 / 0.82 | |
| Tap 15 pulse-width distortion, mean in magnitude plus three sigma (% of T) | 3.45 | |

The row misses by 0.06 ps and stays on `signoff/pending`. Code 0 passes the multiplexer about 1.1 ps later than the other codes in every seed, because cell 0 takes the CMOS clock and t0's edges have a shape of their own, and seed 16's loop holds its span 4.40 ps short.

### Supply ripple

The `ripple` bench holds the capacitor voltage at the lock point and runs the line and bias with the DDA, replica bias and cells live, with 20 mV peak ripple on VDD. The jitter is the peak-to-peak time interval error at tap 15 against the clean input over whole ripple periods after the start-up.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Deterministic jitter at 50 MHz, dj50_ps (ps pp) | 4.67 | 5.38 | 9.27 | ≤ 12 (stretch ≤ 6) |
| Deterministic jitter at 300 MHz, dj300_ps (ps pp) | 8.32 | 9.79 | 9.80 | ≤ 12 (stretch ≤ 6) |
| Jitter with no ripple, quiet_dj_ps (ps pp) | 0.43 | 1.21 | 0.07 |  |
| vbn ripple at 50 / 300 MHz (mV pp) | 0.25 / 1.45 | 1.66 / 2.67 | 0.17 / 1.16 |  |
| Swing ripple at 50 / 300 MHz (mV pp) | 0.07 / 0.79 | 0.26 / 1.31 | 0.13 / 0.62 |  |

The stretch rows are missed at 300 MHz at every corner and at 50 MHz at ff.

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
| timing | Sampling instant after t0, latest, with the worst sampler shift (% of T) | 13.9 | 18.7 | 10.9 | ≤ 20 (R5) |
| timing | Sampling instant after t0, earliest, with the worst sampler shift (% of T) | 7.8 | 10.7 | 6.2 | ≥ 5 (R5) |
| timing | d2s rise delay sigma / worst ref−fb pair over 16 seeds (ps) | 1.73 / 4.77 | 1.98 / 5.42 | 1.47 / 4.08 |  |
| output | Shortest strobe pulse as oe and sel change (ps) | 303.0 | 300.4 | 305.7 | ≥ 281.25 (R7) |
| output | Duty step a code (% of T) | 0.63 | 0.69 | 0.63 |  |
| output | Duty range about code 16 (% of T) | −10.1 / +9.3 | −11.7 / +9.7 | −10.0 / +9.4 | ±9 (R14) |
| output | Averager time constant (ns) | 97.3 | 141.1 | 62.1 | ≥ 60 (R16) |

The planted fault `tests/faults/cp_sink_count.patch` (the pump's reference sink at a quarter of its fins) takes bw_mhz to 119.1 / 54.5 / 157.1 MHz at tt / ss / ff (model bench by hand on a patched copy of commit dd3e19e), and the sign-off run catches it on loop_bandwidth. The planted fault `tests/faults/obuf_latch_phase.patch` (obuf's enable latch on the wrong clock phases) took the shortest strobe pulse as sel steps 3 to 4 from about 309 ps to 23 to 38 ps (`signoff sim` of the output bench on a patched copy, by hand when the fault was added in commit 4d2b89a), and the sign-off run catches it on strobe_pulse_sel_3_4.

### Duty trim

The `dcc` bench (`benches/dcc.py`) runs the output path from the multiplexer to the comparator on transistors, with a 10 mV threshold draw on every device for six seeds, and the project's RTL, under cocotb, trims the code on the comparator's decisions, each taken from a transistor run at the code and swap. The input duties are 45, 50 and 55 %, the outer two widened to 41.55 and 58.45 % by the line's pulse-width distortion at tap 15 that the mismatch bench measures (3.45 % of T), and the duty is measured on transistors at the final code (areastrobe design, section Duty trim bench).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Worst distance of the trimmed duty from 50 %, duty_err_pct (%) | 0.653 | 0.708 | 0.466 | ≤ 1.5 |
| Worst trim (seed, input duty at the tap, code) | 31, 58.45 %, 1 | 32, 41.55 %, 31 | 34, 41.55 %, 28 | |
| Trims that voted before the averager settled or did not finish | 0 | 0 | 0 | 0 |
| Trims that ended a search at code 0 or 31 (the logic's dcc_fail), of 18 | 5 | 5 | 3 | |

With the measured distortion the outer inputs need the ends of the code range: at ss four of the six trims of the 41.55 % input end on code 31, and every trimmed duty still lies within 0.71 % of 50 %.

### Simulator rate and bench cost

CPU seconds of each bench at each corner, as the benches print them, from the sign-off run on commit 0bc78ec. Every ngspice run is one thread with KLU. The whole loop with the logic costs 5.6 to 6.4 CPU-seconds a simulated cycle and the line 4.1 to 4.5, about a fifth more than in the sign-off run of commit 751c195 on the same circuits, because more runs shared the cores.

| Bench | tt | ss | ff | Time-out (minutes) |
|---|---|---|---|---|
| loop (main run + model block runs + detector path with 16 seeds) | 904 + 347 + 476 | 868 + 291 + 471 | 998 + 313 + 446 | 100 |
| mismatch (model block runs, detector path and line with 16 seeds, tt only) | 4578 | | | 90 |
| line | 709 | 648 | 765 | 90 |
| ripple | 565 | 539 | 602 | 60 |
| dcc | 645 | 695 | 664 | 75 |
| model (block runs, noise estimate, cocotb lock) | 443 | 415 | 435 | 75 |
| cp (16 seeds at tt) | 427 | 97 | 109 | 75 |
| timing (16 seeds) | 247 | 245 | 250 | 75 |
| output | 220 | 192 | 198 | 75 |
| pfd | 91 | 89 | 84 | 75 |
| dda (16 seeds at every corner) | 93 | 42 | 143 | 75 |
| logic, cosim | 9, 1 | | | 20, 5 |

The benches add up to 19357 CPU-seconds (323 CPU-minutes). The sign-off run took 60 minutes 17 seconds on the clock on 8 cores, the unit tests and the three planted faults included (spec 3097 s, faults 504 s), over the hour that we aim for. One ngspice run of the doubled-wire work ran beside it for part of the time. The mismatch bench at tt was the last to finish: its 17 code runs take three processes at once after the detector path, and it is listed after the loop bench. signoff runs it at tt alone, because its only row is judged there.

## Running it

Two commands do all the set-up and work on a fresh machine of this kind (Debian with ngspice 45, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT` and the `signoff` tool installed):

| Command | What it does |
|---|---|
| `make sim` | The main job: installs the Python packages, then runs the typical-corner closed loop on transistors and the line's tuning curves, prints their figures and draws their plots in `doc/plots/` (on commit 60426e7 by hand, the loop bench's main run took 991 CPU-s and the line's five-point run 1509 CPU-s) |
| `make test` | What CI runs (`.ci/run` installs make, ngspice and iverilog where they are missing, then calls it): installs the Python packages, runs the unit tests, then `signoff run signoff/areastrobe.toml`, every bench at tt, ss and ff |

`make loop-seed` runs the whole loop at tt with the detector's worst seed drawn on the detector path, after a tt loop run by hand (`AREASTROBE_CORNER=tt python3 benches/loop.py`), started by the logic with no step, and prints its mean span error against the sum that the loop bench gave for that seed.

The project needs these tools, all on PATH: ngspice 45 with OSDI (the kit's BSIM-CMG is loaded from `$PDK_ROOT/asap7/models/osdi`) and its Icarus link for d_cosim, Icarus Verilog, Python 3.11 with NumPy, SciPy, numba, matplotlib, pytest and cocotb, and `signoff`, the project's sign-off tool. signoff runs the benches listed in `signoff/areastrobe.toml` at each corner of the locked limits and holds every figure to the areastrobe specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of open rows and unbuilt parts, which CI prints.

The loop and line decks start from their operating point, solved with KLU and a shunt of 0.3 to 2 GOhm on every node (`rshunt`). Without the shunt the MOS capacitors' internal nodes leave the operating point near singular. The line and loop benches try 0.4, 0.3, 0.5, 1 and 2 GOhm in turn, and the loop bench prints the one that converged (`shunt_gohm`). No deck seeds or forces a node inside the IP. In the loop decks the logic holds the pump's preset at the operating point, which sets the floating capacitor Cf; block benches that hold Cf as a bench part start its plates from an initial condition, because it has no DC path.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | One block a file; `line.sp` and `core.sp` are the parents |
| `rtl/` | The logic in SystemVerilog, top `areastrobe_logic` |
| `model/` | Edge-by-edge loop model, its block runs, the sampled-loop analysis and the random jitter estimate |
| `benches/` | Python benches that write and run ngspice decks; `cosim/` runs the logic inside ngspice through d_cosim; `behavioural/` holds the bench-only stand-ins used to close the loop first |
| `areastrobe/` | ngspice runner, deck pieces, measurement, mismatch, detector path, cocotb runner and plotting code |
| `sizing/` | Scripts that sweep the kit, and the tables they write |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Design description (`design.md`), design review (`design_review.rst`), notes of the failures met (`notes.md`), plots |
| `tests/` | Unit tests; `logic/` holds the cocotb cases and the reset test, `faults/` the planted faults, `cases/` the typical model parameters that the logic bench uses (written by `python3 benches/model.py --write-case tests/cases/model_tt.json`) |

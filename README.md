# areastrobe

areastrobe is a delay-locked loop for the read path of a wide stacked-memory PHY, on ASAP7 LVT FinFETs at 0.7 V. Sixteen differential cells span one period of the 1.6 GHz forwarded clock (1.2 to 2.0 GHz), and a 4-bit register picks the tap that times each read strobe. The cell's swing is referred to the supply and held there by a replica bias, so the supply noise of the neighbouring data flops moves the delay little. Every analog block is a hand-written transistor netlist, the logic is synthesisable SystemVerilog, and an edge-by-edge Python model takes its parameters from short block runs at each corner. No layout is drawn yet.

## Block diagram

```
 ckp/ckn ─► cell0 ─t0─► cell1 ─t1─► … ─t15─► cell16 ─t16─► cell17 (dummy load)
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

Every transistor figure below is from the schematic (no layout is drawn yet), simulated in ngspice 45 with the kit's BSIM-CMG models at the corners of the locked limits (tt: 0.70 V, 25 C; ss: 0.665 V, 105 C; ff: 0.735 V, 0 C). Model figures come from the model with parameters that its bench measured on the schematic at the same corner. Each table names the run that made it. The rows that are still open are listed in `signoff/pending`.

### Closed loop

The whole core in transistors (line, bias, DDA with its rail detector, pump with its self-starting reference, PFD, d2s, multiplexer, samplers, divider and the output path into 16 inverters) with the logic's RTL driving every control pin through ngspice's d_cosim and Icarus. The logic leaves reset at 0.2 ns, the bench forces the band that the logic's search chooses against the model fitted to the corner's own block runs through the register block and selects tap 8, and the sequencer enables the PFD, presets the band's fast end and releases the pump. The loop climbs from the fast end, the input phase steps by 30 ps 50 cycles after the latest planned pump release, and the last 32 cycles, 20 after the step, are held. The lock count ends and oe rises about 88 cycles after the pump release, so the strobe drives its fanout through the last 8 cycles, over which the supply power is taken. No node inside the IP is seeded, and Cf starts from the pump's preset. The block runs and the search come first, and beside the loop deck the bench runs the detector path (both d2s, pfd, cp, Cf and dda) at the model's lock point with a 10 mV threshold draw on every device for 16 seeds. Line cells of the chosen band drive t0 and t16 of the detector path in one run with the core's loads on those taps, and every seed replays the recorded tap waveforms. The static phase error is the run's own mean plus the worst seed's offset. Figures from the sign-off run on a clean clone of commit 2fe8f50. The loop bench at tt by hand on commit 7cab7e1, before the looser solver tolerances of the loop and detector decks, gave lock_err 0.591 ps, spe_run 0.437 ps, 1.2238 mW, a detector sigma of 5.386 ps and spe_ps 10.803 ps.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band, forced through the register block | 2 | 2 | 4 |  |
| Pump release (ns) | 31.50 | 32.77 | 31.49 |  |
| Span error of the first cycle after the pump release (ps) | -218.0 | -156.7 | -234.0 |  |
| The logic's `locked` at the end of the run | 1 | 1 | 1 | 1 |
| Peak span error in the 6 cycles after the 30 ps step (ps) | 4.50 | 4.01 | 4.32 |  |
| Worst span error over the last 32 cycles, lock_err_ps (ps) | 0.591 | 0.662 | 0.469 | ≤ 10 |
| Mean span error of the run over the last 32 cycles, spe_run_ps (ps) | 0.437 | 0.467 | -0.402 |  |
| Detector offset sigma over 16 seeds (ps) | 5.38 | 5.87 | 5.30 |  |
| Worst seed | 6 | 6 | 4 |  |
| Worst seed's offset (ps) | 10.37 | 12.18 | -9.07 |  |
| Static phase error with the worst seed, spe_ps (ps) | 10.80 | 12.64 | 9.47 | ≤ 10 (stretch ≤ 5) |
| Whole loop with seed 6's draws on the detector path, `make loop-seed` (ps) | 11.40 | | | sum above within 1 ps (R19) |
| Supply power over the last 8 cycles, strobe running, power_mw (mW) | 1.224 | 1.024 | 1.721 | ≤ 2 at tt |
| refgate from the step to the end (%) | 0.002 | 0.010 | -0.001 | within 1 (R18) |
| Model against transistors after the step, model_err_pct (%) | 26.8 | 38.3 | 44.0 | ≤ 20 |
| Node shunt of the main run (GOhm) | 0.4 | 0.4 | 0.4 |  |

The whole loop with seed 6's draws on its detector path (`make loop-seed`, tt, run by hand after the loop bench run on commit 7cab7e1) held 11.405 ps, 0.601 ps over the bench's sum of 0.437 + 10.367 ps, so the sum is confirmed within the 1 ps of design review R19. The static phase error is over its 10 ps row at tt and ss: with the line's own tap edges on the detector path the d2s input pairs on ref and fb give most of the worst seed's offset (`doc/notes.md`, Loop bench and detector mismatch), and the row is open on `signoff/pending`.

### Model

Figures from the model bench (`benches/model.py`) in the sign-off run on a clean clone of commit 2fe8f50, the same to three digits as in those of commits aec5997 and 7989109. The bandwidth is the −3 dB point of the sampled closed loop's phase transfer, with the DDA's second-order response fitted with the core's load on vctrl and the pump's gain measured through the PFD, at the band the search picks. Random jitter is an estimate: device noise from `.noise` at the lock bias points, each cell's sensitivity from small charge kicks in a transient, shaped by the loop. No transient carries noise.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Loop gain G a cycle at 1.6 GHz | 0.147 | 0.117 | 0.192 | |
| Bandwidth at 1.6 GHz, bw_mhz (MHz) | 41.4 | 32.9 | 55.1 | 30 to 60 |
| Bandwidth at 1.2 / 2.0 GHz (MHz) | 42.6 / 40.6 | 32.2 / 33.7 | 54.3 / 51.7 | |
| Lock from reset release, worst of 1.2, 1.6, 2.0 GHz and four start phases, lock_cycles | 304 | 276 | 288 | ≤ 400 |
| Random jitter at tap 15, 10 kHz to 800 MHz, rj_ps (ps rms, estimate) | 3.12 | 2.94 | 2.90 | ≤ 1.5 (open) |
| of it: line cells / DDA / replica bias / pump (ps rms) | 0.96 / 2.79 / 0.99 / 0.18 | 1.02 / 2.60 / 0.91 / 0.18 | 0.86 / 2.59 / 0.94 / 0.17 | |
| Peak span error after a 30 ps step (ps) | 5.46 | 4.78 | 6.22 | |
| Static span error in lock (ps) | 0.96 | 1.14 | 0.32 | |
| Rail trips, slow / fast side (mV of capp − capn) | −48 / +50 | −53 / +49 | −47 / +51 | |

The model runs 1000 reference cycles in about 0.012 s. The DDA's output noise above the loop bandwidth dominates the jitter estimate, as design review R22 found; the shallower line gain that it calls for is not built.

### Logic

Figures from the logic bench (`benches/logic.py`, Icarus 13 with cocotb 2.1 against the model with the typical parameters of `tests/cases/model_tt.json`, regenerated with the pump reference that follows the loads' overdrive) and the d_cosim check (`benches/cosim/check.py`), run by hand on commit 5459cb9.

| Figure | Value | Limit |
|---|---|---|
| Cases | 16 | |
| Failing cases not listed as known misses, logic.failures | 0 | 0 |
| Listed known misses | 0 | |
| Outputs unknown after reset, logic.unknown_outputs | 0 | 0 |
| Lock from reset release at 1.2 / 1.6 / 2.0 GHz (reference cycles) | 304 worst | ≤ 400 |
| Pins at a wrong level through d_cosim, cosim.pin_errors | 0 of 165 checks | 0 |

The band search counts a sample with q8 high as not early and takes a detour through band 0's fast end after such a decision, so an input in the fast rail zone (2.6 GHz) ends in cal_fail instead of harmonic restarts, and a third harmonic restart without a lock sets cal_fail (areastrobe design, section Logic). A lock count that has not ended 64 clk_div4 cycles after the pump release restarts the sequence, and a second such time-out without a lock sets cal_fail, so an input at 55 % duty in the upper part of band 7's slow rail zone (0.67 to 0.73 GHz), where the samplers never show the lock pattern, ends in cal_fail after 904 reference cycles. The planted fault `tests/faults/logic_lock_count.patch` (a lock count one short) raised logic.failures from 0 to 10 when applied to a copy.

### Line and bias

The `line` bench runs dda, rbias, the 18-cell line and every tap load of the core, with the pump's common-mode loop replaced by bench sources. Each band is swept between the control values where `rail` trips. Figures from `benches/line.py` in the sign-off run on a clean clone of commit 2fe8f50.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band 0 span at the fast rail trip, span_fast (ps) | 394.7 | 441.0 | 316.7 | ≤ 500 |
| Band 7 span at the slow rail trip, span_slow (ps) | 1209.9 | 1067.3 | 1081.6 | ≥ 833.3 |
| Least overlap of adjacent bands (%) | 92.9 | 92.1 | 91.4 | ≥ 10 |
| Widest step between band mid-points (%) | 7.6 | 5.9 | 9.6 |  |
| capp − capn where `rail` trips, slow (mV) | -48 | -53 | -47 |  |
| capp − capn where `rail` trips, fast (mV) | 50 | 49 | 51 |  |
| Lock band (T nearest the middle of its range) | 2 | 2 | 5 |  |
| Span slope against vctrl at the lock band (ps/mV) | 4.87 | 3.61 | 5.29 |  |
| Span move as the multiplexer code steps, span_code_move (ps) | 0.04 | 0.13 | 0.43 | ≤ 0.5 (R8) |
| Line, bias and DDA power at the lock band (mW) | 0.80 | 0.68 | 1.17 |  |

![Tuning curves of the eight bands at tt](doc/plots/tuning_curves.png)

![Lock transient at tt](doc/plots/lock_transient.png)

The two plots are from the previous design (the pump reference seeded, the old rail detector) and are redrawn by `make sim`.

### Blocks

Figures from the sign-off run on a clean clone of commit 2fe8f50, except the output bench's shortest pulse, step and range, which come from hand runs of that bench after the duty corrector's rework.

| Bench | Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| cp | Clock cycles from a supply ramp until Icp holds within 2 %, no seed | 14 | 17 | 11 | ≤ 40 (R17) |
| cp | Settling to 1 % from the deck's operating point (ns) | 14.65 | 13.38 | 12.43 | ≤ 20 (R18) |
| cp | Change of capp − capn a ps of pulse (mV/ps) | 0.0325 | 0.0358 | 0.0347 |  |
| cp | Voltage across Cref at a transfer, vdd − sense (mV) | 142.2 | 177.3 | 128.9 |  |
| cp | Worst preset level error (% of the control range) | 3.7 | 4.7 | 3.0 | ≤ 5 (R12) |
| cp | Gain sigma / worst over 16 seeds (%) | 4.6 / −10.7 | | | |
| cp | UP and DN both 45 ps, sigma / worst over 16 seeds (ps) | 1.58 / −2.63 | | | |
| dda | Least and largest trip over 16 seeds (mV of capp − capn) | 41 / 59 | 43 / 59 | 40 / 61 | ≥ 37 / ≤ 63.5 (R21) |
| dda | Trip sigma, slow / fast side (mV) | 3.3 / 4.0 | 4.3 / 4.0 | 3.2 / 3.8 |  |
| dda | Output noise 45 to 800 MHz (mV rms) | 0.60 | 0.78 | 0.50 |  |
| pfd | Pairing errors at 0.9 T and 1.1 T, both edge orders | 0 | 0 | 0 | 0 (R2) |
| pfd | `early` errors at T ∓ 20 ps | 0 | 0 | 0 | 0 (R3) |
| pfd | Reset pulse (ps) | 50.1 | 68.3 | 39.6 |  |
| timing | Sampling instant after t0, latest, with the worst sampler shift (% of T) | 13.8 | 18.7 | 10.7 | ≤ 20 (R5) |
| timing | Sampling instant after t0, earliest, with the worst sampler shift (% of T) | 8.0 | 11.0 | 6.3 | ≥ 5 (R5) |
| timing | d2s rise delay sigma / worst ref−fb pair over 16 seeds (ps) | 1.64 / 4.96 | 1.79 / 5.39 | 1.43 / 4.13 |  |
| output | Shortest strobe pulse as oe and sel change (ps) | 303.0 | 300.4 | 305.7 | ≥ 281.25 (R7) |
| output | Duty step a code (% of T) | 0.63 | 0.69 | 0.63 |  |
| output | Duty range about code 16 (% of T) | −10.1 / +9.3 | −11.7 / +9.7 | −10.0 / +9.4 | ±9 (R14) |
| output | Averager time constant (ns) | 97.3 | 141.1 | 62.1 | ≥ 60 (R16) |

The planted fault `tests/faults/obuf_latch_phase.patch` (obuf's enable latch on the wrong clock phases, so that it is transparent while the strobe is high) took the shortest strobe pulse as sel steps 3 to 4 from 309.3 / 307.6 / 311.8 ps to 31.0 / 37.5 / 23.1 ps at tt / ss / ff, and the pulse while oe toggles to 31.2 / 261.9 / 23.3 ps, when applied to a copy (`signoff sim` of the output bench).

### Duty trim

The `dcc` bench (`benches/dcc.py`) runs the output path from the multiplexer to the comparator on transistors, with a 10 mV threshold draw on every device for six seeds, and the project's RTL, under cocotb, trims the code on the comparator's decisions, each taken from a transistor run at the code and swap. The input duties are 45, 50 and 55 %, the outer two widened to 43.7 and 56.3 % by the line's distortion at tap 15 (1.3 % of T, until the mismatch bench measures it), and the duty is measured on transistors at the final code (areastrobe design, section Duty trim bench). Figures from hand runs of the bench on this branch.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Worst distance of the trimmed duty from 50 %, duty_err_pct (%) | 0.433 | 0.450 | 0.689 | ≤ 1.5 |
| Worst trim (seed, input, code) | 32, 45 %, 27 | 31, 50 %, 16 | 31, 55 %, 4 | |
| Codes at 45 / 50 / 55 % input | 26–27 / 15–17 / 4–7 | 26–28 / 16–18 / 5–7 | 25–26 / 14–16 / 4–6 | |
| Trims that voted before the averager settled or ended at code 0 or 31 | 0 | 0 | 0 | 0 |

### Simulator rate and bench cost

The whole loop with the logic costs 10.6 to 12.5 CPU-seconds a simulated cycle and the 18-cell line with its bias, DDA and every tap load 7.4 to 8.2 (sign-off run below, every bench and corner at once on 8 cores). Both run one thread a deck with KLU, and the loop, detector and line band decks run with reltol 5e-3, abstol 1e-9 and vntol 1e-4. Bench times below are CPU seconds at each corner from the sign-off run on a clean clone of commit 2fe8f50.

| Bench | tt | ss | ff | Time-out (minutes) |
|---|---|---|---|---|
| loop (main run, model block runs, detector path with 16 seeds) | 1748 + 375 + 925 | 1654 + 374 + 902 | 1939 + 467 + 961 | 100 |
| line (two decks at a time) | 1303 | 1181 | 1431 | 90 |
| model (block runs, noise estimate, cocotb lock) | 535 | 520 | 559 | 75 |
| cp (16 seeds at tt) | 871 | 221 | 232 | 75 |
| dda (16 seeds at every corner) | 179 | 84 | 330 | 75 |
| pfd | 173 | 180 | 184 | 75 |
| timing (16 seeds) | 476 | 428 | 468 | 75 |
| output | 417 | 400 | 419 | 75 |
| dcc (18 trims, two at a time; hand runs) | 863 | 734 | 592 | |
| logic, cosim | 17, 2 | | | 20, 5 |

The benches add up to 19955 CPU-seconds (333 CPU-minutes). The sign-off run on a clean clone of commit 2fe8f50 with an empty HOME (`.ci/run`) took 52 minutes on the clock and 368 CPU-minutes on 8 cores, the unit tests and the two planted faults included (the pump fault reruns the model bench at every corner, 362 s), and ended SIGNOFF OPEN. signoff starts eight bench runs at once, and the loop bench at ff waited 11 minutes for a place, so its main run, the longest deck, set the end of the run. There the clone had no locked limits beside it, so the lock comparison read N/A. A second run on a clean clone of commit 7c45a29, with the locked limits beside it (lock 2 of 2 passed), gave the same figures and the same SIGNOFF OPEN, but took 64 minutes and 449 CPU-minutes: every deck ran 20 to 30 % slower (the loop at ff 13.9 against 11.2 CPU-s a cycle), and the benches added up to 410 CPU-minutes. The wall time on this machine therefore sits on either side of the hour with the same work.

## Running it

Two commands do all the set-up and work on a fresh machine of this kind (Debian with ngspice 45, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT` and the `signoff` tool installed):

| Command | What it does |
|---|---|
| `make sim` | The main job: installs the Python packages, then runs the typical-corner closed loop on transistors and the line's tuning curves, prints their figures and draws their plots in `doc/plots/` (the loop bench at tt took 37 minutes by hand on commit 7cab7e1, before the looser solver tolerances; the line's run with five control points has not been timed since its cut) |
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

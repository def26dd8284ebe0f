# areastrobe

areastrobe is a delay-locked loop for the read path of a wide stacked-memory PHY, on ASAP7 LVT FinFETs at 0.7 V. Sixteen differential cells span one period of the 1.6 GHz forwarded clock (1.2 to 2.0 GHz), and a 4-bit register picks the tap that times each read strobe. The cell's swing is referred to the supply and held there by a replica bias, so the supply noise of the neighbouring data flops moves the delay little. Every analog block is a hand-written transistor netlist. The logic, the model and a layout are not built yet.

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

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice 45 with the kit's BSIM-CMG models, and comes from a bench in `benches/` run at the corners of the locked limits (tt: 0.70 V, 25 C; ss: 0.665 V, 105 C; ff: 0.735 V, 0 C). The loop figures come from `benches/loop.py` run on its own at each corner (`AREASTROBE_CORNER=tt python3 benches/loop.py`, the first step of `make sim`); the signoff run on a clean clone printed the same loop figures. The others come from `signoff run signoff/areastrobe.toml` on a clean clone. The rows that are still open are listed in `signoff/pending`.

### Closed loop

The whole core in transistors (line, bias, DDA, pump, PFD, d2s, multiplexer, samplers, divider and the output path into 16 inverters), started from the pump's preset codes with the span 62 ps short of one period, settled for 36 cycles, given a 30 ps input phase step, settled for 20 cycles and held for 32.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band (preset code) | 2 | 2 | 4 | |
| Span error of the first cycle after the PFD is enabled (ps) | −65.2 | −57.6 | −67.6 | about −62 |
| Peak span error in the 6 cycles after the 30 ps step (ps) | 5.08 | 3.93 | 6.23 | |
| Worst span error over the last 32 cycles, lock_err_ps (ps) | 0.914 | 0.936 | 0.113 | ≤ 10 |
| Mean span error over the last 32 cycles, spe_ps (ps) | 0.682 | 0.641 | −0.003 | ≤ 10 (stretch ≤ 5) |
| Supply power over the last 32 cycles, power_mw (mW) | 1.171 | 0.971 | 1.657 | ≤ 2 at tt |
| CPU time, preset runs and main run (s) | 361 + 1143 | 375 + 1062 | 463 + 1180 | 30 minutes a corner |

The start point comes from the pump's own preset codes: the middle, the fast quarter point and the fast end are stepped with the PFD held, capp − capn is interpolated to a span 62 ps short, checked in a 7-cycle run and corrected once, so the first cycle lands within 6 ps of the target. The static phase error here has no mismatch in it; the mismatch bench is not built yet.

### Line and bias

The `line` bench runs dda, rbias, the 18-cell line and every tap load of the core, with the pump's common-mode loop replaced by bench sources. Each band is swept between the control values where `rail` trips.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Band 0 span at the fast rail trip, span_fast (ps) | 440.5 | 418.2 | 371.6 | ≤ 500 |
| Band 7 span at the slow rail trip, span_slow (ps) | 1173.5 | 1023.3 | 1085.1 | ≥ 833.3 |
| Least overlap of adjacent bands (%) | 90.0 | 92.5 | 87.5 | ≥ 10 |
| Widest step between band mid-points (%) | 7.6 | 6.0 | 9.6 | |
| capp − capn where `rail` trips, slow / fast (mV) | −44 / +31 | −46 / +62 | −47 / +24 | |
| Lock band (T nearest the middle of its range) | 2 | 2 | 4 | |
| Span slope against vctrl at the lock band (ps/mV) | 5.21 | 3.33 | 5.68 | |
| Span move as the multiplexer code steps, span_code_move (ps) | 0.06 | 0.12 | 0.48 | ≤ 0.5 (design review R8) |
| Line, bias and DDA power at the lock band (mW) | 0.80 | 0.69 | 1.14 | |

The plots come from the steps of `make sim` at tt: the loop run above and the line bench with five extra control points a band, whose band-end spans lie within 0.9 ps of the table's tt column (its span slope, fitted over more points, is 5.14 ps/mV).

![Tuning curves of the eight bands at tt](doc/plots/tuning_curves.png)

![Lock transient at tt](doc/plots/lock_transient.png)

### Blocks

| Bench | Figure | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| pfd | Pairing errors at 0.9 T and 1.1 T, both edge orders | 0 | 0 | 0 | 0 (R2) |
| pfd | `early` errors at T ∓ 20 ps | 0 | 0 | 0 | 0 (R3) |
| pfd | Reset pulse (ps) | 48.0 | 65.3 | 38.1 | |
| pfd | UP − DN at zero phase error (ps) | 0.21 | 0.32 | 0.16 | |
| timing | Sampling instant after t0, latest over 1.2 to 2.0 GHz (% of T) | 13.5 | 18.3 | 10.5 | ≤ 20 (R5) |
| timing | Sampling instant after t0, earliest (% of T) | 8.3 | 11.3 | 6.6 | ≥ 5 (R5) |
| timing | d2s delay, rise (ps) | 32.1 | 42.5 | 25.6 | |
| output | Clock to strobe delay at sel 0 (ps) | 351.3 | 405.9 | 311.2 | |
| output | Shortest strobe pulse as oe and sel change (ps) | 312.3 | 302.4 | 307.5 | ≥ 281.25 (R7) |
| output | Duty step a code (% of T) | 0.62 | 0.46 | 0.73 | |
| output | Duty range about code 16 (% of T) | −9.9 / +9.3 | −7.4 / +6.7 | −11.7 / +10.9 | ±9 (R14, open at ss) |
| output | Averager time constant (ns) | 97.3 | 141.1 | 62.1 | ≥ 60 (R16) |
| output | Comparator offset sigma, 4 seeds (mV) | 2.17 | 2.10 | 1.65 | |
| cp | Pump current, static (uA) | 6.58 | 7.76 | 5.59 | |
| cp | Worst preset level error (% of the control range) | 3.7 | 4.7 | 3.0 | ≤ 5 (R12) |
| cp | Preset settling to 1 % (ns) | 2.96 | 4.35 | 1.73 | |
| cp | UP and DN both 45 ps, equivalent phase error (ps) | 0.08 | 0.71 | 0.08 | |

### Simulator rate and bench cost

The whole loop costs 12.3 CPU-seconds a simulated cycle at tt (11.5 at ss, 12.7 at ff), and the 18-cell line with its bias, DDA and every tap load 9.67 (line bench band runs, tt). Both run one thread a deck with KLU. Bench times below are CPU seconds at each corner; the loop's come from the runs above and the others from the signoff run.

| Bench | tt | ss | ff | Time-out (minutes) |
|---|---|---|---|---|
| loop | 1504 | 1437 | 1643 | 45 |
| line (two decks at a time) | 2290 | 2180 | 2389 | 40 |
| output | 573 | 597 | 575 | 30 |
| cp | 317 | 338 | 343 | 20 |
| pfd | 309 | 311 | 334 | 20 |
| timing | 332 | 228 | 236 | 20 |

The whole `signoff run` on a clean clone took 43 minutes on 8 cores, while a two-process line run shared the machine, and `.ci/run` 45 minutes in all.

## Running it

Two commands do all the set-up and work on a fresh machine of this kind (Debian with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and the `signoff` tool installed):

| Command | What it does |
|---|---|
| `make sim` | The main job: installs the Python packages, then runs the typical-corner closed loop on transistors and the line's tuning curves, prints their figures and draws their plots in `doc/plots/` (about 25 minutes for the loop and 25 for the line) |
| `make test` | What CI runs (`.ci/run` installs make and ngspice where they are missing, then calls it): installs the Python packages, runs the unit tests, then `signoff run signoff/areastrobe.toml`, every bench at tt, ss and ff |

The project needs these tools, all on PATH: ngspice 45 with OSDI (the kit's BSIM-CMG is loaded from `$PDK_ROOT/asap7/models/osdi`), Python 3.11 with NumPy, SciPy, numba, matplotlib, pytest and cocotb, and `signoff`, the project's sign-off tool. signoff runs the benches listed in `signoff/areastrobe.toml` at each corner of the locked limits and holds every figure to the areastrobe specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of open rows and unbuilt parts, which CI prints.

The loop and line decks start from their operating point, solved with KLU and a shunt of 0.5 to 2 GOhm on every node (`rshunt`). Without the shunt the MOS capacitors' internal nodes leave the operating point near singular. The line bench uses 1 GOhm, and the loop bench tries 1, 0.5 and 2 GOhm in turn and prints the one that converged (`shunt_gohm`). The pump's current reference has no start-up circuit yet, so the loop decks pull its gate to 0.25 V through 200 Ohm for the first 1.5 ns.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | One block a file; `line.sp` and `core.sp` are the parents |
| `benches/` | Python benches that write and run ngspice decks; `behavioural/` holds the bench-only stand-ins used to close the loop first |
| `areastrobe/` | ngspice runner, deck pieces, measurement, mismatch and plotting code |
| `sizing/` | Scripts that sweep the kit, and the tables they write |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Design description (`design.md`), design review (`design_review.rst`), notes of the failures met (`notes.md`), plots |
| `tests/` | Unit tests of the measurement and runner code |

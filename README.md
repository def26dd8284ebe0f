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

@@RESULTS@@
## Running it

Two commands do all the set-up and work on a fresh machine of this kind (Debian with ngspice 45, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT` and the `signoff` tool installed):

| Command | What it does |
|---|---|
| `make sim` | The main job: installs the Python packages, then runs the typical-corner closed loop on transistors and the line's tuning curves, prints their figures and draws their plots in `doc/plots/` (about 35 minutes for the loop and 25 for the line) |
| `make test` | What CI runs (`.ci/run` installs make, ngspice and iverilog where they are missing, then calls it): installs the Python packages, runs the unit tests, then `signoff run signoff/areastrobe.toml`, every bench at tt, ss and ff |

`make loop-seed` runs the whole loop at tt with the detector's worst seed drawn on the detector path, after a tt loop run by hand, and prints its mean span error against the sum that the loop bench gives.

The project needs these tools, all on PATH: ngspice 45 with OSDI (the kit's BSIM-CMG is loaded from `$PDK_ROOT/asap7/models/osdi`) and its Icarus link for d_cosim, Icarus Verilog, Python 3.11 with NumPy, SciPy, numba, matplotlib, pytest and cocotb, and `signoff`, the project's sign-off tool. signoff runs the benches listed in `signoff/areastrobe.toml` at each corner of the locked limits and holds every figure to the areastrobe specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of open rows and unbuilt parts, which CI prints.

The loop and line decks start from their operating point, solved with KLU and a shunt of 0.3 to 2 GOhm on every node (`rshunt`). Without the shunt the MOS capacitors' internal nodes leave the operating point near singular. The line bench uses 1 GOhm, and the loop bench tries 1, 0.5, 2 and 0.3 GOhm in turn and prints the one that converged (`shunt_gohm`). No deck seeds or forces a node inside the IP. The only initial condition is the voltage on the floating capacitor Cf, which has no DC path, as the pump's preset would leave it.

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

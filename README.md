# areastrobe

areastrobe is a delay-locked loop for the read path of a wide stacked-memory PHY, on ASAP7 LVT FinFETs at 0.7 V. Sixteen differential cells span one period of the 1.6 GHz forwarded clock (1.2 to 2.0 GHz), and a 4-bit register picks the tap that times each read strobe. The cell's swing is referred to the supply and held there by a replica bias, so the supply noise of the neighbouring data flops moves the delay little. Every analog block is a hand-written transistor netlist; the logic, the model and a layout come later.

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

RESULTS

## Running it

Two commands do all the set-up and work on a fresh machine of this kind (Debian with ngspice 45, the ASAP7 kit under `$PDK_ROOT` and the `signoff` tool installed):

| Command | What it does |
|---|---|
| `make sim` | The main job: the typical-corner closed loop on transistors and the line's tuning curves, with their plots in `doc/plots/` |
| `make test` | What CI runs (`.ci/run` installs the Python packages and calls it): the unit tests, then `signoff run signoff/areastrobe.toml`, every bench at tt, ss and ff |

The project needs these tools, all on PATH: ngspice 45 with OSDI (the kit's BSIM-CMG is loaded from `$PDK_ROOT/asap7/models/osdi`), Python 3.11 with NumPy, SciPy, numba, matplotlib, pytest and cocotb, and `signoff`, the project's sign-off tool. signoff runs the benches listed in `signoff/areastrobe.toml` at each corner of the locked limits and holds every figure to the areastrobe specification. Its last line gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, the list of open rows and unbuilt parts, which CI prints.

## Repository

| Path | Contents |
|---|---|
| `circuits/` | One block a file; `line.sp` and `core.sp` are the parents |
| `benches/` | Python benches that write and run ngspice decks; `behavioural/` holds the bench-only stand-ins used to close the loop first |
| `areastrobe/` | ngspice runner, deck pieces, measurement and mismatch code |
| `sizing/` | Scripts that sweep the kit, and the tables they write |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Design description, design review, notes of failures met, plots |
| `tests/` | Unit tests of the measurement code |

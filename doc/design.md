# areastrobe design

areastrobe delays the forwarded clock through sixteen differential cells that together span one reference period, so tap k lags tap 0 by k·T/16. A 16:1 multiplexer picks the strobe phase. The loop has no divider and no oscillator, so it is first order: the floating capacitor Cf is its only integrator.

## Delay cell and bias

The cell is an NMOS source-coupled pair on one NMOS tail with symmetric PMOS loads, a diode-connected PMOS in parallel with a triode PMOS whose gate is vctrl. The swing runs from VDD down to vctrl, so it is referred to the supply. The DDA makes vctrl from the capacitor voltage as an offset below VDD, and rbias sets the tail current so that a half-cell replica's low level equals vctrl. When VDD moves, vctrl, the swing and the current move with it and the delay stays put.

We run the cell at about 400 mV of swing and 67.5 uA (linecore bench, tt, schematic). At the 300 mV of the first plan the loads sit only 40 mV above the PMOS threshold and the delay falls 4:1 over 100 mV of swing, which makes the loop gain and the corners hard to hold. The tail is a stack of two devices, since a lone 20 nm tail has gds/ID near 0.45 per volt and would pass supply ripple into the current. Each output carries binary NMOS varactors (gate on the output, source and drain on the band bit), which are on while their bit is low. Band k drives the bits with not k, so band 0 is the fastest.

## Control path

The pump moves charge onto the floating capacitor Cf (300 fF, scaled with the corner), and the DDA turns capp − capn into the swing. Two matched PMOS pairs set A by matching at about 0.97, so the input range of ±67 mV (Vdmax) maps to a swing of 0.34 to 0.47 V. The pump's common-mode loop holds capn at vctrl, which keeps both pairs at one common mode. Icp comes from a switched-capacitor reference: Cref (about 6.2 fF) is charged to the swing once a clk_div4 cycle, so Icp/Cf follows Cref/Cf. With ck static the reference has a second state with no current, so every deck seeds its gate node with `.ic`.

## Blocks and ports

| Block | Ports | Function |
|---|---|---|
| `dcell` | inp inn outp outn vctrl vbn b0 b1 b2 vdd vss | Delay cell; b0 to b2 active low |
| `rbias` | vctrl vbn vdd vss | Half-cell replica and amplifier that set vbn, with a start-up path |
| `dda` | capp capn vctrl rail vdd vss | vctrl = VDD − (V0 + A·(capp − capn)); rail high within 20 mV of either end of the control range |
| `cp` | up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd vss | Differential pump onto Cf with common-mode feedback, Icp from a switched-capacitor reference charged to the cell swing once a ck cycle, and a coded preset |
| `pfd` | ref fb en up upb dn dnb early vdd vss | NAND-latch PFD; en retimed on ref; early is DN sampled on ref |
| `d2s` | inp inn out vdd vss | Tap levels to CMOS; one design for t0, t1, t16, the output path and the dummies |
| `tgmux` | t0p…t16p t0n…t16n s0 s1 s2 s3 outp outn vdd vss | PMOS pass tree, 4:1 then 4:1, with its decoder and a switched load that keeps every tap's load equal; t16 carries a load-only input |
| `sampler` | inp inn ck q vdd vss | Sense-amplifier flop on a tap, clocked by clk_div4 |
| `div4` | ck q vdd vss | Divide-by-4 of t0 after its own d2s, making clk_div4 |
| `dcc` | in out c0 c1 c2 c3 c4 vbn vdd vss | Duty corrector, falling edges starved from vbn, 5-bit code |
| `obuf` | in oe strobe strobe_b vdd vss | Strobe driver with a complementary output and an enable latch that is transparent only while its input is low |
| `dcsense` | strobe strobe_b avgp avgn vss | Two RC averagers |
| `cmp` | inp inn swap ck q vdd vss | Clocked comparator with an input swap |

`circuits/line.sp` holds cells 0 to 17 (cell 0 is the receiver of the CMOS clock, cell 17 a dummy load on t16) and `circuits/core.sp` holds every block. Each tap from t0 to t16 carries the next cell, a sampler and a d2s, real or dummy, and taps 0 to 16 carry a multiplexer input (t16's is a load only).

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

Per reference cycle the span error e = t16 − t0 − T changes by −G·e with G = Icp·A·Kdl/Cf, where Kdl is the span's slope against vctrl. The sampled loop's −3 dB point is near −ln(1 − G)·f_ref/2π, so 30 to 60 MHz at 1.6 GHz needs G from about 0.11 to 0.20, and we centre it at 0.145. Icp follows Cref·Vsw·f_ck and Cref shares cap_scale with Cf, so the capacitor spread cancels in G.

UP (ref before fb, span longer than T) raises capp − capn, which widens the swing and shortens the span.

## Logic (not built yet)

The logic runs on clk_div4 and passes every analog output into it (samplers, early, rail, cmp) through a two-flop synchroniser. The rules below come from the design review and must hold when it is written.

- After reset the pump is off, the PFD held, band 0 selected and Cf preset to the fast end. The PFD is enabled only there, where the span is below T at every frequency, and then stays enabled.
- The band search runs on `early`, eight samples a decision, for the band whose control range holds T in its middle half. The cal_fail test of a search that ends at band 0 or 7 uses the control values at which `rail` trips, the same points at which the line bench measures band_fast and band_slow, so that a loop that locks never sits in the rail zone.
- Lock is the sampler pattern (t0, t4, t8, t12) = (1, 0, 0, 1) for 16 consecutive cycles. A span of 2T gives (1, 0, 1, 0), which sets `harmonic` and restarts the sequence. A broken pattern or `rail` high for 4 cycles sets `lost`.
- A `sel` write drops `oe`, switches the multiplexer while the strobe is low, and raises `oe`. It also aborts any duty trim in progress and starts a new one once the strobe is back and the averager has settled, so no code trimmed at another tap stays in use.
- The duty trim waits at least 305 clk_div4 cycles at 500 MHz after each code step. That settles the averager to 0.1 % of duty after a 16-code step at the slowest corner, where its time constant is 141 ns (output bench, ss).

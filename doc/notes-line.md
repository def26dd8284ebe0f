# Delay line core

The line is 18 copies of one differential cell on a shared vctrl, vbn and band code. Cell 0 receives the CMOS clock, cells 1 to 16 make the taps, and cell 17 loads t16 like every other tap. The replica bias sets vbn so that a half-cell replica pulls its low level down to vctrl, which holds the swing at VDD - vctrl.

| Block | Ports | Operation |
|---|---|---|
| dcell | `inp inn outp outn vctrl vbn b0 b1 b2 vdd vss` | NMOS pair on a two-device stacked tail (gate vbn), symmetric PMOS loads (diode stack in parallel with a triode stack on vctrl), 3-bit switched NMOS varactors on each output, active low |
| rbias | `vctrl vbn vdd vss` | half-cell replica with its pair device held on, and a three-mirror amplifier that drives vbn until the replica's low level equals vctrl |
| line | `ckp ckn t0p t0n ... t16p t16n vctrl vbn b0 b1 b2 vdd vss` | cells 0 to 17, 0.15 fF times wire_scale on every tap net, an 8-fin gate load on each side of t17 |

## Cell

- Input pair nfin=1 m=16, tail two stacked devices nfin=2 m=8, loads nfin=1 m=9 in stacks of two. These sizes come from the matching target and not from speed (see the failures below).
- Band capacitors 14, 28 and 56 fins a side. A varactor is on when its bit is low, and band code k drives the bits to not k.
- The cell has 18 devices and 6 internal nets. The line has 326 devices in plain runs, and its cells expand to 2,268 once every m is drawn on its own for mismatch.
- `sizing/delay.py` sweeps a five-cell chain against swing and vbn at tt, ss and ff for bands 0, 3 and 7, with 1.15 fF on each tap side. It writes `sizing/tables/dcell_delay.csv` and, at the replica point, `dcell_delay_summary.txt`. Its run took 1,161 CPU-seconds.

## Replica bias

The amplifier has a PMOS input pair, because vctrl and the replica's low level sit between 0.2 and 0.4 V. Its tail takes its gate from vctrl, so it always carries current (12 uA at tt), and the zero-current state cannot hold. Two NMOS mirrors and one PMOS mirror fold both sides onto vbn, which can then reach VDD - 0.15 V. The DC gain is about 23, and the dominant pole is at vbn, loaded by the 19 tails. At the tt lock point the replica's low level sits 0.3 mV from vctrl.

We checked start-up by ramping VDD and vctrl from zero in 2 ns with the line running (tt, ss, ff, schematic). vbn settled within 3 ns at every corner, at 0.380, 0.389 and 0.376 V.

## Results

`benches/linecore.py` sweeps vdd - vctrl through 0.45, 0.405 and 0.36 V for each band and prints the spans. It then finds the 1.6 GHz lock point of the band whose mid-range span is nearest to 625 ps, and it steps VDD by 20 mV with vdd - vctrl held to get the supply sensitivity. Each tap side carries a 1.0 fF bench capacitor for the tgmux input, the sampler and the d2s that will load it. The figures below are from the linecore bench (schematic).

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| span_fast_ps (band 0, swing 0.45 V) | 362.7 | 416.9 | 302.6 | ≤ 500, aim ≤ 448 |
| span_slow_ps (band 7, swing 0.36 V) | 1104.4 | 966.5 | 1119.4 | ≥ 833.3, aim ≥ 912 |
| overlap_pct | 91.1 | 90.0 | 89.8 | ≥ 10, aim ≥ 50 |
| least band ratio over the usable range | 1.88 | 1.59 | 2.03 | ≥ 1.35 |
| widest step between band mid-points (%) | 8.5 | 6.4 | 11.3 | ≤ 12 |
| lock band, swing (mV) | 4, 408 | 3, 402 | 5, 408 | |
| cell current at lock (uA) | 67.5 | 57.0 | 82.7 | about 64 at tt |
| Kdl at lock (ns/V) | 4.81 | 3.49 | 5.51 | |
| VDD sensitivity of the span (ps/mV) | 0.096 | 0.039 | 0.144 | ≤ 0.2 |
| CPU seconds | 475 | 544 | 597 | |

With 20 mV peak of supply ripple and vdd - vctrl held (band 4 at 408 mV, clean clock, 1.0 fF tap loads, tt, schematic), the delay from the clock to tap 15 moved by 4.8 ps peak-to-peak at 50 MHz and 5.8 ps at 300 MHz. This leaves about 6 ps of the 12 ps row for the DDA's supply rejection.

Under mismatch (every m expanded, 10 mV sigma `delvtrand` on each device, 4 fixed seeds, band 4 at 405 mV swing, tt, schematic), the cell delay sigma was 0.84 ps over 64 cells at a mean delay of 40 ps.

## Failures and fixes

- **Prototype capacitors too slow under the tap load.** With a 40-fin varactor on vss and a 20-fin unit, a seven-cell chain with 1.15 fF on each tap gave 31.0 ps a cell for band 0 at 0.45 V and 96 ps for band 7 at 0.36 V (tt, ideal replica loop, schematic). The prototype had no tap load. We cut the unit and the fixed load, and later dropped the fixed load altogether.
- **Small tail ran out of headroom at ss.** A stacked tail of two 2-fin m=4 devices needed vbn = 0.645 V at ss for a 0.45 V swing, and the swing stalled at 0.428 V. Doubling the tail fins brought vbn down to 0.46 V and the swing back to 0.447 V (seven-cell chain, ss, schematic).
- **Fixed varactor on vss raised the supply sensitivity.** An always-on varactor to vss gains capacitance as VDD lifts the outputs, giving 0.145 ps/mV on the span (seven-cell chain, ideal replica loop, tt). As an off NMOS with source and drain on vdd it gave 0.088 ps/mV. The fixed load has since gone.
- **No operating point with both clock inputs low.** When both bench clock sources started low, the 18 cells sat balanced at DC and neither gmin nor source stepping converged. The bench clock sources now start complementary.
- **Singular first time point at ff.** The varactors' internal nodes left the first time point singular at ff ("timestep too small" at time zero). The benches set `rshunt=1e12`, which carries under 1 pA a node.
- **Delay sweep stopped at an extreme bias.** A vbn step of 0.51 V at 0.47 V swing stopped the tt sweep with a time step too small. The vbn steps now bracket the replica point more tightly.
- **Cell delay sigma 1.46 ps.** With the pair at m=8, loads at m=4 and the tail at m=4, the cell delay sigma was 1.46 ps (same mismatch run as above). Splitting the draws by device group gave loads 1.05 ps, pair 0.76 ps, tail 0.68 ps and band capacitors 0.1 ps. The load current at a given swing is fixed, so more load devices had to come as stacks. We moved to stacked loads at m=9, the pair to m=16 and the tail to nfin=2 m=8, which gave 0.84 ps. The extra gate and junction capacitance took the place of the fixed load.
- **Band step over 12 % at ff.** With a 14-fin unit and the fixed load, band 0 to band 1 moved the mid-range span by 12.4 % at ff. The present cell has 11.3 % with the same unit, because the larger devices add capacitance that does not switch.

## Open points

- The cell has 18 devices against an aim of 16, because of the stacked loads that matching needs. Under mismatch the line has 2,268 devices.
- At tt lock the cell takes 67.5 uA against about 64 uA, so the line takes 0.85 mW against its 0.81 mW share.
- Kdl runs from 3.49 ns/V at ss to 5.51 ns/V at ff (-27 % and +15 % about tt). The loop gain will spread by as much unless the pump or the DDA makes up for it.
- At ss the cell needs vbn = 0.494 V for a 0.47 V swing, which is still within the amplifier's range.
- Cell 17's outputs carry an 8-fin gate load and the wire, but not the 1.0 fF of tap fanout.

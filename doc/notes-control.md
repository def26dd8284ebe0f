# Control path notes (dda, cp)

The control path turns the PFD pulses into vctrl. The pump moves charge onto the floating capacitor Cf (300 fF, scaled with the corner), the DDA maps capp - capn to a swing below vdd, vctrl = VDD - (V0 + A*(capp - capn)), and the cells take vctrl on their triode loads. Icp is set by a switched-capacitor reference (Cref 6.2 fF charged to VDD - vctrl once a clk_div4 cycle), so Icp/Cf follows Cref/Cf. A is about 0.97 and the full input range is +-67 mV, which maps to a swing of 0.34 to 0.47 V.

## Ports

| Block | Ports |
|---|---|
| `dda` | capp capn vctrl rail vdd vss |
| `cp` | up upb dn dnb ck en ps0 ps1 ps2 vctrl capp capn vdd vss |

| ps2 ps1 ps0 | capp - capn |
|---|---|
| 0 | released |
| 1 | +67 mV (fast end) |
| 2 | +33.5 mV |
| 3, 6, 7 | 0 |
| 4 | -33.5 mV |
| 5 | -67 mV (slow end) |

A preset disables the pump whatever up and dn do. en low also disables it.

## Design failures and fixes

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

## Results

Schematic, dda and cp testbenches, one run at each corner. The pump figures take capp - capn from the pump driving Cf and the dda; Icp is the static current with capp and capn held at vctrl.

| Figure | tt | ss | ff |
|---|---|---|---|
| A (fit over +-50 mV) | 0.970 | 0.966 | 0.969 |
| V0 (mV) | 404 | 404 | 418 |
| swing at -67 / +67 mV (mV) | 339 / 469 | 340 / 469 | 354 / 483 |
| rail trips, swing (mV) | 361 / 435 | 359 / 464 | 373 / 441 |
| dda -3 dB (MHz) | 506 | 434 | 612 |
| swing ripple for 20 mV at 50 / 300 MHz (mV) | 0.13 / 0.38 | 0.20 / 0.60 | 0.17 / 0.31 |
| dda output noise 40 MHz to 2 GHz (uV rms) | 824 | 1060 | 708 |
| static Icp up / down (uA) | 6.58 / 6.58 | 7.76 / 7.74 | 5.59 / 5.58 |
| capp - capn per ps of pulse (mV/ps) | 0.0322 | 0.0309 | 0.0387 |
| charge per 40 / 60 ps UP pulse (fC) | 0.55 / 0.75 | 0.55 / 0.78 | 0.60 / 0.79 |
| UP and DN both 45 ps, equivalent error (ps) | 0.08 | 0.71 | 0.08 |
| common mode, capn - vctrl (mV) | 285, -11 | 264, +3 | 307, -10 |
| worst preset level error (% of range) | 3.7 | 4.7 | 3.0 |
| preset settling to 1 % (ns) | 3.0 | 4.4 | 1.7 |
| kick at release (mV) | -0.25 | 0.35 | -0.31 |
| dda + cp supply current (uA) | 74.6 | 67.6 | 101.3 |

## Open points

- DDA output noise from 40 MHz to 2 GHz is 0.7 to 1.1 mV rms (schematic, .noise, dda testbench at tt, ss, ff). At 4.8 ps/mV this is several ps of span jitter, far beyond the 0.5 ps allotted to the control path in the areastrobe architecture, Loop budget. The closed-loop bandwidth must stay above 300 MHz, so only more DDA current lowers it.
- The pump's change of capp - capn per ps of pulse, at a fixed swing of 0.405 V, is 0.0322 mV/ps at tt, 4 % lower at ss and 20 % higher at ff. Cref/Cf removes the capacitor spread, but the PMOS mirror ratio and the reference's sense ripple do not track; with the line's Kdl still to come, G may leave the +-15 % window at ff.
- Icp/f_ck drops by 4 to 8 % from 300 to 500 MHz (largest at ff), because the sense node's ripple and the DIBL of the mirror change with the packet rate.
- en low with the PFD still pulsing moves capp - capn by up to about 0.16 mV a cycle at ss while nbias drains (0.07 mV at tt); with UP and DN low nothing moves. A preset holds against the pump in every case.
- cp has 51 devices against the budget of 50; the two common-mode capacitors are the additions.
- While a preset is active the dividers and the decode draw about 1 mA at tt (0.76 mA at ss, 1.5 mA at ff), the price of 5 ns settling onto 300 fF with steps fitted to 3 % (cp testbench, schematic). The settling has 40 % margin at tt and 13 % at ss, so the dividers could be made somewhat weaker.
- At a preset release the common mode drops to about 0.14 V until the pump pulses again; capp - capn moves by less than 0.4 mV.
- V0 is 404 mV at tt and ss but 418 mV at ff; the reference divider follows half of the supply step.
- The rail high trip sits 5 mV inside the fast end at ss (35 mV at tt).

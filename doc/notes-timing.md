# Timing blocks: design notes

Figures below are schematic, from the `pfd` and `timing` benches unless a note names another run.

## PFD

- **Wrong pairing when enabled above T.** Released just after a ref edge, the PFD pairs edges correctly only for spans below T. At 1.1 T the first fb edge after release belongs to the previous ref edge and is paired with the next one, a DN pulse of 0.9 T. We now delay the release with a weak stack into a 64-fin gate capacitance on the enable flop output, so the reset lets go 141 ps after the ref edge at tt (167 ps ss, 128 ps ff). Any span from that delay up to T plus that delay is paired right, which covers the fast preset and 1.1 T.
- **upb crossed 10 ps before up.** The first reset gate, an AOI21 on up and dn, loaded the output inverters, and the 2-fin pass gates hardly delayed upb. We build the reset from upn and dnn with two NOR2 gates, use 4-fin output inverters and 1-fin pass gates. The skew is 1.9 ps at tt.
- **Offset from unequal loads.** The enable flop clock loads ref and the early flop clock loads upn, so the UP half ran late and UP minus DN at zero phase error was -0.96 ps. Dummy gates on fb and dnn, equal to those clock gates, bring it to +0.21 ps at tt.
- **Operating point of the first PFD deck.** Dynamic gmin, true gmin and source stepping all failed, with a singular matrix reported at internal nodes of the gate capacitors. We did not find the cause: an operating point of pfd, d2s, div4 and sampler with static inputs converges. The benches start every transient from zero with uic, which is also the power-up case.
- **Device count.** The NAND-latch core with its input inverters is 44 devices, and the enable and early flops, the reset, the matched outputs and the dummies bring it to 81. We kept the static core because the specification asks for a NAND-latch detector.

## d2s

- **Static current on every tap.** With a 2-fin tail gated by vdd, one d2s drew 25 uA, and the core puts a d2s on every tap (18 copies, 0.3 mW at tt). A stack of two single-fin tail devices sets 11 uA (9.4 uW a copy at tt) and costs about 2 ps of delay.
- **Duty distortion under the divider load.** The amplifier output falls slower than it rises, so with the 11 uA tail and the div4 clock as load the high phase grew by 0.46 % (2.8 ps at 1.6 GHz). A 3:1 first inverter moves its threshold up, to -0.06 % at tt, -0.31 % at ss and +0.09 % at ff.
- **Delay spread under mismatch (open).** A side run of 48 copies at tt, each device with its own 10 mV draw (one seed, schematic), gives a rise delay sigma of 1.8 ps, mostly from the PMOS mirror. The ref and fb copies then add about 2.5 ps sigma to the static phase error, more than the 2 ps that the detector path has in the static phase error budget (areastrobe architecture, Loop budget). Pair m=4 with mirror m=6 brought it only to 1.5 ps in the same run, at twice the tap load, so we kept m=2.

## Sampler

- **Tap load changed with the clock phase.** The input devices carry a channel during evaluation and hardly any during precharge, so a tap crossed 0.2 ps later while clk_div4 was high. With the line, that is a pattern on the span with a period of 4 T. A one-fin gate capacitor on each input, with its channel on ck, is on while the sense stage is off. The shift is now 0.002 ps at tt.
- **Over the device budget.** With the compensation, a NAND SR latch made 19 devices. Two set PMOS and a weak cross-coupled keeper hold q with 6 devices, 17 in all.

## Divider and sampling instant

- **Sampling instant late with the divider on t1 (open).** The d2s (32 ps), the divider (19 ps into 4 samplers) and the sampler aperture (10 ps) add 61 ps at tt, against the T/16 (39 ps at 1.6 GHz) that t1 leaves. The instant falls at 18.4 % of T at 2.0 GHz tt and at 19.5 % (1.6 GHz) and 22.7 % (2.0 GHz) at ss, against the 20 % edge of the lock window. The d2s delay follows from the 35 ps tap edges and its 11 uA tail, so 39 ps is out of reach. A divider on t0 samples at 7.5 to 12.1 % of T at tt and 5.9 to 16.4 % over tt, ss and ff, inside the 5 to 20 % window at 1.2, 1.6 and 2.0 GHz.
- **Divider slowed by 17 samplers.** The core hangs all 17 samplers on clk_div4, not 4, and clock-to-q grew from 24 to 35 ps with a 6-fin driver. A 10/8-fin driver with a 3-fin output stage in flop B gives 19 ps with 4 samplers and 26 ps with 17 at tt (35 ps at ss).

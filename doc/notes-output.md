# Output path notes

Design notes for tgmux, dcc, obuf, dcsense and cmp. Figures are schematic and name the run that made them. The trial runs were single-corner transients of one block with its real load; the output bench is `benches/output.py`.

## tgmux

- **Selected tap 3.8 ps slower.** With the bare tree (single-fin PMOS pass devices) the selected tap was 3.8 ps slower than an unselected one and a tap whose first-stage device was on but whose group was deselected 2.5 ps slower (mux trial, tt, 6 kOhm taps). The on device hands the tap the group net and, through the second stage, the output net and the d2s input. We added an NMOS capacitor on every tap and on every group net, switched by the active-high select line, sized so that each tap sees the same load in all three states.
- **PMOS matching capacitors did not switch.** Our first matching device was a PMOS with source and drain on the tap. Both junctions then load the tap in either state, and 13 extra fins moved the on and off loads by almost the same amount (0.085 ps a fin of difference). We turned the device round: gate on the tap, source and drain on the select line, so the junctions hang on the select line and only the channel switches.
- **Matching tracks the corners only to about 0.5 ps.** The NMOS capacitor gains more at ff than the PMOS path it replaces. With 23 and 12 fins the span moves 0.20 ps at tt and ss and 0.49 ps at ff (output bench, sel 0, 5 and 15), inside the 0.5 ps target but with no margin at ff.
- **The matching costs devices.** The 40 matching capacitors and the 8 active-high select inverters they need bring tgmux to 136 devices, against about 120 planned. Each tap carries about 2 fF of multiplexer load in every state, which the line's fixed load can give back.
- **Operating point fails with many tied capacitors.** Decks holding the matching capacitors often stop with "Dynamic gmin stepping failed", after which source stepping converges. `spice.run` reads the gmin message as an error. The output bench sets `gminsteps=0`, which sends the operating point straight to source stepping. Any deck that includes tgmux (or the dcell band capacitors) needs the same option or a looser check.

## dcc

- **One starved inverter ran out of half period.** The first design starved both edges of one node, with NMOS code capacitors for the fall and PMOS code capacitors for the rise. MOS capacitors switch only about half of their capacitance (the overlap stays), so the fixed delay came to about 45 steps. At 0.6 % of T a step the starved node no longer reached the rails within half a period and the duty went non-monotonic (dcc trial, tt, unit of 2 fins). A conditional keeper restored the swing, but see the next note.
- **Centre moved with the corner.** With the keeper the code-16 duty sat 1.1 % above the input at tt, 4.8 % at ss and 0.3 % below at ff (dcc trials with vbn from rbias at a 0.40 V swing). The PMOS capacitors are worth 1.5 times the NMOS ones at ss and 1.15 times at ff, so the two edges drift apart. We rebuilt the corrector as four inverters whose falling edges are all starved from vbn. x and z carry the code capacitors, y and out carry a fixed copy of the code-16 load, and every timed edge is an NMOS current into NMOS capacitance. The centre then stays within 1 % over corners.
- **Step share of T still varies.** With vbn from rbias at a fixed 0.40 V swing the step is 0.47 % of T at ss, 0.63 % at tt and 0.83 % at ff (output bench). The capacitors sit close to threshold near the trip point, so their value follows Vth and temperature more than the tail current does. At ss the codes reach -7.6 % and +7.0 % from code 16, short of the ±9 % target but enough for a 45 to 55 % input with 1.3 % of line distortion. The true share at lock depends on the swing and band that the loop picks at each corner, which the output bench does not reproduce.
- **Centre pulled down by the input shaping.** Squaring up the obuf input (see obuf) moved code 16 to 0.85 % below the input duty at ss and left +6.1 % of range above it. We raised the fixed load on y and out from 58 to 62 fins, which puts code 16 at 49.96 % for a 50 % input at ss (output bench).

## obuf

- **Strobe pulse cut short by oe.** With the latch and the gate both on the obuf input, dropping oe while the strobe was high cut that pulse to 287 ps at ss (output bench, sel 3 to 4). The corrector's last falling edge is starved and slow, so the latch's PMOS clock opened before the NAND saw the input low, and the new oe reached the gate inside the pulse. Both now take a squared-up copy of the input (two inverters), and the latch clock is one further inverter late.

## cmp

- **Latch state set the decision.** The comparator first held its decision with NAND gates whose upper NMOS took the sense-amplifier outputs. The load on each output then depended on the held state, and a ±0.5 mV input stayed on its old decision (cmp trial, tt). Moving the outputs to the grounded NMOS of each NAND removed the memory, and the threshold now lies within 0.08 mV of zero on both ramps.
- **Offset used up the trim range.** With 8-fin input devices (m=4) and single latch devices the offset was 11 mV sigma over four seeds (output bench, tt), close to 0.8 % of duty. The swap cancels it in the mean, but each of the two searches must still land inside the code range. Input devices of m=16 and latch devices of m=4 bring it to 2.2 mV sigma (output bench, tt).

## dcsense

- **Averager just short at ff.** 117 kOhm and 800 fF give 93.6 ns, which is 59.9 ns at ff (0.8 × 0.8). We use 118 kOhm, 94.4 ns nominal, 60.4 ns at ff and 135.9 ns at ss.

## Output bench

- **Pulse-source taps doubled the run time.** Thirty-two pulse sources put a time-step breakpoint at both ends of every tap edge, and a 6-period multiplexer run took 30 s against 13.5 s with smooth sources (mux trial, tt). The bench drives each tap with a tanh of a sine (35 ps from 20 to 80 %) through 6 kOhm. One corner still takes about 9 CPU-minutes over two processes, most of it the 31-period path run.

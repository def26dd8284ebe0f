# Design notes

Each entry records a failure met while building areastrobe: what failed, its cause and its fix. Figures name the run that made them.

## Closing the loop on behavioural blocks

- **Prototype cell at 300 mV swing.** A four-cell chain with loads of 16 fins a side took 62 uA at 300 mV swing, but its delay fell 3.9:1 (63 to 16 ps) as the swing went from 250 to 350 mV (tt, schematic, ideal replica loop in the bench). The loads sit only 40 mV above the PMOS threshold (0.26 V at tt), so the current is nearly exponential in the swing. We moved the swing to about 400 mV with loads of 4 fins a side, which gives 60 uA and a 2.2:1 fall over 350 to 450 mV.
- **Span error paired to the wrong edge.** The first measurement paired each tap 0 edge with the first tap 16 edge after it, which takes the previous cycle's edge once the span exceeds T. Edges are now followed tap by tap, each hop being one cell delay, and a hop of half a period or more is refused.
- **Behavioural loop held 1.5 ps off.** With every block behavioural, the loop settled from -60 ps to +1.5 ps after the step and -0.8 ps before it, and stopped there (behavioural loop run, tt). The XSPICE adc_bridge in the behavioural PFD sees a crossing only at the next analog time point, up to T/200 = 3.1 ps late, which acts as a dead zone. Smoothing the behavioural pump's switches changed nothing. The transistor PFD has no such quantisation, so we accepted it for the behavioural stage.
- **Operating point of a mixed deck.** With the transistor line and bias and every other block behavioural, the operating point failed at band 3 after gmin and source stepping (loop search run, tt), while bands 1 and 2 converged and a deck of the line alone converged at bands 1, 3 and 5. The cause is in the behavioural stand-ins (their hard thresholds and XSPICE bridges at DC), so we swapped the control blocks in next instead of tuning the stand-ins. Note that the floating capacitor has no DC path in either form: every loop deck sets it with .ic.
- **Mixed deck started from an operating point would not converge.** The transistor output path failed its operating point once dcc and obuf were both present (loop preset run, tt, other blocks behavioural): obuf's enable latch holds either state while its input is high, so the DC solution is not unique. Every loop and line deck now starts from rest (uic) with the capacitor preset, and the pump is enabled after four cycles, by which time the line and bias have settled (the third edge already propagates cleanly).
- **Preset search too slow.** Finding the band and the start voltage by bisection took seven runs and 694 CPU-seconds before the 104-cycle loop run of 1,159 CPU-seconds (loop run with dda, cp, sampler and div4 behavioural, tt), over the 30-minute limit together. The start voltage now comes from one run that steps the pump's own preset codes (middle, fast quarter, fast end) with the pump off, and the band is a per-corner preset code from the line bench, as the specification's start from preset codes allows (32 CPU-seconds in the behavioural run).
- **First mixed loop.** With the transistor line, bias, PFD, d2s, multiplexer and output path, and dda, cp, sampler and div4 still behavioural, the loop started 61.8 ps short, took a 30 ps step with a 5.8 ps peak, and held +1.8 ps over the last 32 cycles at 1.11 mW (loop run, tt). Its cost was 11.1 CPU-seconds a cycle.

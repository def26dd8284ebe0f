Design review
=============

The plan was read against the areastrobe specification before any circuit was drawn, by working concrete
cases through it: headroom, range, stability and start-up at the worst corner, the logic's sequences, the
budgets and the CPU time of the longest run. Findings R1 to R11 came from the first reading and R12 to R16
from a second one. R17 to R23 came from a reading of the first closed loop in transistors, its
netlists, benches and figures, with arithmetic on the measured pieces. R24 to R30 came from a reading of
the logic and model landing with the figures of a sign-off run on a clean clone. Each line gives the failing case, its severity, the fix (or the reason for none) and
the test or run that covers it. A cover marked *not built* names the part it comes with; that part is on
``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 10 mV threshold sigma on each device, whatever its size, gives the pair 14 mV of offset and
       2.4 ps of crossing shift a cell; with the span held at T the worst tap over 20 seeds is near 12.6 ps
       against the 8 ps row.
     - blocker
     - Input devices m = 8 and load devices m = 4, each drawn on its own under mismatch; swing about
       400 mV; cell sigma at most 1.0 ps.
     - ``tests/test_mismatch.py`` (split devices expand and draw their own offsets); ``mismatch`` bench
       (tap_spacing) *not built*.
   * - R2
     - A PFD enabled with the span between T and 2T pairs tap 16 with the tap 0 edge two periods on, so
       the search reads every band as slow and a running pump walks to a 2T lock.
     - blocker
     - The PFD is enabled only at band 0 with the fast preset (span at most 500 ps) and then stays
       enabled; every preset before the pump starts leaves the span below T.
     - ``pfd`` bench at 0.9 T and 1.1 T in both edge orders (row pfd_order); logic bench cases lock_1g6 and
       lock_2g0.
   * - R3
     - A flop on fb sampling UP means "late", so a search that reads it as "early" runs to an end band.
     - blocker
     - ``early`` is DN sampled by a flop on ref, high when tap 16 came first.
     - ``pfd`` bench at T - 20 ps and T + 20 ps (row pfd_early); logic bench on the model (every lock case).
   * - R4
     - The sampled first-order loop's -3 dB point is near -ln(1 - G) f/2pi, so G centred at 0.17 gives
       61 MHz at ff from cap_scale alone, 68 MHz with the DDA pole.
     - blocker
     - G centred at 0.145; Icp from a switched-capacitor reference whose Cref shares cap_scale with Cf.
     - ``model`` bench (loop_bandwidth); pump bench prints Icp against the ck frequency.
   * - R5
     - Samplers clocked 0.07 T after t0 leave 2 ps at 1.2 GHz and 55 % duty, so lock never asserts.
     - major
     - Divider and samplers clocked from a tap through a d2s. From t1 they fired 22.7 % of T after t0 at ss
       and 2.0 GHz, past the window, so the divider now takes t0 through its own d2s (6.6 to 18.3 % of T, timing bench).
     - ``timing`` bench, sampling instant at 1.2, 1.6 and 2.0 GHz (rows sampling_latest and
       sampling_earliest); logic bench cases duty_45 and duty_55.
   * - R6
     - The fastest band whose mid-range span reaches T can leave 22 ps of control, and the loads lose 32 %
       of mobility from 0 to 105 C, so the control rails while ``locked`` stays high.
     - major
     - Search for the band that holds T in the middle half of its control range; bands sized against the
       line's drift; ``rail`` sets ``lost``.
     - Logic bench case rail_stuck; drift make target *not built*.
   * - R7
     - A ``sel`` change on clk_div4 can cut a strobe pulse short or add one.
     - major
     - ``oe`` passes a latch in obuf that is transparent only while its input is low; the logic drops
       ``oe``, changes ``sel`` and raises ``oe``.
     - ``output`` bench, shortest strobe pulse as oe and sel change (rows strobe_pulse_oe,
       strobe_pulse_sel_0_15, strobe_pulse_sel_3_4).
   * - R8
     - An ON gate loads only the selected tap, so sel = 15 lands 4.7 ps early against sel = 0.
     - major
     - The selected tap carries the same load as the others: a switched capacitor on every tap and group net
       of the multiplexer, and a load-only multiplexer input on t16.
     - ``line`` bench steps the code and prints how far the span moves (row span_code_move).
   * - R9
     - At 48 uA and 200 mV the line alone gives 1.13 ps of random jitter, 1.42 ps in all at tt.
     - major
     - About 400 mV swing at 67.5 uA a cell (linecore bench, tt); the whole loop takes 1.17 mW (loop
       bench, tt).
     - ``loop`` bench (power); ``line`` bench (cell current); ``model`` bench (random_jitter).
   * - R10
     - The mismatch bench as first planned needs some 80 CPU-minutes, and the loop command runs past its
       time-out.
     - blocker
     - Split devices stay one instance without mismatch; the simulator's rate is measured first and every
       bench costed from it; the loop command sets its minutes.
     - Measured rate and bench times in the README.
   * - R11
     - A fixed-strength skew gives 0.46 % quantisation at tt and up to 0.70 % at ss, and the range at ff
       is short of a 45 or 55 % input.
     - major
     - The code is the rounded mean of the swap-low and swap-high results. Legs biased from the line's vbn
       still moved the step from 0.46 % of T at ss to 0.73 % at ff, because the code capacitors' gate
       capacitance follows the oxide; the legs are now stacks at full gate drive (0.63 to 0.69 % a code).
     - ``dcc`` bench (duty_trimmed), 45, 50 and 55 % input, 6 seeds, every corner; ``output`` bench prints
       step and range.
   * - R12
     - The pump's ``mid`` and ``fast`` inputs cannot set the quarter points or the slow end that the band
       search must test, and no row shows it because the logic bench runs on the model.
     - blocker
     - The pump takes a 3-bit preset code with five levels (fast end, both quarter points, middle, slow
       end).
     - ``cp`` bench (row cp_preset); the model's preset levels and settling from its own pump run at each corner.
   * - R13
     - A band 0 fast end of 490 ps passes band_fast at ss and 2.0 GHz, but T then lies in the 20 mV rail
       zone, so ``rail`` sets ``lost`` and auto_relock restarts the sequence without end.
     - major
     - band_fast and band_slow are measured at the control values where ``rail`` trips; the logic's
       cal_fail test uses the same values.
     - ``line`` bench (band_fast, band_slow at the rail-trip points); logic bench case cal_fail_rail_zone.
   * - R14
     - The line's own mismatch widens the pulse by about 2 ps sigma a cell, 8 ps at tap 15, which with a
       45 % input leaves 1.2 sigma of trim range, and the duty bench starts at the multiplexer output.
     - major
     - Trim range +-9 % of T; the duty bench input is widened by the line's 3-sigma distortion (1.3 % of T
       until the mismatch bench measures it). The range reached is -11.7 / +9.7 % at ss, -10.1 / +9.3 % at
       tt and -10.0 / +9.4 % at ff (output bench).
     - ``output`` bench prints the range; ``dcc`` bench with the input widened to 43.7 and 56.3 %.
   * - R15
     - A ``sel`` write keeps a duty code trimmed at another tap, and a write during a trim blanks the strobe
       while the averager is deciding.
     - major
     - A ``sel`` change aborts any trim and starts a new one once the strobe is back and the averager has
       settled.
     - Logic bench cases sel_during_trim and sel_after_trim.
   * - R16
     - A 60 ns averager read as the nominal value is 135 ns at ss, so a 300 ns wait leaves 11 % of the first
       error and the first decision can be wrong.
     - major
     - The largest time constant over corners and the least wait in clk_div4 cycles are stated with
       dcsense; the model carries the averager at each corner.
     - ``output`` bench, time constant and wait (row averager_tau); the model's averager at each corner; logic bench case sel_during_trim;
       ``dcc`` bench, where the RTL's trim fails if it votes before the averager is within 0.1 % of duty
       of its settled value.
   * - R17
     - The pump's reference powers up with its gate at 0 V, so the mirror, the bias and the amplifier's
       tail are all off; while ``en`` is low nothing can start it, and every loop deck seeded its gate.
     - blocker
     - A start-up leg in ``cp`` that works with ``en`` low and ck running or static; the pump is
       disabled at its switches so the reference keeps running. No deck seeds a node inside the IP.
     - ``cp`` bench, supply ramp with no seed at every corner (row cp_reference_startup, 14 / 15 / 13
       clk_div4 cycles at tt / ss / ff); no deck seeds a node inside the IP, and the loop decks start Cf
       from the pump's preset, which the logic holds at the operating point.
   * - R18
     - The seeded reference settles in about 150 ns while the loop run ends at 57.5 ns, so the step
       response was taken with a pump current still moving (G 1.2 to 1.3 times the settled estimate).
     - serious
     - The reference settles from the deck's operating point well before the PFD is enabled.
     - ``cp`` bench, start from the operating point (row cp_reference_settle, 10.7 / 10.7 / 12.8 ns);
       ``loop`` bench prints refgate at the step and at the end, 90 cycles after the operating point
       (0.000 % apart at tt, loop bench by hand).
   * - R19
     - UP and DN overlap for the reset pulse, so a current error between single 12-fin sources and
       sinks moves charge every cycle: about 12 ps sigma of static phase error, and the d2s copies on
       ref and fb add 1.8 ps sigma each.
     - blocker
     - Pump sources, sinks and mirrors and the d2s input pairs split, each device drawn on its own
       under mismatch; the static phase error includes the worst seed of the detector path.
     - ``loop`` bench, seeded detector path (both d2s, pfd, cp, Cf and dda, 16 seeds, taps replayed from
       line cells) at every corner, spe_ps with the worst seed. With the d2s of R26, ``make loop-seed``
       held −5.12 ps with seed 14 against the sum of 0.49 − 5.42 = −4.93 ps (tt), inside 1 ps; before it,
       11.40 ps with seed 6 against 10.80 ps.
   * - R20
     - G is 0.163, 0.100 and 0.213 at tt, ss and ff (45, 27 and 61 MHz), and under mismatch the pump
       current passes two mirrors of 2-fin devices.
     - blocker
     - Mirror devices split; the pump reference charges Cref to the swing less a load-like Vsg and
       60 mV, so Icp follows the loads' overdrive, which sets Kdl at the lock point.
     - ``model`` bench (loop_bandwidth, also at 1.2 and 2.0 GHz): 41.4 / 32.9 / 55.1 MHz at tt / ss / ff,
       within 30 to 60 MHz at 1.2 and 2.0 GHz too; ``cp`` bench prints the gain spread over 16 seeds
       (4.8 % sigma, worst −11.0 %, tt, with Cref at 31 fF).
   * - R21
     - The 1-fin rail sensors trip with 22 to 39 mV sigma against trips 24 to 31 mV from the lock
       point, so ``rail`` can sit high in lock and the loop relocks into the same band without end.
     - serious
     - Two comparators of split PMOS pairs hold capp - capn against a fixed share of the swing from a
       resistor string, so the trips sit near +-50 mV with 3 to 4 mV sigma; the logic arms ``rail`` only
       after the pump release, and a second rail trip in the same band sets ``cal_fail``.
     - ``dda`` bench, trips over 16 seeds at every corner (rows rail_trip_inner and rail_trip_outer);
       logic bench cases rail_stuck and cal_fail_rail_zone.
   * - R22
     - The DDA's output noise above the loop bandwidth (0.60 mV rms at tt) times the line gain of
       5.21 ps/mV gives about 2.9 ps rms at tap 15, twice the random jitter row.
     - blocker
     - A shallower line gain (bands stepping 8 to 9 % with about 1.25:1 a band) with the pump current
       raised to keep G, and a quieter DDA, within 2 mW.
     - ``model`` bench (random_jitter) by source, open. Three attempts on the DDA's output stage and the
       replica amplifier (notes, Control-path noise) reached 2.69 ps at tt at best, and are not in the
       netlists yet; the shallower line gain and a quieter DDA first stage are *not built*.
   * - R23
     - Mismatch was drawn only on the line; the pump, rail sensors, d2s, samplers and PFD had single
       devices in matching paths and no seeded bench.
     - serious
     - Every device of a matching path split with its reason beside it, and a seeded bench at tt for
       each block with such a path.
     - ``cp``, ``dda``, ``timing`` (d2s delay, sampler decision) and ``loop`` (detector path) benches at tt
       with 16 seeds. The sampler's inputs and latch and the PFD's latch are single-fin devices, the
       smallest unit, each drawn on its own; the PFD is drawn in the detector path at every corner, where
       seed 6's PFD draws alone move the offset by 0.67 ps (tt).
   * - R24
     - The model scaled its pump run's charge only by the voltage across Cref, while Icp goes with f_ck,
       so its G at 1.2 GHz was 4/3 of the circuit's and at 2.0 GHz 0.8 of it.
     - serious
     - The kernel and ``Params.gain`` scale the charge by f_ck against the pump run's own ck, which the
       run measures. G is then nearly the same at every frequency and the bandwidth goes with f.
     - ``tests/test_model.py`` (doubling f_ck doubles the charge a ps); ``model`` bench, G and bandwidth at
       1.2, 1.6 and 2.0 GHz (tt by hand: G 0.154 / 0.149 / 0.152, 32.0 / 42.1 / 55.3 MHz); lock_time and the
       logic bench rerun (304 cycles).
   * - R26
     - The detector path's sigma of 5.4 to 5.9 ps, most of it from the two-fin d2s pairs on ref and fb,
       puts 6 to 9 % of parts over the 10 ps row, and the loop mean plus 3 sigma at 16 to 18 ps.
     - serious
     - Every d2s, ref, fb, the divider's, the output's and every tap's dummy alike: eight split fins a
       side on the pair, four on the mirror and a two-fin tail stack. spe_3sigma_ps is printed beside
       spe_ps.
     - ``loop`` bench (tt by hand): detector sigma 2.90 ps, spe_ps 4.93 ps, mean plus 3 sigma 0.49 + 8.69 = 9.17 ps; ``line``
       bench span_fast 459.4 ps at ss (limit 500).
   * - R27
     - The loop bench forced bands 2, 2 and 4, so the ff loop ran in a band that the search did not pick.
     - serious
     - The loop bench runs its model block runs first, runs the RTL's search against that fitted model
       and runs the loop, the detector path and the comparison in the band it chose, which it prints.
     - ``loop`` bench at every corner (``band``, ``search_lock_vd_mv``).
   * - R28
     - After a relock into the band that tripped, ``same_band`` stayed set in lock, so any later trip set
       ``cal_fail``.
     - serious
     - A lock that holds 1024 clk_div4 cycles with ``rail`` low clears ``same_band``.
     - Logic bench case rail_relock_same_band (trips 1016, 1032 and 4096 cycles into the hold); rail_stuck
       still ends in ``cal_fail``.
   * - R29
     - The loose solver tolerances of the loop, detector and line decks were compared with ngspice's own at
       tt only, while ss holds the pump reference's slowest settling.
     - minor
     - None needed: the comparison at ss and ff moved no figure by more than 0.07 ps.
     - ``make loop-tolerances`` at ss and ff (notes, Sign-off runs): held mean 0.003 / 0.043 ps, step
       response 0.005 / 0.063 ps, detector seed 0.0004 / 0.0014 ps. At ff the main deck's second run kept
       ngspice's own reltol with the loose abstol and vntol, because no shunt gave an operating point under
       all of ngspice's own.
   * - R25
     - After the 30 ps step the transistor loop kicked about 14 % less than the model and then decayed
       faster (0.23 against 0.19 a cycle at tt), and at ff its step bandwidth was 65.8 MHz; model_err_pct
       also counted the two static levels as response.
     - blocker
     - The loop bench prints both loops' decay, G and step bandwidth, and model_err_pct compares the two
       responses each less its own level before the step. Block runs placed the cause in the pump block:
       the PFD widens the leading pulse by 1.17 ps a ps of error up to about 10 ps, the charge a ps of
       width falls at long pulses, and the DDA's gain is 1.05 at the common mode that the pump holds
       (capn about 34 mV below vctrl) against 0.97 with capn at vctrl. The model takes the pump's step
       from a table of errors from 0 to ±120 ps and the DDA at the pump's common mode. Cref went from 25
       to 22 fF, which keeps bw_mhz at ff inside the window; the ratio of G at ff to G at ss did not move
       in five attempts (notes, Model).
     - ``loop`` bench by hand on the mended pump: model_err_pct 6.45 / 7.85 % at tt / ff, step bandwidth
       53.6 / 61.3 MHz (transistors) against 53.3 / 67.0 MHz (model); ``model`` bench bw_mhz 42.7 / 31.8 /
       57.1 MHz at tt / ss / ff. The presets and rail trips placed for capn at vctrl are open
       (preset-rail-placement on ``signoff/pending``).
   * - R30
     - The preset dividers draw about 1 mA whenever a preset is active, so the IP draws more while it
       calibrates than in lock, and the power row is read in lock only.
     - minor
     - The loop bench prints the supply power with the PFD running and the pump's preset holding Cf,
       before the release, which is the state of the band search.
     - ``loop`` bench (power_preset_mw at every corner); README and plots redrawn from the current design.
   * - R38
     - 1.2 GHz, tt, 28 C: band 7's slow-end span, 1.963T, lost a PFD edge; the slow end test read
       `early` alone and set cal_fail.
     - serious
     - Upper test chooses band 7; q8 votes.
     - ``search`` bench rows; two logic cases; ``make slow-end``.
   * - R39
     - Transistor loop step decay: about 65 MHz at ff, 31 at ss; the pump's charge a ps grows as the
       PFD's reset pulse shortens, most at ff.
     - serious
     - Stacked reset fins; Cref 25 fF.
     - ``loop`` row loop_bandwidth_transistor, every corner.

Design review of the plan
=========================

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases through it by hand and with small cycle models of the loop equations. No circuit was simulated for the review. A second reading of the plan added four cases (R15 to R18). Each finding below holds for the plan as first written, the plan now carries the fix, and no limit of the specification was eased.

The last column names the test or run that covers the case in this tree, or says "not covered yet" and names the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At N = 10, alpha = 0.2 with beta = alpha²/4 puts the closed-loop -3 dB point at 6.05 MHz once the loop is sampled with one cycle of latency, so the bandwidth row fails at every corner before any error is counted.
     - serious
     - alpha = 0.125 from the exact sampled loop (3.12 MHz), error budget redone about it
     - ``tests/test_sampled_loop.py`` (3.12 MHz for 0.125 and 6.05 MHz for 0.2); model ``bandwidth`` row not covered yet (model)
   * - R2
     - Kp was 0.4 to 1.5 DAC steps a TDC step, so at an error of one step the proportional term rounds to 0 or 1 step and the effective alpha swings from 0 to 0.5.
     - serious
     - 11-bit fine DAC with three tracking bits of 1/8 weight, six fractional bits in the filter
     - ``dco`` bench prints ``tracking_lsb_ppm_max`` at every corner; RTL test of the PI arithmetic in ``tests/rtl``
   * - R3
     - On a cold start the divider runs free through the search, so tracking starts at any phase. Past the high time of ``div_clk`` the saturated code flips sign, and about a third of start phases run the integrator to the end of the DAC with no error raised.
     - serious
     - synchronous restart of DCO and divider at TRACK entry, slip memory, saturated code weighted ±8, return to search after 500 cycles without lock
     - synchronous start and slip memory: RTL tests in ``tests/rtl``; the ``loop`` bench's settling run at every corner, which found that a fast crossing was taken for a slip and that a saturated code wound up the integrator (both mended); entry-phase sweep not covered yet (model)
   * - R4
     - ``dco_start`` left the logic 0.4 to 1.1 ns after the reference edge, so the first feedback edge was 11 to 14 steps late and relock took 3.4 µs at the fast corner. The first DCO edge also raced the ``div_rst`` release.
     - serious
     - ``start_retimer`` raises ``dco_start`` on a ``ref_tdc`` edge, ``div_rst`` released a cycle earlier, step range restated as 15 to 35 ps
     - ``loop`` bench prints the first feedback error of its transistor check at every corner (0.25 to 1.24 ns, open in ``signoff/pending`` as ``start_offset``); the divider's first edge now comes from the N-th DCO edge (``div`` bench); wake bench not covered yet (standby)
   * - R5
     - The acquisition windows of the first plan left a gap at 875 to 892 MHz (N = 9) at the slow corner, and at the fast corner N = 6 needed fine code 39 in the lowest band.
     - serious
     - fine span of at least 25 %, range sized to the acquisition windows, keep the band whose code lies nearer mid-scale after one retry
     - ``dco`` bench prints every band's acquisition window and ``acq_overlap_min_pct`` at every corner; cold start at N = 6 to 10 not covered yet (model)
   * - R6
     - Gain counts over 128 cycles at a random divider phase gave K_DCO to ±8 to ±10 %, and the slow ring gave only 35 prescaler counts, so the bandwidth fell to 2.34 MHz.
     - serious
     - divider restarted for each window, 256-cycle windows at fine 1/8 and 7/8, ring counted over 256 cycles
     - not covered yet (sequencer and model)
   * - R7
     - At the slow corner the TDC error is a limit cycle across the ±tau/2 dead zone, not white noise, and a cycle model gave 20 to 22 ps rms against 15 ps.
     - serious
     - tau of 35 ps or less at the slow corner, tracking LSB of 1.5·10⁻⁴ f or less, dead zone booked at tau/√12
     - ``tdc`` bench prints ``tau_ps`` at every corner; jitter row not covered yet (model)
   * - R8
     - In standby the reference keeps clocking the logic, and the first refbuf alone drew 167 µA against the 10 µA row.
     - serious
     - ``ref_tdc`` gated by ``tdc_en`` inside ``refbuf``, always-on path below 30 fF
     - ``refbuf`` bench prints the supply current with ``tdc_en`` low; standby row not covered yet (standby bench)
   * - R9
     - ``out_en`` from the logic lands anywhere in the DCO cycle, so a runt pulse reaches the SoC clock at standby entry, wake and reset.
     - serious
     - ``out_en`` retimed by two ``dco_clk`` flops into a latch open while ``dco_clk`` is low, ``out_en`` raised only after lock
     - ``outbuf`` bench prints the shortest ``CLK_OUT`` pulse against 40 % of a period; wake bench not covered yet (standby)
   * - R10
     - The logic's 8 pC a cycle on the DCO supply rings 0.5 Ω, 1 nH and 100 pF by 18 to 78 mV, which neither the budget nor the period deck had.
     - serious
     - separate ``VDDA`` for DCO and bias, shared-ground model and the logic's charge in the period deck
     - ``VDDA`` is a pin of its own in ``spice/igla_analog.sp``; period row not covered yet (period bench)
   * - R11
     - The TDC code changes 0.25 to 0.65 ns after the reference edge while the logic's clock tree reaches its flops 0.2 to 0.7 ns after it, a race that neither co-simulation nor the flow sees.
     - moderate
     - ``tdc_q`` captured on the falling edge of ``ref_clk``, one cycle of latency in the loop design, input delays in the SDC
     - RTL test of the falling-edge capture in ``tests/rtl``; flow rows not covered yet (flow)
   * - R12
     - A reference 20 % high locks at 1.2 GHz at the typical and fast corners with no error, since nothing on chip knows an absolute frequency.
     - moderate
     - the error case is a reference whose N·f_ref lies outside every corner's span (45 MHz at N = 6, 200 MHz at N = 10)
     - not covered yet (model ``search_error``)
   * - R13
     - At the fast corner the ring and mux imply tau of 19 ps, and with tau now 15 ps the ring reaches 3.5 GHz.
     - moderate
     - prescaler first stage good to 4 GHz at the fast corner
     - ``presc`` bench at the fast corner
   * - R14
     - 50 steps a DCO cycle is 20 ps, as large as the fast TDC step, and a 200-step loop run would take 40 to 80 minutes a corner.
     - moderate
     - loop run of 100 reference cycles from a 2 tau phase step at 50 steps a cycle; 200 steps only in the 20-cycle period bench
     - ``loop`` bench prints ``cpu_s`` at every corner
   * - R15
     - Lock at -40 °C and warm to 105 °C without a restart. The band is held in lock, the constant-gm current rises with temperature, and the ring speeds up by tens of percent, so the fine code reaches its end and the loop drops out under a running SoC. Every row calibrates at its own temperature, so none shows it.
     - serious
     - a bias whose current is flat in temperature, and a fine range sized so that the drift at a held band over temperature and supply fits beside the acquisition window
     - held codes at tt and 1.8 V (DCO, outside CI): 1000 MHz at -40 °C became 1197 MHz at 27 °C and 1356 MHz at 105 °C, 92 % of the fine span, so the case holds and is open in ``signoff/pending`` (``temperature_drift``)
   * - R16
     - The period bench ran from preset codes with no RTL at N = 10 only, so neither a fine code crossing mid-scale with skewed bits nor the 1.67 times larger disturbance at N = 6 was seen.
     - serious
     - retime the fine bits at the DAC, run the period bench at N = 6 and N = 10 with proportional steps forced across mid-scale and the remaining bit skew
     - not covered yet (period bench); the rule stands in the pending row of ``period_jitter``
   * - R17
     - The DAC need only be monotonic to 8 bits, so a carry step of several tracking LSBs is allowed. At the slow corner it drives a limit cycle of about ±27 ps and the jitter budget to about 17.5 ps.
     - serious
     - a carry step error of about one tracking LSB at most (segmentation or a separate tracking DAC), with the worst carry step under mismatch in the jitter model
     - DAC carries in a scratch run (DCO, outside CI): 1.33 to 1.39 LSB at the nominal carries, and -6.4 LSB at 1023 to 1024 in one of six mismatch draws, so the case holds and is open in ``signoff/pending`` (``dac_carry``)
   * - R18
     - A 200 MHz reference at N = 10 clocks the logic at 5 ns, while the flow closes timing at 10 ns, so a search path between 5 and 10 ns fails at the slow corner with positive reported slack and the error bit may never rise.
     - serious
     - time the sequencer, search counters, comparison and error register at a 5 ns reference period at the slow corner
     - not covered yet (flow); the rule stands in the pending row of ``flow_setup_slow``

Third and fourth readings: the first closed loop and the revised plan
----------------------------------------------------------------------

The first closed loop was read against the plan (netlists, the loop bench and its waveforms, the block notes and the figures that the README cites), and the revised plan was read again by one reviewer with the measured figures of the first loop. The whole transistor loop was then run once outside CI. R19 to R33 are those findings in order. The plan carries each fix, and no limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - Relock after 1 % drift at the fast corner. A saturated code moved only the proportional path, whose largest correction is 0.8 % of f in the acquisition gear, so the phase never came back into range and the loop went back to SEARCH after 500 cycles.
     - serious
     - saturated codes move the integrator at a bounded weight (``SAT_WEIGHT``, 7 from the model's sweep)
     - ``tb_filter`` (weights 0, 4 and 8, both signs); model ``relock`` cases at +1 % and -1 % over start offsets of 0.1 to 1.4 ns at every corner; the sweep in the note on the saturated weight (weight 0 fails 16 of 48 relocks, 1 to 8 pass all)
   * - R20
     - Warm-up in lock. Held codes ran from 1000 MHz at -40 °C to 1356 MHz at 105 °C at typical, because the constant-gm current rose with temperature.
     - serious
     - bias current that falls with temperature (res_high_po across the diode), range re-sized with it; that bias held the drift to 1.40 % at tt, 4.22 % at slow and 4.67 % at fast but oscillated under the DAC's load and was withdrawn, so the case is still open
     - ``dco`` bench prints ``drift_pct``, held by the project's row ``dco_temperature_drift`` (34.2 % at tt with the constant-gm bias, open in ``signoff/pending``); model ``warmup`` cases, which fail at every corner
   * - R21
     - DAC carries under mismatch: -6.4 tracking LSB at 1023 to 1024 in one of six draws, and 1.33 to 1.39 LSB at every tracking carry.
     - serious
     - upper bits segmented into equal units with thermometer decoding, tracking bits cut from one unit
     - a segmented DAC met every carry over 10 mismatch samples (0.91 to 1.09 and 0.29 to 1.75 LSB) but its on-cell decoders made every DCO transient four times slower, so it is kept out of the tree until the decoding moves into the logic; open in ``signoff/pending`` (``case_dac_carry``)
   * - R22
     - The transistor check started 0.25 to 1.24 ns off, so every code it saw was saturated and it gave nothing to compare with the model.
     - serious
     - a short first transistor run measures the start phase and frequency, the code is trimmed and the reference shifted, and a 2 tau step inside the check is compared with the model
     - ``loop`` bench prints the start error, the start phase and ``model_error_pct`` at every corner (start within 116 ppm and 6.3 ps; the comparison misses by 81 to 92 %, open in ``signoff/pending``)
   * - R23
     - The filter gain was the typical one at every corner, so alpha was 0.063 at slow and 0.23 at fast.
     - serious
     - Kp computed in the RTL from the CAL and GAIN counts by a sequential divider
     - ``tb_kp`` (unequal counts in both orders); the loop benches preset the counts and read Kp from the RTL; model ``bandwidth`` at every corner
   * - R24
     - Power was measured with ``CLK_OUT`` gated, while the row is the IP in lock at 1.0 GHz driving its load.
     - moderate
     - power window in lock with ``out_en`` high and 200 fF on ``CLK_OUT``, plus the logic's power from OpenSTA
     - not covered yet (power row, open in ``signoff/pending``)
   * - R25
     - The TDC's nonlinearity was measured only at typical, where mismatch samples run.
     - moderate
     - nominal nonlinearity at every corner
     - ``tdc_dnl_drawn`` of ``signoff/tdc.toml`` at tt, slow and fast, on the drawn core, extracted: 0.241, 0.207 and 0.247 LSB (the CI run of commit 67ec4f3); on the schematic, the ``tdc_nominal`` bench and its row ``tdc_dnl_nominal`` gave 0.140, 0.166 and 0.137 LSB before the core was drawn
   * - R26
     - CI took about 40 minutes and 238 CPU-minutes with the DCO bench at 20 to 35 minutes a corner.
     - moderate
     - frequency runs at 50 steps a cycle with the fewest cycles, a threshold search in place of the TDC's phase sweep
     - ``dco`` bench 20 to 24 minutes a corner and ``tdc`` 4.5 to 6 minutes a sample with every bench side by side in CI (53 minutes in all); the model and loop benches are over 25 minutes a corner (open in ``signoff/pending`` as ``bench_time``); the README records each bench's time
   * - R27
     - A temperature-flat bias removes the offset that the constant-gm current gave the locked corners, so range_low fails at fast and range_high at slow, and 200 MHz at N = 10 locks at fast.
     - serious
     - range re-sized with the final bias, high error reference 10 % above each corner's measured top
     - ``dco`` bench rows at every corner and at the crossings (``make crossings``); model ``out_of_range`` cases with both error references at every corner
   * - R28
     - A bias that drifts +4 % cold and -4 % hot moves a cold lock by 7.7 % of f while the window edge leaves 4.4 % at slow.
     - serious
     - drift held to about 4 % between any two temperatures, window sized to it
     - ``dco`` bench ``drift_pct``; model ``warmup`` cases locked at -40 and 105 °C from both window edges
   * - R29
     - Relock at typical after +1 % drift with integral action on saturated codes: the phase crossed the seven in-range codes in one cycle, the jump from 0 to 8 was read as a slip, and the loop ran to the DAC's end.
     - serious
     - slip decided from the divider (a reference period with no ``div_clk`` edge or two), acquisition gear held until 8 in-range cycles
     - ``tb_slip``, ``tb_decode``, ``tb_gear``; model ``relock`` cases at every corner
   * - R30
     - The check was in lock in phase only, and the settling run's straight-line DCO put the code 20 LSB off, so the check saturated within three cycles.
     - serious
     - the check starts in phase and frequency from the measured state, and the settling run is the model with its DCO table measured about the lock code
     - ``loop`` bench prints the start frequency error and the first codes
   * - R31
     - Carries of 0 to 2 LSB allow a tracking gain 14 % off the mean that GAIN measures at the fast corner, which moves the bandwidth to 2.34 or 4.16 MHz.
     - serious
     - tracking carries within 1 ± 0.25 LSB, the term booked in the bandwidth budget
     - model ``carry`` cases at the worst measured carries; tracking carries of the present binary DAC are 0.84 to 1.11 LSB at tt (blocks bench); the segmented DAC is open with R21
   * - R32
     - CPU time: a 20-cycle period deck at 200 steps would take about 48 minutes, and ten TDC samples at 12 minutes took half of CI.
     - moderate
     - period bench with only DCO, divider and outbuf on transistors, TDC samples by threshold search
     - TDC as R26; period bench not covered yet (open in ``signoff/pending``)
   * - R33
     - The whole transistor loop at typical never asserted lock in 100 cycles: the frozen integrator and the saturated proportional term made a false equilibrium outside the TDC's range.
     - serious
     - integrator acts on saturated codes (R19), settling run fitted about the lock code (R30), check started in lock (R22)
     - ``make loop-full`` at typical, run once outside CI after the repairs (commit 6bd10ed, constant-gm bias, unfiltered DAC): still no lock in 210 cycles. The phase was pulled from 578 ps to within the TDC range by cycle 15, then held a limit cycle of -203 to +220 ps (117 ps rms) with a period near ten reference cycles, fine swinging 842 to 982 (see R35). Run again on commit 6aa8fd3 (shaped bias, filtered DAC, DCO transient in the model): no limit cycle; the phase converged and lay within one TDC code for the last 23 of 154 tracking cycles, short of the detector's 32, so it still printed ``lock = 0`` (open in ``signoff/pending`` as ``loop_whole_transistor``)
   * - R34
     - The bias shaped against temperature oscillated at 59 MHz in every load: with the resistor across its diode the core has no operating point of its own, so the start-up loop stays active, and it had 33.5 dB of gain and -20° of phase margin.
     - serious
     - a resistor and two MIM capacitors compensate the start-up loop (phase margin 74 to 85°), enabled through a VDDA inverter so that the start stays fast
     - ``bias_start`` bench and project row ``bias_start_dac`` (DCO stopped, running and disabled) at every corner
   * - R35
     - The transistor DCO drifts 0.09 to 0.5 % of f over the 20 reference cycles after a start, and its first period after a fine-code step moves the wrong way; the model had neither, so it disagreed with the transistor check by 81 to 99 % and missed the limit cycle of the whole transistor loop.
     - serious
     - start drift and code-step response measured at the lock code in the block characterisation and carried by the DCO model
     - block characterisation ``dco.transient``; ``loop`` bench ``model_error_pct`` (5.9, 17.5 and 21.4 % at tt, slow and fast in the CI run, the last open in ``signoff/pending``); model and logic benches pass every case with the measured transient
   * - R36
     - At fast the loop's first update after the check's step crossed the DAC's mid-scale carry at 1024, and the DCO ran 15 % slow for two periods, losing about 460 ps in one cycle.
     - serious
     - a carry must land as its own step with no glitch (segmented DAC, case ``case_dac_carry``)
     - ``loop`` bench at fast; with the shaped bias the fast lock code moved to 886 and the check locks, but the carry hazard stays open with ``case_dac_carry`` in ``signoff/pending``
   * - R37
     - Noise of the bias block and of the DAC's mirror reached the gate of the ring's tails, 1 fC there moving the output 9.7 ps, for 38 ps rms integrated.
     - serious
     - mirror gate filtered by 20 Mohm and a MIM capacitor (corner near 1.3 kHz) with a switch that charges it while the DCO is stopped; twice the current in the control diodes at half the tail ratio
     - ``dac_noise`` and ``dac_start`` benches; the model bench's ``jitter_rms_ps`` at every corner


Fifth and sixth readings: the calibrated loop and its logic
-----------------------------------------------------------

The calibrated loop was read against the plan (the DCO, DAC, band bank and bias netlists with a deck of their own, the TDC, divider and logic sources with a synthesis and a quick static timing estimate, and the model on cases that its bench did not hold), and the fixes were then worked through by one more reviewer. R38 to R44 are the findings on the logic, the model's cases and the CI time. The findings on the off band plates, the steered and segmented DAC and the mirror gate at the start are R45 to R50 below. The finding on the drawn TDC loads is R51 below, and the findings on the flow timing come with the flow and are listed in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R38
     - A StrongARM stage within about 1 ps of its threshold changes its bit up to 5.2 ns after the reference edge. The count and the one-hot select sat ahead of the falling-edge capture, so a late bit could leave no code or two, and the filter ORed the candidates: no code gave fine 0, and codes 4 and 5 together gave 2046.
     - serious
     - raw ``tdc_q`` captured on the falling edge, a second stage on the next rising edge with no logic between them, and the count of ones taken from the second stage, which gives one code for each of the 256 patterns. The extra reference cycle of loop latency is designed in: alpha 0.1025 in place of 0.125, acquisition gear with a proportional factor of 4 for in-range codes and 2 for saturated ones and an integral factor of 8 (4 and 16 before), saturated weight 5, and the sampled loop, the noise budget and the loop bench with two cycles of latency
     - ``tb_patterns`` in the logic bench (all 256 patterns in both gears and late bits: 0 failures, 2318 on the RTL before); model and loop benches (the transistor check locks at every corner in the CI run). The stage that commits early is not covered yet (drawn TDC core)
   * - R39
     - After 1 % drift the model failed to relock in 4 of 16 runs at N = 6 (fast) and 2 of 16 at N = 9 (tt) while every N = 10 case passed, the only ratio the bench swept. The local DCO gain there is 1.14 to 1.22 times the GAIN count's, and the loop swung between saturated codes until the 500-cycle time-out.
     - serious
     - cases at every ratio. The DCO's curvature is designed into the calibration: the preset is lowered by (q (1536 - q) 5) >> 15 and Kp is scaled by the local gain (12544 + 5 q) / 16384 at the lock code, which brings alpha within 0.096 to 0.110 at every ratio. The 32-cycle bound on the acquisition gear is built but off: with two cycles of latency every bound from 32 to 128 cycles cut short the late TRACK entries (notes on the acquisition with two cycles of latency and on the gear bound)
     - model relocks at every ratio from 6 to 10, both drifts, start offsets 0.1 to 1.4 ns (80 a corner), each held to 3 µs in ``model_checks``; ``relock_us`` is the worst over every ratio; ``make model-sweep`` over every ratio
   * - R40
     - Cold start at N = 9 at slow took 14.48 to 15.20 µs over eight entry phases, since GAIN moved one band and repeated its two 256-cycle counts; the bench checked only lock within 3000 cycles and ran no ratio that moves the band.
     - serious
     - the band is chosen on 64-cycle counts, with one move at most, and the 256-cycle counts are made once on the band kept (TRACK 1010 cycles after BIAS begins, 1182 with a band move, against 798 and 1355 before)
     - model cold starts at every ratio from 6 to 10 with eight entry phases (40 a corner), each held to 15 µs in ``model_checks``; ``coldstart_us`` is the worst over every ratio
   * - R41
     - A write of DIV_N while locked was read back but ignored, so the DCO stayed at the old ratio with ``lock`` set until a later search.
     - moderate
     - a valid DIV_N write while enabled drops ``lock`` and restarts at SEARCH with the new ratio, from TRACK through the exit that drops ``out_en`` first
     - ``tb_ratio`` (a write in each state); logic bench ``ratio_write`` cases in TRACK, BIAS, WAKE, SEARCH, GAIN and KP at every corner
   * - R42
     - CI time: the whole ``.ci/run`` took about 77 minutes on 8 cores on the machine of the last runs, and a clean clone with three other jobs beside it ended in SIGNOFF ERROR after 102 minutes, with benches past their limits. The spec phase cost about 470 CPU-minutes.
     - serious
     - dco runs end just after the edge that they measure, the TDC threshold search starts from the expected thresholds, the characterisation's TDC sweep runs only the phases about each threshold and its DCO runs end at their last edge, the noise budget's kicks run side by side, the loop check loads its registers at the reset release, and every bench's limit is at least twice its wall time
     - CPU and wall time of each bench and of the whole run in the README
   * - R43
     - The late change at 5.2 ns falls inside the falling-edge capture window, so a capture flop could still be unresolved at the decode, and an input delay of 0.7 to 1.0 ns in the constraints would show 4 ns of slack on data that moves at 5.2 ns.
     - serious
     - the second capture stage leaves the first the half cycle less setup (about 5 ns) to resolve; the stage commits early, its input pair cut off about 110 ps after its clock and latch tails finishing the decision (note on code bits that settled late); the constraints' input delay is the measured latest change
     - ``tdc`` bench of the drawn core, extracted, with the divider's falling edge 5.2 ns after its rise: ``late_change_ns`` 0.97, 1.39 and 0.75 ns at tt, slow and fast over both searches (``signoff run signoff/tdc.toml`` in the CI run of commit 67ec4f3), against 4.96, 5.16 and 4.47 ns before; flow rows not covered yet
   * - R44
     - DIV_N written in standby: the wake resumed from the held codes and locked at the old ratio with DIV_N reading the new one. Under the calibration override the search jumped to KP with the counts and band of the old ratio, and at N = 6 the loop timed out every 500 cycles forever with no error bit.
     - serious
     - the write clears the resume state in every state; in STANDBY it waits for the wake, which runs WAKE and then SEARCH; under the calibration override it marks GAIN_LOW and GAIN_HIGH stale, raises ``err_cal`` and holds the sequencer in KP until both have been written again
     - ``tb_ratio``; logic bench ``ratio_write`` cases in STANDBY and under the override at every corner


Seventh reading: the quiet DCO
------------------------------

R45 to R50 are the findings of the fourth and fifth rounds on the DCO, its DAC and the band bank, with the parts that carry them. Figures come from the schematic at the runs named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R45
     - Start drift: the bottom plate of an off band capacitor had no DC path but its off switch. Pumped below ground at the first swing and clamped by the junction, it crept up after every start, and the ring sped up by +1,951, +4,102 and +618 ppm over 20 reference cycles (tt, slow, fast), a ramp that kept the whole transistor loop from asserting lock.
     - serious
     - while the DCO is stopped, each bank presets its off plates to the resting level of its node: two minimum PMOS in series to VDDA for the nodes that rest high, the band switch held on for the node that rests low (note on the off plates of the band bank)
     - block characterisation prints the drift of each of the 20 reference cycles after a start: ``start_drift_max_ppm`` 12, 40 and 36 from the third cycle (``blocks`` at tt, slow and fast on commit 0c3d955, target 100); ``dco`` range rows on the same netlist
   * - R46
     - The off-plate hold as a long poly resistor carries about 10 fF at each end and halves band 0's frequency at slow; a pull-up to a stiff node makes an off unit look on.
     - serious
     - the preset switches add 0.055, 0.061 and 0.050 fF a unit at tt, slow and fast, kit devices with their junctions, and draw at most 0.64 nA a bank
     - ``dco`` bench: range, overlap and fine span at every corner on the same netlist as the drift (README, blocks)
   * - R47
     - DAC code change: an off unit's node sat at 0.55 to 1.08 V while ``vp`` was near 0.59 V, so every bit turned on dumped its charge into the mirror (9 to 53 ps in the loop check, about 460 ps at the mid-scale carry at fast before the filter), and the model left it out.
     - serious
     - every finger steered between ``vp`` and a dump node that a servo holds at ``vp`` (within 1.5 mV over the span nominally, 7.4 mV worst over 10 samples); switch and dump gated by a complementary pair straight from the logic's flip-flops, with half-width feedthrough dummies on ``vp``; the model carries each change's measured glitch
     - block characterisation prints the phase cost of tracking, acquisition and carry changes both ways at every corner, with the segment lines 100 ps late and, at three carries, the binary lines late (``code_change_cost_ps``); the carries still cost 5 to 6.5 ps against the 2 ps target and stay open in ``signoff/pending`` (``dco_code_step``); ``model_agreement`` at every corner
   * - R48
     - DAC monotonicity: the binary mid-scale carry read -4.55 to +4.85 tracking LSB over six mismatch seeds with units of 0.42/4.6 um near weak inversion.
     - serious
     - 2048 equal fingers of 0.42/14 um at about 180 nA; ``fine[2:0]`` cut from one unit of eight fingers, ``fine[5:3]`` 1, 2 and 4 units, and 31 equal segments of 64 fingers on thermometer lines decoded in the RTL (no decoder on the cell)
     - ``dac_carry`` rows over 10 mismatch samples at tt: every tracking step within 1 ± 0.25 LSB and every other carry between 0 and 2 LSB; ``tb_lines`` checks the lines of all 2048 codes and their complements
   * - R49
     - Mirror gate at the start: the tracking stacks' gates hung on the filtered side, ``ibias`` was still rising when the fast-charge switch opened, and the 120 µs filter held about 1,400 ppm of error that decayed over hundreds of µs. The steered DAC's fingers (about 68 pF of gate, needed for their matching) then took about 0.5 µs to settle, so a start 17 cycles after ``dco_en`` drifted 5 % (50,977 ppm over cycles 1 to 19), and its finger diode loop rang at about 30 MHz once the fast charge opened.
     - moderate
     - no stacks (fingers); filters near 10 kHz (9.7 and 8.9 kHz); finger and base gates held through standby behind link switches and source switches, the fast charge closed only while the DCO is stopped with the loop settled, the diode loop's compensation four times larger; the sequencer's BIAS after a cold enable waits 96 cycles more than WAKE for the gates to charge from zero
     - ``dac_wake`` bench: a wake after 3 µs of standby is within 67 and 65 ppm of its steady frequency from the third cycle at tt and slow; ``dac_current`` filter corners; ``dac_noise`` (jitter of the DCO in the loop 5.71 ps against 7.52 ps before at N = 10, tt); ``tb_ctrl`` and ``tb_cosim_load`` for the cold wait, which takes the model's cold start at N = 9 at slow to 15.14 µs (open in ``signoff/pending`` with the cold-enable input that would give the time back); ``make loop-full`` at tt locks and holds lock (commit b049797)
   * - R50
     - Steered DAC away from mid-scale: ``vp`` moves 70 to 140 mV over the span, so a dump node matched at mid-scale would be 22 to 43 mV off near the ends, and 100 ps of skew between lines adds about 2 ps at slow.
     - serious
     - the dump node follows ``vp`` through its servo at every code; the segment lines are checked 100 ps late and the binary lines late at the carries
     - ``dac_start`` prints the dump node's difference from ``vp`` at fine 0, 256, 1024, 1792 and 2047; block characterisation carries near 6, 9, 81 and 91 % of the span; the period bench is not built yet


Eighth reading: the drawn TDC core
----------------------------------

R51 is the finding of the fifth round on the loads of the drawn TDC, with the drawn core that carries it. Figures come from the extracted layout (capacitance only) at the run named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R51
     - Drawn TDC loads: t0 drove one sampling input while t1 to t7 drove two, t8 drove the ring gate, a NAND and in layout the return wire, the even and odd clocks crossed the whole row outside the core with a skew set by driver ratio, and the ring-to-step ratio of 21.9 in the logic came from the schematic.
     - moderate
     - ``tdc_core`` holds the line, the mux, the eight stages, dummy stages on t0 and t8 and the last clock drivers on matched spines of five stages each; the line is folded so that t8 ends beside the mux; the inner taps carry 7.55 to 7.57 fF of wire, t0 7.88, t4 10.07 and t8 11.84 fF, so the line stages were made twice as wide; the odd driver was set on the extracted spines and the logic's ratio to 1379/64 = 21.55, the mean of the extracted 21.52, 21.83 and 21.30 before the stage committed early, within 0.9 % of the ratios of the present core
     - ``tdc_dnl_drawn`` at every corner: 0.241, 0.207 and 0.247 LSB with steps of 27.86, 35.62 and 22.16 ps and ``ring_steps`` of 21.63, 21.74 and 21.41 printed by the extracted bench (``signoff run signoff/tdc.toml`` in the CI run of commit 67ec4f3); ``tdc_dnl`` over 10 mismatch samples and the ``model`` and ``loop`` benches on the extracted core in the same run


Ninth reading: held gates in a long standby
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R52
     - Held DAC gates droop at 105 °C; after 3.93 ms of standby the wake lay 1.92 % low and relocks after -1 % drift missed 3 µs at slow.
     - serious
     - gates refreshed every 655 µs in STANDBY
     - ``wake_loss``, ``relock``, ``tb_ctrl``


Tenth reading: documents
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R53
     - README gave bandwidths at N = 7 to 9 from table chords, and omitted the fine override's narrow pull-in and floating supply nodes named after parameters.
     - minor
     - figures withdrawn, both stated
     - none; documents

Design review
=============

The architecture was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases by hand and with ideal-loop arithmetic, and reported only faults that they could show. A second reading of the plan and the specification added cases S1 and S2. The first whole converter was then read with the specification, the plan and the netlists, and its crossings run with the project's own benches, which gave V1 to V4. The move of the output common mode that fixed V2 changes the plan, and is entered as C1. It was checked with the same benches and crossings, but has not been read by a reviewer outside the design. A reading of the drawn core gave W1 to W6, a review of the plan's later changes X1 to X4, and a run and reading of the drawn integrator inside the converter Y0 to Y3. Transistor conversions at inputs whose integrator returns near the threshold often gave U1. The table lists those that the design has covered so far, with W1, W2, X2 and Y0 to Y3 covered by the constant-gm bias and the changes made with it, and W4 to W6, X1, X4, Y1 and U1 by the loop-delay work. Each finding is listed below with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Counting from a zero integrator whose first decision is taken in reset gives floor(255 v + 1). The centre of code 32 reads 33 and code 0 never appears.
     - Two reset cycles, one forced period with the DAC held in the one state that is not counted, then 256 counted periods and the latch (260 cycles).
     - ``conversion_typical`` at codes 32, 128 and 224 on transistors, ``model_inl`` and ``model_dnl`` over all 256 codes with the real controller, and the controller bench (``logic_bench``), which checks the code of inputs beyond full scale and at the centres of codes 0, 1, 254 and 255.
   * - R2
     - medium
     - The switch resistance leaves Ron (vin - vdac) / R on Cint at the end of reset. When the DAC follows the comparator during reset, that residue depends on the previous code, so back-to-back codes can differ.
     - FORCE holds the DAC in the one state through reset. The reset switch is a transmission gate whose PMOS well is tied to the summing node, with an on-resistance well under 2 kOhm at ss_cold.
     - ``conversion_repeat``, and the residue of each conversion that the repeat bench prints (``residue_first_mv``, ``residue_second_mv``). Switch on-resistance from ``benches/reset_switch.sp``.
   * - R3
     - high
     - The CPU budget had no basis, and a chain of kit delay cells would dominate the time step.
     - CLKD comes from one rppd and cap_cmim RC into two kit delay cells and a kit buffer (W5); a third cell of a first cut added 10 % to the time points of a conversion and was dropped. CPU time a cycle is measured on a transistor conversion and recorded in the README.
     - Measured: 1.24 CPU seconds a cycle for a 264-cycle conversion at tt run alone on the schematic, and 1.30 (344 s) with the drawn integrator through its merged extraction under KLU. The whole ``.ci/run`` on 8 cores took 1,644 s on a clean clone of commit 1bd7001, with the drawn integrator in every converter run and seven agreement conversions. The transistor conversions dominate: the converter's spec group took 1,297 s of it. With the constant-gm bias a tt conversion takes 450 CPU-s alone (1.70 CPU-s a cycle), and the whole ``.ci/run`` on a clean clone of commit f85f662 took 2,337 s (39.0 minutes) on 8 cores.
   * - R4
     - medium
     - A bench that holds RST_N low for long clears an ``.ic`` preset before phase 0, so the repeat rows pass without the case that they state.
     - The repeat bench releases RST_N 2 ns after time zero and its first CLKD edge follows at once, so the first conversion's own reset clears the preset. ``preset_v`` is printed.
     - ``conversion_mismatch`` and ``conversion_repeat``, with ``preset_v``.
   * - R5
     - low
     - A chain of kit delay cells slows by 1.57 from tt to ss at 1.08 V and 125 C, which pushes the loop delay to 0.22 T and BIT close to its sampling edge at 80 MHz.
     - The controller runs on CLKD and samples BIT on its falling edge. CLKD is a fixed delay of CLKC whose kit gates slow with the comparator (W5), so it follows the decision at every corner and crossing.
     - ``clkd_margin`` at every corner, and the crossing runs of the timing, comparator and fast benches at ss, 1.08 V and 125 C (``make crossings``), recorded in the design notes.
   * - R6
     - low
     - Under d_cosim the controller draws no current, so the power figure leaves it out.
     - The flow reports the controller's power, and a goal holds the sum to 1.5 mW.
     - ``controller_power`` (``flow.power_mw``, the higher of the flow's slow and fast corners) and the goal ``macro_power_mw``, the sum of ``power`` and ``controller_power``, held to 1.5 mW.
   * - R7
     - low
     - VALID was defined both as a pulse after every conversion and as a change of CODE.
     - VALID is high for one cycle after every conversion.
     - ``logic_bench``: the controller bench checks one VALID pulse after every conversion and none otherwise, also around an RST_N that falls in the middle of a conversion.
   * - R8
     - medium
     - A flip-flop clocked half a period late moves the code edges of the ideal loop by up to 0.37 LSB, most of the DNL budget.
     - CLKD is a fixed delay of CLKC (W5), and the latest in-loop DAC edge comes at most 3.49 ns (0.14 T at 40 MHz) after CLKC.
     - ``model_dnl`` and ``dac_edge``, with CLKD and the DAC edges timed at each corner on the modulator's own clock path (``clkd_delay_ns``, ``dac_rise_ns``, ``dac_fall_ns``, ``dac_latest_ns`` of the ``model`` bench).
   * - S1
     - medium
     - Unequal delays from CLKD to the DAC output for a rising and a falling bit stretch every run of ones. A 0.25 ns difference costs about 1.2 LSB at code 128, which no row sees because the model has no such term and the corner conversions test only code 208.
     - The flip-flop has a true and a complement core, and the DAC drivers are sized for even edges. The difference of the differential crossing times is held to 50 ps at every corner by the project row ``dac_skew``.
     - ``dac_skew`` at tt, ss_cold and ff_hot, taken from the in-loop delays from CLKD that the ``model`` bench measures (W5), since ``benches/dac.sp`` drives the flip-flop and DAC from kit buffers into fixed summing nodes. The model applies the measured rising and falling DAC delays of each corner, and ``model_agreement`` and ``model_agreement_total`` compare it with a transistor conversion at the centre of code 128 at every corner.
   * - S2
     - medium
     - With RST high during the operating point, an ``.ic`` on the integrator outputs leaves only a few percent of the preset on Cint, while ``preset_v`` read at the outputs still reports the full value.
     - The repeat bench holds the reset switch gates open at time zero with ``.ic``, sets both plates of each Cint, and reports ``preset_v`` as the differential voltage across the capacitors when the reset switches close.
     - ``conversion_mismatch`` and ``conversion_repeat``, with ``preset_v``.
   * - V1
     - high
     - Loop unity gain 193.8 MHz at ss, 1.08 V, 125 C and 196.2 MHz at ff, 1.08 V, 125 C, with the comparator held in its lighter state. Phase margin 56.7 deg to 56.8 deg at 1.32 V and -40 C.
     - Tail raised to 320 uA and the cascode branch to 75 uA, which moves the folding pole up with the unity gain. The loop bench measures both comparator clock states and every figure of both is judged.
     - Rows of ``signoff/integrator.toml`` on the extracted integrator: ``loop_unity_gain_hot_low_supply`` (203 MHz), ``loop_phase_margin_cold_high_supply`` (56.1 deg) and ``cmfb_phase_margin_crossings``. The crossing with low passives, ss transistors, 1.08 V and 125 C gives 189.7 MHz and stands in ``signoff/pending`` (``loop_unity_gain_passives_low_hot``).
   * - V2
     - medium
     - The PMOS folding sources ran 25 mV inside triode at ff, 1.08 V, 125 C, and the OTA gain fell to 37.4 dB at +0.34 V differential.
     - Output common mode at 0.5375 V (C1), cascode gate replicas at the cascodes' current density, wider folding and cascode devices.
     - Rows ``ota_gain`` (met, 52.7 dB extracted) and ``ota_gain_hot_low_supply`` of ``signoff/integrator.toml``, which is missed at 47.5 dB and stands in ``signoff/pending`` with three recorded attempts.
   * - V3
     - medium
     - The start-up bench preset its upper copy while the supply was at 0 V, so only the start from the lower rail was timed.
     - Bench switches hold each copy at its rail until 150 ns and the held levels are printed. The slow bias start-up that this showed (0.93 us at ss_cold) was mended with a start-up kick.
     - ``startup`` (0.29 us to 0.33 us extracted).
   * - V4
     - medium
     - The crossings had not been run, and V1 was found there.
     - ``make crossings`` runs every short bench at ss and ff at 1.08 V and 125 C, at 1.32 V and -40 C, and with the passives opposite to the transistors.
     - Design notes, Crossings. Each miss there is a row of ``signoff/integrator.toml``. The 80 MHz conversion at ss, 1.08 V and 125 C was stopped unfinished.
   * - C1
     - medium
     - Moving the output common mode away from the 0.6 V of the plan puts a fixed 62 mV across each integrating capacitor and moves the comparator's input common mode.
     - The summing nodes stay at 0.6 V, set by the resistors. The comparator benches now drive it at 0.5375 V, the reset switch is measured at the new level, and the repeat bench presets its outputs about 0.5375 V, since a preset at 0.6 V gave the two conversions different reset residues.
     - ``comparator_decision``, ``reset_switch_resistance``, the conversion rows.
   * - W3
     - medium
     - The agreement bench compared one conversion at mid-scale, where the resistor ratio, (Rs + Rin) Cint and the OTA gain have no effect. In the model, an OTA gain of 20 dB moves codes 252 and 30 by four codes and leaves code 128 where it is, and a DAC path 2 % long moves codes 248 and 8 by two (``tests/test_model.py``). A model wrong in any of these terms still agreed.
     - Code 128 stays at every corner, where the difference of the rising and falling DAC edges acts most, and codes 16 and 240 are converted at ss_cold and ff_hot, where the terms that make the model's INL are largest. The bench takes the code from the row's ``input_code`` and converts mid-scale without one.
     - ``model_agreement`` (code 128, every corner) and the project row ``model_agreement_ends`` (codes 16 and 240 at ss_cold and ff_hot), both on the converter with the drawn integrator, comparator and DAC.
   * - X3
     - medium
     - Nine agreement conversions and the drawn integrator at 1.5 times the schematic's CPU would make about 7,100 transistor cycles, over the 30-minute aim on eight cores and about 110 CPU minutes on two.
     - Mid-scale at every corner and the two end codes at ss_cold and ff_hot only, seven agreement conversions. The drawn integrator is simulated through Magic's netlist with its parallel fingers merged, under the KLU solver, at 1.05 times the schematic's CPU at tt.
     - The CI wall time recorded in the README: 1,644 s (27.4 minutes) for the whole ``.ci/run`` on a clean clone of commit 1bd7001 on 8 cores, with about 8,500 s of transistor conversions. With the drawn integrator, the constant-gm bias, the fixed CLKD stage and the rows of U1 it is 4,142 s (69.0 minutes, run G of the README), over the 45 minutes, and stands in ``signoff/pending`` as ``ci_wall_time``.
   * - W2
     - medium
     - The loop phase margin at ff with high passives, 1.32 V and -40 C was 55.56 deg on the extracted integrator with a fixed bias, 0.56 deg above the row, and no corner of the project held that crossing.
     - The input pair's current comes from a constant-gm bias and the folding current is split, so the cascode branch gains current cold. ``signoff/integrator.toml`` has the corner ff_passives_high (ff, 1.32 V, 125 C, high passives).
     - ``loop_phase_margin_passives_high_cold`` at ff with high passives, 1.32 V and -40 C, and ``loop_phase_margin_passives_low_cold`` at ss with low passives, 1.32 V and -40 C, both on Magic's extraction of the integrator. They read 59.7 deg and 59.5 deg (design notes, Crossings).
   * - X2
     - high
     - A constant-gm current rises with temperature and with low passives, so the PMOS folding devices lose headroom at ss with low passives, 1.08 V and 125 C, where the gain row already missed, at outputs of +-0.32 V differential, which no row held.
     - Only the tail and three quarters of half the tail track the bias. The fixed part of the folding current and the sinks stay on IBIAS, and the tracking sources are wide. Three attempts are recorded in the design notes, and the analysis there shows the 50 mV margin out of reach for a four-high folded cascode at 1.08 V.
     - ``folded_cascode_headroom_passives_low_hot`` and ``ota_gain_wide_passives_low_hot`` in ``signoff/integrator.toml`` (``benches/headroom.sp``, ``measure/headroom.py``), both missed and on ``signoff/pending``. They read -19.6 mV and 46.4 dB.
   * - Y0
     - high
     - ``.ci/run`` failed by chance when two layout scripts started together, because the kit's PCell library writes and deletes one module in the shared temporary directory.
     - Every layout script makes a temporary directory of its own before it imports the library and removes it at exit.
     - ``tests/test_layout_parallel.py`` builds the three layouts side by side four times and fails on any error. Without the change it failed in four of five runs here.
   * - Y2
     - medium
     - A 10 us supply ramp on the whole integrator took 755 CPU-s at tt with a 1.97 GB peak, because the start-up bench saved every node.
     - The bias cell alone takes the 10 us ramp, from zero current and from either rail, at every corner. The integrator's start-up bench keeps its short ramp, saves only the nodes it measures, and fails a copy whose bias never started.
     - ``bias_startup`` and ``bias_startup_states`` (``measure/bias_startup.py`` around ``benches/bias_startup.sp``), and ``startup``, all in ``signoff/integrator.toml``. The planted fault ``tests/faults/bias_startup.patch`` is caught by ``startup``. Every copy of the bias settled within 2 % in 10.6 us to 10.7 us from the start of the ramp, and the integrator's start-up bench takes 48 CPU-s at tt instead of 150 s.
   * - Y3
     - low
     - The finger merge keeps the kit's 1/sqrt(m w l) scaling of the threshold and mobility mismatch but draws the width and length offsets once a merged device, so the merged netlist overstates part of the OTA offset spread.
     - Stated in the design notes. The converter keeps the merged netlist, whose error is on the safe side, and ``signoff/integrator.toml`` holds the offset row on Magic's netlist as well.
     - ``ota_offset`` in both configurations, and ``make montecarlo``, which now runs the offset on both netlists. Over 30 samples at tt the merged netlist gave a sigma of 0.72 mV and Magic's 0.51 mV.
   * - W1
     - medium
     - An input beyond full scale drives the integrator outputs towards the rails, and the common-mode loop's slow node must recover within the 50 ns reset, or the next code is wrong.
     - No change was needed. The pair was run again after the bias change, with the sensor stepping inside the second conversion's reset.
     - ``make overrange`` (``benches/overrange.sp``, outside CI): at tt, ss_cold and ff_hot, from -0.75 V and from +0.75 V, the first code was 0 or 255 and the second the exact code 128 in all six runs (design notes, Over-range recovery).
   * - W5, X1
     - low, high
     - CLKD came from an rppd and cap_cmim RC into a kit buffer, 4.46 ns after CLKC at ss_cold, and the DAC followed at 5.28 ns (0.21 T) against the 0.15 T of R8. The stage spreads 1.54 times over the passive corners and temperature, so no fixed RC both brings the DAC within 3.75 ns at high passives and follows the slow comparator at low passives. The DAC edge difference was taken from the DAC alone with ideal drive.
     - CLKD is CLKC through an 11 kOhm and 100 fF RC into two kit delay cells and a kit buffer (``circuits/clkd_generator.sp``): the gates slow with the comparator's transistors, and the RC spreads only with the passives. The model bench measures the mean CLKD delay and the DAC delays from CLKD in the loop at each corner, and the model takes them.
     - Project rows of ``signoff/adc.toml``: ``clkd_margin`` (``timing`` bench, ``measure/clkd_timing.py``: CLKD after the settled SR latch output at 1 mV beyond each of the comparator's trip points, less the flip-flop's setup time found by bisection, at least 0.3 ns), ``dac_edge`` (the latest in-loop DAC edge of the ``model`` bench, at most 3.75 ns) and ``dac_skew`` (the in-loop rising and falling delays from CLKD, at most 50 ps). The fault ``tests/faults/clkd_margin.patch`` (a 0.5 kOhm delay resistor) is caught by ``clkd_margin`` (-0.18 ns at tt, -0.51 ns at ss_cold and -0.04 ns at ff_hot in a patched copy). Over the locked corners and the ten crossings of ``make crossings`` the margin is at least 0.58 ns (ss with low passives, 1.08 V, -40 C), the latest in-loop DAC edge at most 3.49 ns (ss_cold), the DAC edge at 1 mV of overdrive at most 3.47 ns (ss_cold) and the edge difference at most 41.3 ps (ss, 1.08 V, 125 C), from the runs named in the design notes, Crossings.
   * - W4
     - low
     - The comparator and DAC benches at both passive corners, the 80 MHz conversion at ss, 1.08 V, 125 C and the model bench at ss and ff at 1.08 V and 125 C had not been run. On commit 377eb53 the conversion bench at ss, 1.08 V, 125 C printed d_cosim "time reversal" errors at 66.7 ns, reproduced here on commit 3c2bad4, so signoff voided runs whose codes were right.
     - ``make crossings`` runs the short benches, the timing and model benches, a conversion at the centre of code 128, the agreement bench at the centres of codes 130 and 172 and the code-width bench on the drawn blocks at ss and ff at 1.08 V and 125 C and at 1.32 V and -40 C, at ss with low passives and ff with high passives, and at both of those at 1.08 V and 125 C and at 1.32 V and -40 C, and the 80 MHz conversion at ss, 1.08 V, 125 C. The controller's d_cosim output delay is 100 ps instead of 10 ps, so that its outputs rarely make it cut a step back, which a second cut by ngspice turned into a time reversal.
     - Design notes, Crossings, with the command and view of each figure. On the fixed CLKD stage every transistor code there was the model's (codes 130 and 172, and 128 and 129 at +0.635 mV and +6.689 mV), with no ngspice error, every row held, and the model's INL reached 0.74 LSB at ss with low passives, 1.08 V and -40 C (a gain error of the DAC ratio 0.9957 at code 254) against 1 LSB.
   * - W6
     - medium
     - The transfer is not monotonic near code edges. On the fixed delay stage, the model's 0.025 LSB sweep had 53 places where a higher input gave a lower code at tt, 87 at ss_cold and 42 at ff_hot, in bands up to 0.150 LSB, 0.225 LSB and 0.125 LSB (``signoff sim signoff/adc.toml model`` on a worktree of commit 3c2bad4 with the band measurement of commit e274cd8). The excess loop delay mixes two consecutive bits into each period's DAC charge.
     - The shorter loop delay of W5, with the DAC on a fixed delay of CLKC. The model bench prints ``nonmonotonic_places`` and the widest band, ``nonmonotonic_band_lsb``, at each corner, and the datasheet states them. A return-to-zero DAC or a compensation of the excess delay, which would bring the bands to 0.05 LSB or less, is not built.
     - The ``model`` bench's band figure: 0.100 LSB, 0.150 LSB and 0.075 LSB at tt, ss_cold and ff_hot, and at most 0.150 LSB over the crossings. The ideal loop with a DAC edge 3.75 ns after the clock gives 0.125 LSB, and with 2.2 ns 0.075 LSB.
   * - X4
     - low
     - The plan gave INL and DNL of ±0.07 LSB for a loop delay of 0.15 T, but the ideal loop gives more there.
     - No figure of the project was copied from the plan. The model with the ideal parameters of ``tests/cases/model_params_ideal.txt``, the comparator delay at 1 ns and both DAC edges at 3.75 ns after the clock, swept on a 0.025 LSB grid through ``measure/model_run.py`` outside any make target, gives INL of -0.06 to +0.09 LSB and DNL of -0.15 to +0.05 LSB. With the edges at 2.2 ns, near the converter's own, it gives -0.04 to +0.06 LSB and -0.10 to +0.03 LSB.
     - ``model_inl`` and ``model_dnl`` on the ``model`` bench, which hold the converter's own figures.
   * - Y1
     - medium
     - ``model_agreement`` and ``model_agreement_ends`` compare codes at code centres, 0.5 LSB from the nearest edge, so a model error below about 1.5 LSB could not fail them.
     - The transistor conversion prints the integrator's differential state at the last comparator clock before VALID, the end of the counted window (``end_state_v``), and the model writes its own state at the same clock. The agreement bench adds each state, in counts of the DAC's step over one period, to the code and prints ``total_difference_lsb``. With the model's ideal parameters the total is 257 vin + 127.5 at any RC (``tests/test_model.py``).
     - Project rows ``model_agreement_total`` (code 128 at every corner) and ``model_agreement_total_ends`` (codes 16 and 240 at ss_cold and ff_hot), at most 0.25 LSB. Against the transistor runs of codes 16 and 240 at ss_cold and ff_hot, a model with an OTA gain of 34 dB moved the total by 0.77 LSB to 1.10 LSB and one with the DAC ratio 1 % high by 0.97 LSB to 1.19 LSB, while its code moved by one. An error of RC alone moved the total by no more than 0.35 LSB (RC doubled, ss_cold, code 240) and by 0.12 LSB or less at 0.7 times, so the row sees a doubled RC at one of the four runs and a short one at none (agreement runs with ``signoff sim signoff/adc.toml agreement --corner ss_cold,ff_hot --at input_code=16,240`` on the sources of this change, with the model run again on edited parameter files). On the fixed CLKD stage ``model_agreement_total_ends`` misses at ss_cold (0.433 LSB at code 16) and stands in ``signoff/pending`` (design notes, Count plus state at ss_cold).
   * - U1
     - high
     - DAC charge followed the comparator's decision time: code 128 spanned 1.55 LSB at tt, and codes 130 and 172 read 2 LSB low at ss, 1.08 V, 125 C.
     - CLKD is a fixed delay of CLKC (W5).
     - ``code_128_width``, ``model_agreement_slow_hot``.

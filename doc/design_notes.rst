Design notes
============

Each entry is a design failure met while the converter was built, with its cause and the fix. Figures name the run that made them.

Integrator
----------

Single-stage common-mode feedback
   A degenerated differential-difference pair that sensed the outputs against VREFP and VREFN left a common-mode error of 50 mV to 170 mV. The error is the sensed range times the mirror error, and the mirrors were off by several percent. The error amplifier was folded into a high-impedance node (``cmy``) that drives half of the output sinks, compensated by 24 fF from each output.

Common-mode amplifier headroom
   With its load hung from VDD, the VREFP-side device of the error amplifier entered triode at ss_cold and the common mode settled 36 mV low. Folding the amplifier cured it.

Large sense devices
   Sense devices of 80 um by 1 um on the outputs gave a common-mode notch near 40 MHz and cost differential bandwidth. They were shrunk to 24 um by 0.5 um. Their gates sit near 0.6 V, which breaks the long-channel rule of the plan, and the worst source voltage (0.077 V on the VREFN side at ss_cold) still keeps the common mode at 0.598 V.

Bias start-up
   The PMOS reference cascode took its gate from a bias mirrored from the same reference, so the loop had a zero-current state. Start-up hung for 1.2 us with the PMOS bias at VDD. A 500 kOhm rhigh bleed around the cascode starts it.

Gain measured with large resistors
   A swing test that closed the OTA with 10 MOhm resistors read 10 dB to 25 dB low, because gate tunnelling current of the large input pair flows in them. The gain is now taken from AC runs at forced output levels.

Loop bench operating point
   The DAC held in one state puts 2.5 uA on each summing node, which no DC state of the integrator balances with the sensor at 0.6 V. The loop bench moves the sensor voltages with a servo whose time constant is 1e9 s, so the operating point is a full-scale input and the AC response is untouched.

Folded-cascode headroom at 1.08 V
   At ff, 1.08 V and 125 C the PMOS folding sources (xm3, xm4) sat 25 mV inside triode at balance and the OTA gain was 46.9 dB at balance and 37.4 dB at +0.34 V differential. The PSP saturation voltages of the four stacked devices are 165 mV to 210 mV there, so a 0.6 V output common mode left the PMOS side 0.33 V for two devices at the top of a 0.30 V differential swing. Three changes were made. The output common-mode target was moved to 0.5375 V, three eighths of the way from VREFN to VREFP, by a 160 kOhm rppd divider between the references. The cascode gate replicas (xmpc, xmnc) now run at the cascodes' own current density, so each source's drain voltage is set by one resistor drop (about 190 mV and 200 mV). The folding sources, cascodes and sinks were widened for lower saturation voltages. The gain at 0 and +-0.30 V is now 52.7 dB or more at the three corners, but 47.5 dB at ss, 1.08 V, 125 C on the extracted integrator (``signoff sim signoff/adc.toml gain``), against the plan's 50 dB. Every folded-cascode device keeps between 10 mV and 35 mV of drain voltage above its saturation voltage at the swing ends there, not the 50 mV aimed at.

   Three recorded attempts at the 50 dB crossing row, each with the loop rows beside it (schematic, plain ``signoff sim`` runs of build copies): the common-mode move and current-density replicas alone gave 51.0 dB but a phase margin of 54.0 deg at ff, 1.32 V, -40 C. A cascode branch of 60 uA to 75 uA with narrower PMOS cascodes gave 58 deg but 49.2 dB to 49.7 dB. Longer folding sources (0.6 um to 0.7 um) gave 49.8 dB to 50.5 dB with 56.0 deg to 53.9 deg. Every gain step costs phase margin at the cold high-supply crossing, because the PMOS side's output resistance is set by the folding sources and the input pair, whose drain capacitance also sets the folding pole. The row stays on ``signoff/pending``.

Unity gain hot at the low supply
   The loop's unity gain was 194 MHz at ss, 1.08 V, 125 C. Hot devices lose transconductance and the summing nodes carry about 0.9 pF of input-pair gate, which the offset budget fixes. The tail was raised from 250 uA to 320 uA. The unity gain then rose cold as much as hot (the ratio stays near 1.7 from -40 C to 125 C, since the pair runs near weak inversion), so the cold phase margin fell to 54 deg. The cascode branch was raised from 47 uA to 75 uA, which moves the folding pole up, and gives 56 deg at the cold crossings on the extracted integrator. The unity gain hot at 1.08 V is 203 MHz extracted, with the comparator held in its clock-high state, which loads the loop more than the reset state.

Unity gain with low passives, hot at the low supply
   The crossing runs found 189.7 MHz on the extracted integrator at ss with low passives, 1.08 V and 125 C (``signoff sim signoff/integrator.toml loop --corner ss_passives_low --at temp=125 --at vdd=1.08``), against 200 MHz. The same run on the schematic (``--schematic``) gives 225.2 MHz: extraction adds about 45 fF to each summing node and about 65 fF to each output, and the low Cint lowers the feedback factor against the input-pair gate. Three recorded attempts shortened the input pair, which lowers its gate capacitance, and each was judged on the extracted integrator with the same command and with ``--corner ss_cold,ff_hot --at temp=-40 --at vdd=1.32`` for the phase margin:

   .. list-table::
      :header-rows: 1

      * - input pair l
        - ugf, low passives, 1.08 V, 125 C
        - phase margin, ss, 1.32 V, -40 C
      * - 1 um (kept)
        - 189.7 MHz
        - 56.05 deg
      * - 0.7 um
        - 253.8 MHz
        - 52.03 deg
      * - 0.85 um
        - 218.3 MHz
        - 54.12 deg
      * - 0.9 um
        - 208.1 MHz
        - 54.78 deg

   The unity gain spreads by 1.8 times from hot at 1.08 V to cold at 1.32 V, and the phase margin is set by the folding pole, whose node carries about 90 fF of wiring on each side. Every length that lifts the hot unity gain above 200 MHz drops the cold margin below the 55 deg row, and the window between them (about 0.92 um to 0.945 um by interpolation) leaves about 1 % on each row. The 1 um pair was kept and the row stays in signoff/pending with 189.7 MHz. What is left to try is a shorter folding-node wire and more current in the cascode branch, which raises the folding pole.

Source-degenerated tail
   A tail with a 45 Ohm source resistor (a Widlar mirror) was tried to make the tail current rise with temperature and flatten the unity gain. The fixed folding current then left the common-mode feedback without range at 125 C and the outputs fell to 0.35 V. It was dropped.

Zero resistor in series with Cint
   A 150 Ohm to 300 Ohm rppd in series with each integrating capacitor lowered the phase margin by 2 deg to 5 deg in the loop bench instead of raising it, and was dropped.

Slow bias start-up
   With the start-up bench holding its outputs at a rail until the bias was up, the output common mode took 0.93 us at ss_cold to settle. The 500 kOhm bleed that starts the PMOS reference delivered about 2 uA into 3.5 pF of mirror gates, and the NMOS cascode bias waited for it. An inverter on NCB now drives a small NMOS (xmsk) that pulls PB down until NCB is up, and the settling time is 0.30 us to 0.33 us at the three corners. A 125 kOhm bleed alone was also fast, but it moved the reference enough to put xm3 into triode at 125 C.

Floating dummies in the first extraction
   The input pair's dummy transistors were drawn with gate, drain and source tied to each other but to no supply. The extracted netlist held a floating net, the operating point failed at ss_cold and at -40 C with 1.32 V, and the gain bench settled into a latched state. The dummies' diffusion strips now reach the VSS track as well as their own gate strap.

Constant-gm bias
----------------

IBIAS kept as a port
   Only the input pair's current has to follow 1/R of the bias resistor. The fixed part of the folding current, the sinks, the cascode biases and the common-mode amplifier stay on the 10 uA IBIAS reference, because a constant-gm current rises by about 1.6 times from tt to ss with low passives at 125 C, and the folded cascode has no headroom for that at 1.08 V. A flat current on the die would need a second reference with its own start-up, so IBIAS stays a port, fed from the microcontroller's bandgap current as before.

Supply dependence of the core
   The first constant-gm core (``circuits/bias.sp`` without its cascodes, 8.3 uA at tt) moved its current by 12 % from 1.08 V to 1.32 V at every corner (plain ngspice operating points of the cell into the tracking diode). The drain of the fourfold device follows the supply, and its threshold moves with the drain voltage by a few millivolts, which is a tenth of the 55 mV across the core resistor. Longer channels (2 um and 4 um) left the dependence at 11 % to 15 %. An NMOS cascode on each leg, whose gate comes from a diode stacked on the unit device, holds both drains at the same voltage and brings the dependence to 3 %, at the cost of one diode drop of headroom on the unit leg.

Every current from the constant-gm bias
   Feeding the amplifier's 10 uA reference from the core, so that every mirror tracked, cut the unity-gain spread from 1.8 to 1.45 but left the phase margin cold at 54.2 deg to 55.0 deg, because the cascode branch lost current cold with the tail. At 6.8 uA the unity gain fell to 185.8 MHz at ss_cold, and at 8.4 uA the gain fell to 42.6 dB at ff, 1.08 V and 125 C. The runs used Magic's merged extraction of the drawn amplifier with the bias schematic and estimated wire loads added (``signoff sim`` of the loop and gain benches at the corners and crossings of ``signoff/integrator.toml``).

Only the tail tracking
   With the tail from the core and the folding sources still at a fixed 245 uA, the cascode branch carried 136 uA at tt and more cold. The phase margin rose to 59 deg and above everywhere, but the gain fell to 48.9 dB at tt and 44.3 dB at ss_cold, so the fixed part of the folding current has to stay near the cascode branch's own need.

Tracking reference in triode
   The tracking PMOS reference first had an NMOS cascode with its gate on NCB, as the fixed reference has. NCB sits near 0.45 V, which left the mirror device 86 mV of drain voltage hot, so it gave 28 % less than its diode. The folding sources then gave less than half the tail at ss with low passives, 1.08 V and 125 C, the cascode branch starved and both outputs fell to 0.11 V. The cascode was removed, since the mirror's drain already sits near the PMOS diode voltage.

Split of the folding current
   The folding sources are split into a tracking part (xm3t, xm4t, 12 times the core current, three quarters of half the tail) and a fixed part from IBIAS (xm3, xm4, 96 uA). The cascode branch then carries about 60 uA at tt, more cold, where the phase margin is least, and less hot, where the gain is least, and it keeps at least the 30 uA of the fixed sinks at every corner. The fixed sinks were cut from 40 uA to 30 uA for that reason. An exact half-tail tracking part (16 times) put the cascode branch at 85 uA and the gain at 49.5 dB at tt. With the split, the loop rows held at every corner and crossing with the first drawn layout (``signoff run signoff/integrator.toml``): unity gain 202.1 MHz at the least, with low passives at 1.08 V and 125 C, phase margin 60.07 deg at the least, CMFB margin 66.8 deg at the least.

Start-up without its start-up device
   With the gate of xms3 tied to VSS, the core still left its zero-current state through leakage at tt (837 ns) and ff_hot (316 ns), but not within the 3 us of the start-up bench at ss_cold, where the tracking diode stayed at 0.074 V (merged extraction with the bias schematic added, ``startup`` at tt, ss_cold and ff_hot). The start-up bench therefore also reads the tracking diode at the end of its window and counts a copy below 0.15 V as never settled, so the output common mode alone, which the fixed IBIAS part of the amplifier can still hold, can't pass a dead bias. The planted fault ``tests/faults/bias_startup.patch`` is caught there.

Start-up bench memory
   The integrator's start-up bench saved every node, which took 150 CPU-s at its slowest corner and about 2 GB for a 10 us ramp. It now saves the outputs, references and tracking diodes only and takes 48 CPU-s at tt. The 10 us ramp runs on the bias cell alone (``bias_startup``), three copies from zero current, from the zero-current state held until the supply is up, and from the core driven hard on, in 2 to 3 CPU-s a corner. Every copy settled within 2 % of its final current 10.6 us to 10.7 us after the ramp started, the three final currents within 0.0001 %.

Gain and headroom hot at the low supply
   The OTA gain at 1.08 V and 125 C stayed under 50 dB with the split (46.95 dB at ff, 47.26 dB at ss), and at ss with low passives at +-0.32 V it was 44.3 dB, with the folding sources 37 mV inside triode. Three attempts were made on the merged extraction of the drawn amplifier with the changed devices edited into it and the schematic changed to match (``signoff sim`` of the gain and headroom benches at the crossings), each with the loop rows beside it:

   .. list-table::
      :header-rows: 1

      * - Change
        - Gain at 1.08 V, 125 C, ff and ss (dB)
        - Gain and headroom, low passives, +-0.32 V
        - Other effect
      * - xrpc from 62 um to 76 um, more drain voltage for the folding sources
        - 48.1, 46.4
        - 47.5 dB, -11 mV
        - operating points at ss_cold found a second state
      * - tracking sources from 14 to 18 fingers (kept)
        - 48.3, 47.6
        - 46.8 dB, -19.6 mV
        - unity gain 205.2 MHz and phase margin 58.9 deg at the least
      * - both
        - 48.7, 47.2
        - 48.0 dB, -7.4 mV
        - operating points at ss_cold and ff with high passives found a second state

   A 5 % higher core current (xrg of 26.5 um) brought the least unity gain to 208 MHz with the same gains, but its operating points also failed at ss_cold. The misses have one cause. At ss with low passives, 1.08 V and 125 C, an output at +0.16 V about the 0.5375 V common mode leaves 0.3825 V for the PMOS source and cascode, and one at -0.16 V leaves 0.3775 V for the NMOS cascode and sink. The four saturation voltages there are 165 mV to 200 mV in the kit's model, so the four devices need about 0.93 V with their 50 mV margins against 0.76 V available. No sizing of a four-high folded cascode closes that at 1.08 V while the loop keeps its unity gain. A lower output swing (a larger Cint) or a second gain stage would. The rows stay on ``signoff/pending``.

Operating points with the new bias
   With the constant-gm core and its start-up devices, the integrator has more than one DC solution, and ngspice's gmin and source stepping sometimes failed. Its fallback, a pseudo-transient from zero, starts the benches' servos from zero, since they hold their level on a 1 F capacitor, and so it lands in a state with both outputs at a rail. Under KLU the clock-high operating point of the loop bench, where the comparator's latch sits at its balance, diverged at ss, 1.32 V and -40 C, with either passive corner, on both netlists. The sparse solver converges there, and the loop bench now selects it. The gain and headroom benches check the level that the servo reached, solve again with a wider servo span when it is missed by more than 5 mV, and stop with an error when it is still missed, so a wrong state can't give a figure.

Comparator
----------

Offset of the first cut
   The first comparator had an offset sigma of 9.4 mV. Perturbing one device at a time showed that the latch PMOS pair and the switches driven by the preamplifier dominated. Those devices got longer channels and the input pair was widened, which gives 5.1 mV (20 fixed-seed mismatch runs at tt in a plain ngspice deck, read with a slow input ramp).

Kickback
   With an 8 um by 0.5 um input pair the kickback into 0.2 pF behind 2 kOhm was 54 mV per input. A weaker precharge PMOS and a smaller pair brought it to 18 mV to 31 mV per input, still above the 5 mV budget of the plan, but 2 mV or less differential (``benches/comparator.sp``, ``kickback_mv`` and ``kickback_diff_mv`` at the three corners). The common-mode step is absorbed by the common-mode feedback, and the transistor conversions show no code error from it.

Feedback DAC
------------

Switch on-resistance
   The first cut (12 um PMOS and 4 um NMOS switches) gave 418 Ohm on the VREFP path and 861 Ohm on the VREFN path at ss_cold, against 200 Ohm. The switches were widened to 28 um and 18 um, which gives 177 Ohm and 192 Ohm at ss_cold and 147 Ohm at tt (plain ngspice operating points of ``circuits/feedback_dac.sp`` with 10 uA forced through each output).

Crossings
---------

The integrator's loop and gain benches ran at the crossings that the locked corners miss, on Magic's extraction of the drawn integrator with the constant-gm bias (``signoff sim signoff/integrator.toml loop gain headroom --samples 0`` with ``--corner ss_cold,ff_hot --at vdd=1.08 --at temp=125``, ``--corner ss_cold,ff_hot --at vdd=1.32 --at temp=-40``, and the passive corners with their own ``--at``, on the sources of this change). The low-passives corner is ss at 1.08 V and -40 C with bcs resistors and capacitors, and the high-passives corner is ff at 1.32 V and 125 C with wcs. Each figure is the worst of the two comparator clock states, and the gain the worst of 0 and +-0.30 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Unity gain (MHz)
     - Phase margin (deg)
     - CMFB margin (deg)
     - OTA gain (dB)
   * - ss, 1.08 V, 125 C
     - 207.5
     - 59.17
     - 79.3
     - 47.56
   * - ff, 1.08 V, 125 C
     - 220.1
     - 59.63
     - 71.6
     - 48.25
   * - ss, 1.32 V, -40 C
     - 286.3
     - 60.42
     - 77.3
     - 54.4
   * - ff, 1.32 V, -40 C
     - 319.0
     - 58.82
     - 72.6
     - 55.7
   * - ss, low passives, 1.08 V, -40 C
     - 278.7
     - 59.74
     - 70.8
     - 51.53
   * - ss, low passives, 1.08 V, 125 C
     - 204.9
     - 60.56
     - 71.7
     - 46.83
   * - ss, low passives, 1.32 V, -40 C
     - 303.8
     - 59.50
     - 71.3
     - 54.6
   * - ff, high passives, 1.32 V, 125 C
     - 234.1
     - 58.75
     - 81.2
     - 53.37
   * - ff, high passives, 1.08 V, 125 C
     - 219.0
     - 58.99
     - 80.3
     - 47.54
   * - ff, high passives, 1.32 V, -40 C
     - 301.2
     - 59.72
     - 78.6
     - 55.2

The unity gain spreads by 1.60 times over these crossings and the locked corners, from 204.9 MHz to 327.2 MHz, against 1.8 times on the fixed bias. At ss, 1.08 V and high passives it falls from 264.5 MHz at -40 C to 207.5 MHz at 125 C, against 320.7 MHz to 204.9 MHz on the fixed bias. It still falls hot, because the tracking sources carry only three quarters of the tail's rise and the cascode branch, whose transconductance sets the folding pole, loses current hot by design. Every loop row holds at every crossing. The OTA gain misses 50 dB hot at 1.08 V (see Gain and headroom hot at the low supply). The comparator, the DAC and the reset switch are in the converter's table below.

The converter's short benches, the timing and model benches and a conversion at the centre of code 128 ran at the same ten crossings through ``make crossings`` on ``benches/crossings.toml``, which includes ``signoff/adc.toml``: the integrator as Magic's netlist with its parallel fingers merged, the comparator and the DAC as their extractions, and the flip-flop and the CLKD generator as schematics with estimated wire loads. On the sources of commit e274cd8 the start-up, reset switch and DAC benches gave 294 ns to 462 ns, 313 Ohm to 1312 Ohm and edge differences of 0.8 ps to 20.5 ps over the crossings. Those benches hold neither the CLKD generator nor the comparator's latch outputs, and were not run again for the fixed CLKD stage. The 80 MHz conversion at ss, 1.08 V and 125 C gave the exact code 128 again on the fixed stage (``signoff sim benches/crossings.toml fast --corner ss_cold --at temp=125``), and the conversion at the centre of code 128 was not run again at the crossings, where the agreement bench's transistor conversions at codes 130 and 172 stand in for it. The benches that do were run at the ten crossings on the sources of commit 8bbebce: the comparator, timing and model benches, the agreement bench at the centres of codes 130 and 172 and the code-width bench (``signoff sim benches/crossings.toml comparator``, ``timing``, ``model``, ``agreement --at input_code=130`` and ``--at input_code=172``, and ``code_width``, one corner a run, with each crossing's own options, as ``make crossings`` runs them). The model columns are the model bench's two sweeps, run through ``measure/model_run.py`` on the block parameters that the agreement bench had measured at the same crossing with the same ``measure/model_params.py``, and not by the model bench itself.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Decision (ns)
     - CLKD (ns)
     - CLKD margin (ns)
     - DAC edge at 1 mV (ns)
     - Latest DAC edge in the loop (ns)
     - Edge difference in the loop (ps)
     - Model INL, DNL (LSB)
     - Widest band (LSB)
     - Codes 130 and 172
     - Largest total difference (LSB)
     - Codes at +0.635 mV and +6.689 mV
   * - ss, 1.08 V, 125 C
     - 1.16
     - 2.76
     - 1.07
     - 3.46
     - 3.48
     - 41.3
     - 0.26, 0.150
     - 0.150
     - 130 and 172, as the model
     - 0.131
     - 128 and 129
   * - ff, 1.08 V, 125 C
     - 0.77
     - 1.85
     - 0.75
     - 2.27
     - 2.28
     - 32.4
     - 0.54, 0.125
     - 0.100
     - 130 and 172, as the model
     - 0.088
     - 128 and 129
   * - ss, 1.32 V, -40 C
     - 0.77
     - 2.05
     - 0.97
     - 2.48
     - 2.49
     - 15.3
     - 0.24, 0.125
     - 0.100
     - 130 and 172, as the model
     - 0.046
     - 128 and 129
   * - ff, 1.32 V, -40 C
     - 0.52
     - 1.40
     - 0.66
     - 1.68
     - 1.68
     - 16.5
     - 0.49, 0.075
     - 0.075
     - 130 and 172, as the model
     - 0.100
     - 128 and 129
   * - ss, low passives, 1.08 V, -40 C
     - 1.04
     - 2.25
     - 0.58
     - 2.98
     - 2.99
     - 23.3
     - 0.74, 0.150
     - 0.125
     - 130 and 172, as the model
     - 0.155
     - 128 and 129
   * - ss, low passives, 1.08 V, 125 C
     - 1.16
     - 2.34
     - 0.65
     - 3.03
     - 3.04
     - 38.3
     - 0.64, 0.150
     - 0.125
     - 130 and 172, as the model
     - 0.155
     - 128 and 129
   * - ss, low passives, 1.32 V, -40 C
     - 0.77
     - 1.67
     - 0.58
     - 2.09
     - 2.09
     - 16.2
     - 0.54, 0.100
     - 0.075
     - 130 and 172, as the model
     - 0.113
     - 128 and 129
   * - ff, high passives, 1.32 V, 125 C
     - 0.61
     - 1.90
     - 1.06
     - 2.21
     - 2.22
     - 29.5
     - 0.19, 0.125
     - 0.100
     - 130 and 172, as the model
     - 0.076
     - 128 and 129
   * - ff, high passives, 1.08 V, 125 C
     - 0.77
     - 2.22
     - 1.13
     - 2.65
     - 2.66
     - 35.1
     - 0.24, 0.150
     - 0.125
     - 130 and 172, as the model
     - 0.076
     - 128 and 129
   * - ff, high passives, 1.32 V, -40 C
     - 0.52
     - 1.74
     - 1.01
     - 2.03
     - 2.04
     - 16.1
     - 0.19, 0.100
     - 0.075
     - 130 and 172, as the model
     - 0.076
     - 128 and 129

Every code that the transistors gave was the model's, with the count plus integrator state within 0.226 LSB (ss with low passives, 1.08 V, -40 C, code 172), and no ngspice error. Every row of the converter held at every crossing. CLKD came 1.40 ns to 2.76 ns after CLKC, and its margin is smallest at ss with low passives, 1.08 V, -40 C (0.58 ns), where the RC is short and the comparator slow. The model's INL is largest there (0.74 LSB at code 254), where the DAC ratio is 0.9957 and the INL is mostly that gain error, and no code is missing in any sweep. The edge difference in the loop reaches 41.3 ps at ss, 1.08 V and 125 C against 50 ps, where the DAC bench, which drives the flip-flop and the DAC from kit buffers into fixed summing nodes, gave 18.1 ps on the sources of commit e274cd8; the rest comes from the loop's own drive and load, which that bench leaves out.

Mismatch
--------

``make montecarlo`` runs 30 fixed-seed samples of the OTA offset (``gain`` bench, tt) on the merged netlist of the converter and on Magic's netlist of the integrator, and 10 samples of the repeat bench at tt. With the constant-gm bias and the drawn integrator, the merged netlist gave a sigma of 0.724 mV (mean 0.005 mV, worst 1.55 mV, ``signoff sim signoff/adc.toml gain --corner tt --samples 30``) and Magic's netlist 0.508 mV (mean -0.102 mV, worst 0.98 mV, ``signoff sim signoff/integrator.toml gain --corner tt --samples 30``), as signoff prints the sample sigma. The merge keeps the kit's 1/sqrt(m w l) scaling of the threshold and mobility mismatch, but the kit draws the width and length offsets once an instance, so a merged device of m fingers carries sqrt(m) times the width and length spread of Magic's fingers (4.2 times on the folding sources with 18 fingers, 4 times on the input pair). The merged figure is therefore high, on the safe side, and Magic's figure is the one to compare with the 0.7 mV budget. The repeat samples below were not run again with the constant-gm bias.

Before the constant-gm bias, the offset run gave a mean of -0.003 mV, a sigma of 0.727 mV (as signoff prints it, 0.715 mV over the population) and a worst sample of 1.34 mV (``build/montecarlo/offset``), on the integrator schematic without wire loads and the extracted comparator. The sigma is 4 % over the 0.7 mV budget of the plan, so the converter offset budget (twice the OTA offset) is about 1.1 LSB at 3 sigma. The ten repeat samples (``signoff sim signoff/adc.toml repeat --corner tt --samples 10``, the second line of ``make montecarlo``, on the sources of commit ebad63c) gave a code error of 0 in nine samples and 1 LSB in sample 6 (mean 0.1 LSB, sigma 0.3 LSB, worst 1 LSB, against 2 LSB), and equal codes in every sample (difference 0). The preset across the capacitors was 0.398 V to 0.400 V, and the residue after each reset -1.24 mV to -0.96 mV, the same within 0.041 mV for the two conversions of a sample.

Layout
------

Comparator rail vias and small pads
   Single Metal1 to Metal3 vias along the rails left lone Metal2 pads under the minimum area (M2.d) and crowded the stub vias (M2.b, V2.a, V2.b). Rail vias now keep 0.8 um from every stub and carry a 0.4 um by 0.6 um Metal2 patch. Tracks are 0.3 um wide at a 0.55 um pitch and at least 1 um long (M3.b, M3.d).

Comparator implant and wide-line spacing
   Each PMOS PCell draws its own pSD, so 0.6 um device gaps left 0.24 um of pSD space (pSD.b). One pSD rectangle now covers the PMOS row. The lowest Metal3 track sat 0.15 um from the wide VSS rail (M3.e), and the rail was moved down.

Comparator latch-node wiring
   The first cut decided in 0.92 ns at tt and 1.40 ns at ss_cold, against 0.52 ns and 0.72 ns on the schematic, because outp and outn carried about 10 fF each, 3.1 fF of it between them. The NMOS drain tracks were moved under the short devices and the middle tracks reordered, which gives 7.29 fF on both latch nodes and 0.72 ns and 1.03 ns (``signoff run signoff/comparator.toml``). An earlier order left outp at 7.1 fF and outn at 8.6 fF, which adds latch offset.

Comparator completion gate wiring
   With the completion NAND first added beside the latch, outn coupled 2.4 fF to the set and reset nets and outp 0.9 fF, and the comparator's trip point on the converter moved from +0.33 mV to -1.39 mV at tt. The middle tracks now run Q, outp, the input and preamplifier nets, outn and QB, with set and reset above an empty track and CLK and clkb spanning their mirror image. Every coupling to the latch and input nodes then matches its mirror within 0.04 fF, and the trip points read +0.18 mV and +0.25 mV at tt (``signoff sim signoff/adc.toml timing --corner tt``). The latch nodes carry 10.7 fF each, and the decision at 10 mV took 0.83 ns at tt and 1.16 ns at ss_cold. The gate and its wiring went with the completion-timed CLKD (Loop delay, Codes that moved with the decision time).

Integrator grid and implants
   Placements and some resistor segment lengths were off the 5 nm grid. Every coordinate is snapped and segment counts are chosen so that lengths land on it. At a 1.6 um resistor pitch the pSD, EXTBlock and SalBlock gaps were 0.24 um. A 1.36 um pitch lets them merge, and the trims stand 0.5 um from their neighbours (Sal.d).

Integrator guard ring and ties
   Abutting ptap1 cells put contacts too close (Cnt.b, CntB). The ring's side strips stop short and the ring is closed with plain diffusion and Metal1. Tie vias are 2 by 2, because smaller stacks break M2.d.

Integrator nets and area
   The CMFB capacitors were first tied to OUTP and OUTN of the integrator, while the schematic ties them to the OTA drains (OTAP, OTAN). The first cut also covered 21,600 um2 to 22,200 um2 after the OTA was rebiased, over the 20,000 um2 budget. Row pairs now share gate tracks, the divider units sit beside the resistor array and the tallest single fingers are split in two, which gives 19,746 um2.

Sizing fault missed the drawn comparator
   The planted comparator sizing slip patched only the schematic, and once the converter simulated the extracted comparator the slip no longer reached any figure. The patch now changes the latch tail in both the schematic and the layout script, so LVS still matches and the decision time at ss_cold (2.05 ns) shows it.

Feedback DAC wire resistance
   The first DAC layout passed DRC and LVS, but an extraction with wire resistance gave 248 Ohm on the switch path to VREFN at ss_cold, about 56 Ohm of it wiring, against 200 Ohm. Single via cuts on every strip and thin Metal4 jumpers in series caused it. Vias now run along each strip, the references are wide bars, the P and N output strips are joined straight across the gate channel and the gate tracks moved to Metal2, which leaves about 5 Ohm of wiring (181.9 Ohm and 196.7 Ohm at ss_cold with wire resistance, 177.0 Ohm and 191.5 Ohm as sign-off extracts it, capacitance only). The path to VREFN keeps only about 3 Ohm of margin, so the wiring between the macro's reference pins and this cell must stay short.

Feedback DAC small pads
   A single via on the 0.5 um NOR device's output strip left a Metal2 pad under the minimum area (M2.d), and the pad was lengthened. The schematic's estimated wire loads were removed, since LVS refuses ideal elements, and the extracted DAC now stands in every configuration.

Controller in cosimulation
--------------------------

Clock threshold band
   An adc_bridge with separate low and high thresholds passed the clock through X, and Icarus counted 0 to X and X to 1 as two rising edges, so a conversion took 130 cycles. The bridges now use one threshold at half the supply.

Reset held from time zero
   The Icarus bridge sets its inputs before any process waits, so an RST_N held low from time zero makes no falling edge and the registers never reset. The controller feeds its flip-flops from ``reset_n``, a combinational copy of ``rst_n`` that evaluates once at time zero and replays the edge. Synthesis sees a wire.

Path of the cosimulated controller
   ngspice lowers the case of the path given in ``sim_args``. In a clone whose path held capitals, the smoke test's Icarus run found no file, every controller output stayed at 0 V and the test read code 0. The test now links the controller beside its deck and names it by a lower-case relative path, as ``signoff`` does for the benches.

Loop delay
----------

CLKD is a fixed delay of CLKC (``circuits/clkd_generator.sp``): an 11 kOhm rppd and a 100 fF MIM capacitor (1.1 ns) into two sg13g2_dlygate4sd3_1 and a sg13g2_buf_2. The gates slow with the comparator's transistors, so at ss CLKD moves out with the slow decision, and the RC spreads only with the passives. Over the locked corners and the ten crossings CLKD comes 1.40 ns to 2.76 ns after CLKC, at least 0.58 ns after the comparator output has settled at 1 mV beyond its trip points with the flip-flop's setup time, and the DAC at 1 mV of overdrive switches at most 3.47 ns after CLKC (``timing`` bench, Crossings). Every decision down to 1 mV therefore precedes CLKD, and the DAC charge of a period does not depend on when the comparator decided. CLKD falls 1.48 ns to 2.93 ns after CLKC falls, so the controller counts BIT half a period after it changes.

Fixed delay stage over the passive corners
   CLKD came from a 20 kOhm and 200 fF RC stage into a kit buffer. At ss_cold, with the high passives, CLKD followed CLKC by 4.46 ns and the DAC by 5.28 ns (0.21 T), and the INL sweep at tt had 53 places where a higher input gave a lower code, in bands up to 0.150 LSB (0.225 LSB at ss_cold), from ``signoff sim signoff/adc.toml model --corner tt,ss_cold,ff_hot`` on a worktree of commit 3c2bad4 with the band measurement of commit e274cd8. An RC alone spreads 1.54 times over the passive corners and temperature, so no RC alone brings the DAC within 3.75 ns at high passives and still follows the slowest decision at low passives. The present stage takes most of its delay from kit gates, which track the comparator.

Kit delay cells as the margin
   In a completion-timed CLKD, with the comparator's completion output into one kit delay cell, CLKD came 0.05 ns to 0.12 ns after the settled SR latch output with sg13g2_dlygate4sd1_1 (ff_hot to ss_cold) and 0.21 ns to 0.37 ns with sg13g2_dlygate4sd3_1 (ff at 1.32 V and -40 C to ss_cold), at 1 mV of overdrive in an early copy of the timing deck on the comparator schematic, against the flip-flop's setup time plus 0.3 ns. That margin was then an RC into a buffer.

Margin RC too slow at the low supply
   In the same completion-timed CLKD, an 8 kOhm and 100 fF margin RC put CLKD 0.70 ns after the settled output at ff, 1.32 V, -40 C, but 1.52 ns at ss_cold, where the buffer switches late on the slow edge at 1.08 V, which put the DAC edge 3.39 ns after CLKC at 1 mV (early timing deck, comparator schematic). A 5.5 kOhm margin RC gave 0.46 ns to 1.07 ns and a latest in-loop DAC edge of 3.02 ns (run B of the README).

One millivolt about zero instead of about the trip point
   The first timing bench stepped the comparator's input to +1 mV and -1 mV. On the drawn comparator, whose trip point then sat at -1.39 mV, the -1 mV decision never came. The bench now finds both trip points (after a one and after a zero) by the bisection of the model's offset deck and applies 1 mV beyond each.

In-loop edge difference taken from CLKC
   Near mid-scale the loop settles into a limit cycle that decides its ones at a large overdrive and its zeros at a small one, so with CLKD on the comparator's completion the mean delays from CLKC to a rising and a falling DAC edge differed by 130 ps at tt, and the model, which applied them as the DAC's own delays, read an INL of 0.59 LSB at code 127. The edge difference and the model's DAC delays are taken from CLKD in each cycle, and the model's CLKD delay is the mean over the cycles.

Codes that moved with the decision time
   With CLKD on the comparator's completion, through a 0.55 ns RC margin after a completion NAND or on a late backup from CLKC, the flip-flop and the DAC switched later as the overdrive shrank: in a whole conversion at tt CLKD came 1.4 ns after CLKC at large overdrive and 2.1 ns near zero. For an input near a simple fraction of full scale the integrator returns close to the threshold at the same point of its bit pattern many times in a conversion, and tens of late DAC edges of one direction, 0.2 ns to 0.5 ns each in 25 ns periods, added up to one or two LSB. At tt +0.635 mV and +6.689 mV both converted to 128, so code 128 was at least 1.55 LSB wide (DNL 0.55 LSB), and at ss, 1.08 V, 125 C the transistors gave 128 and 170 at the centres of codes 130 and 172, where the model, which took one mean CLKD delay, gave 130 and 172 (``signoff sim signoff/adc.toml code_width --corner tt`` and ``agreement --corner ss_cold --at vdd=1.08 --at temp=125 --at input_code=130,172`` on commit 850eb72, which added those rows). The modulator now takes CLKD from the fixed stage above, and the comparator lost its completion NAND. The same benches give 128 and 129 for the two inputs at tt, which no longer share a code, and 130 and 172 on both the transistors and the model at ss, 1.08 V, 125 C (``signoff sim signoff/adc.toml code_width --corner tt`` and ``signoff sim benches/crossings.toml agreement --corner ss_cold --at vdd=1.08 --at temp=125`` with ``--at input_code=130`` and ``--at input_code=172``, on the sources of commit 8bbebce). A first cut had a third delay cell, an sg13g2_dlygate4sd1_1, and took 46,674 time points over 60 cycles at tt against 42,366 without it (probe runs of the conversion deck), for margin that the rows did not need, so it was dropped. The model also takes the comparator's decision time at 1 mV beyond its trip points from the decision deck (``comparator_delay_1mv_ns``), lengthens a decision by the same time for each decade of overdrive below 10 mV, loses a decision not reached before CLK falls, and leaves the flip-flop the latch's last decision when CLKD comes first. With the parameters measured at each corner and crossing, a decision comes after CLKD only within 11 uV of the trip point (ss with low passives, 1.08 V, -40 C; 0.7 uV at ss_cold), 0.003 LSB.

Over-range recovery
-------------------

``make overrange`` converts +0.75 V or -0.75 V differential and at once the centre of code 128, with the sensor stepping by a current into each input pin on the clock edge that starts phase 1 of the second conversion, 40 % to 44 % into its reset (``benches/overrange.sp``, ``signoff sim benches/overrange.toml overrange --corner tt,ss_cold,ff_hot --at overrange_sign=-1,1``, on the sources of this change, 16.8 minutes on 8 cores). Every first code was 0 or 255 and every second code 128, exact. The differential output when the second reset opened was within 2.9 mV of zero, but the common-mode loop had not recovered: its output sat 43 mV to 50 mV low at tt and 113 mV to 117 mV low at ff_hot against the first conversion's start, and 11 mV to 12 mV high at ss_cold. The comparator decides on the differential output, and the code did not move in any run, so the circuit was left as it is. On the fixed-bias design, where the same runs gave the same codes, probe runs that also saved the common-mode amplifier's slow node showed it slewing at about 2.3 mV/ns during the reset, the output common mode within 2 mV to 3 mV from about the eighth period at tt (the seventh at ss_cold), and a differential state at the start of the counted window within 1 mV of an in-range run (about 0.005 LSB). Codes 16 after +0.75 V and 240 after -0.75 V were exact there as well. The settling has not been probed on the constant-gm design.

Converter benches
-----------------

Transient run twice
   A deck with a ``.tran`` card and ``run`` in its control block ran the whole transient twice under ``ngspice -b``. The benches now start the transient from the control block only.

Measures of expressions under ``.save``
   ``.meas`` with ``par()`` failed with "no such vector" because the benches save only the nodes that they measure. Power and the integrator charge are now computed with ``let`` in the control block.

Operating point with the reset open
   The bridges hold RST low while the operating point is solved, so the integrator sat open loop at DC. The solver needed gmin stepping, pushed the resistors past their model limits, and at code 32 the transient stopped at 10 ps with "timestep too small". The conversion and fast benches now hold the reset switch gates closed with ``.ic`` during the operating point, as RST_N does from time zero.

Gain bench operating points
   The gain bench holds the outputs at each level with a servo on the sensor voltages. With a servo gain of 1e4 and outputs started at 0.6 V, the operating point at ss_cold and -0.30 V settled in a state where the CMFB had lost the outputs, and the bench read -50 dB. The servo gain is now 1e3 (the level is held within 1 mV, and the bench prints the level reached), and every node that the solution depends on has a nodeset at the level under test.

Start-up presets collapsed
   The start-up bench preset one copy's outputs to VDD with ``uic`` while its supply was still 0 V, so the preset collapsed within picoseconds and only the start from the lower rail was timed. Each copy's outputs are now held at their rail by bench switches until 150 ns, after the 100 ns supply ramp, the held level is printed (``preset_a_v``, ``preset_b_v``), and the settling time is taken from the start of the ramp.

Preset at the old common mode
   After the output common mode moved to 0.5375 V, the repeat bench still preset the outputs at 0.8 V and 0.4 V, a common mode of 0.6 V that the integrator no longer holds in operation. The first reset then carried a 62 mV common-mode step as well as the differential preset, the two conversions of one run left the reset with different residues (-0.71 mV and -2.06 mV at ss_cold) and the codes of tt and ss_cold sample 1 differed by one (``conversion_repeat`` in ``.ci/run`` on commit b524c1d). The preset is now 0.7375 V and 0.3375 V, the same 0.4 V differential about the operating common mode. Both residues then agree within 0.04 mV and both codes are equal at every corner (``signoff sim signoff/adc.toml repeat --corner tt,ss_cold,ff_hot``).

DAC load of the timing bench
   The first timing bench loaded each DAC output with 7.6 kOhm to the summing node instead of the 100 kOhm of Rdac. The load moved the DAC edge at 1 mV of overdrive by less than 10 ps and left CLKD, the margin and the backup edge as they were, and the bench now uses 100 kOhm.

Planted CLKD fault without a figure
   With the CLKD generator's delay resistor drawn 1 um long, the comparator output settled after CLKD at tt and ss_cold, the flip-flop kept its old bit, and the DAC edge that the timing deck times came after the deck's 100 ns end, so the bench stopped and the fault was not counted as caught (run G of the README). The deck now runs a fifth period, the late decision moves the DAC on the next CLKD, and the fault reads -0.18 ns at tt, -0.51 ns at ss_cold and -0.04 ns at ff_hot (run H of the README for ss_cold; ``signoff sim signoff/adc.toml timing`` on a patched copy for the others).

Model and its parameters
------------------------

Integrator time constant under a leak
   The first parameter deck took (Rs + Rin) Cint from the magnitude of the integrator's response at 500 kHz and required its phase within 5 deg of -90 deg. With the folding-width fault planted, the OTA gain fell to 30.9 dB at tt, the leak pole moved to about 80 kHz, the phase read -80.8 deg, and the model bench stopped instead of reporting the INL that the fault causes (``signoff sim signoff/adc.toml model --corner tt`` on a patched copy). The deck now takes the imaginary part of 1/H, which is the slope term of the model's equation whatever the leak, and removes the gain and bandwidth terms with the measured gain and unity gain. The phase check allows 45 deg. With the fault the bench then reads 1.74 LSB of INL at tt.

Folding-width fault on the drawn integrator
   Once the converter simulates the drawn integrator, a slip planted in the OTA schematic alone no longer reaches the converter, which simulates the layout's extraction, and the schematic no longer matches the layout. The folding-width patch now changes the layout script as well, and the fault's build remakes the layout and the merged extraction (``make layout extraction``). In run A of the README it gave OTA gains of 31.8 dB, 35.5 dB and 27.2 dB and an INL of 1.59 LSB, 1.09 LSB and 2.89 LSB at tt, ss_cold and ff_hot, against 0.31 LSB to 0.44 LSB without it.

Comparator offset from a ramp
   A 10 us differential ramp at the comparator's input took 4 minutes of transient at one corner. The offset is now found by an 11-step bisection over ±40 mV of two inputs at once, one decided after a full-scale one and one after a full-scale zero, down to 0.04 mV. At tt both trip points read 0.33 mV, so no hysteresis was seen.

Modulator operating point at ss_cold
   The short modulator run that times CLKD and the DAC edges stopped at ss_cold with "timestep too small" and every node at nan. It converges once ``.ic`` holds RST, FORCE and the reset switch gates at the levels that their sources drive.

Operating point of the RC deck at low passives
   With the fixed CLKD stage and the comparator without its completion gate, the model bench's RC deck found no operating point at ss with low passives, 1.08 V, -40 C, and the bench gave no figure there (the model bench of ``make crossings`` at that corner, on a first cut of the fixed stage). The deck now sets both summing nodes to the sensor's 0.6 V common mode with ``.nodeset``, as it already did the outputs, and the bench reads a DAC ratio of 0.9957 and an INL of 0.74 LSB there.

Count plus state at ss_cold
   On the fixed CLKD stage the agreement bench's count plus integrator state at ss_cold reads 15.45, 127.95 and 240.47 on the transistors at the centres of codes 16, 128 and 240, and 15.88, 128.16 and 240.12 on the model, while both give the codes 16, 128 and 240 (run G of the README). The differences, 0.433 LSB and 0.348 LSB at the ends, miss the 0.25 LSB of ``model_agreement_total_ends``; at ff_hot they are 0.162 LSB and 0.081 LSB. Conversions at ss_cold with the comparator's completion gate put back, and with the DAC edge about 0.4 ns earlier (a 5.5 kOhm delay resistor), gave the same transistor totals within 0.003 LSB (``signoff sim signoff/adc.toml conversion --corner ss_cold --at input_code=16,240`` on patched copies of commit 8bbebce). The model gives the same totals within 0.03 LSB with the CLKD and DAC delays of the completion-timed CLKD, and exactly the same with the model code of commit 850eb72, on the parameters of run G. The row held on commit 850eb72, so the decision-time error of the completion-timed CLKD had hidden a model error of about 0.3 % in gain at ss_cold: the transistors' totals lie within 0.11 LSB of 257 vin + 127.5, while the model's DAC ratio of 0.9980 and its OTA leak move its totals by 0.32 LSB at the ends. The missing term is not found yet, and the row stands in ``signoff/pending``.

Bits that do not alternate
   Near mid-scale the loop settles into the pattern 1100 rather than 1010, because the DAC lands a few nanoseconds after each clock edge. The clock-path run therefore lasts 29 cycles and averages about six edges of each kind after the first two cycles, and fails with fewer than three.

Case of the controller's path
   The agreement bench writes its own transistor deck, and the first sign-off run found no VALID pulse at any corner (``.ci/run`` on commit c092b63). ngspice lowers the case of a model's strings, so the d_cosim path to the controller named a folder that did not exist, Icarus never started, and the outputs stayed at 0. The bench now copies the controller beside the deck and names it by a relative path.

Controller
----------

Windows that the outputs cannot show
   A counting window that ends at phase 259 instead of 258 can't be seen at the controller's outputs, because the code is taken on the edge that starts phase 259, before the extra bit is counted. A window that starts at phase 2 shows only with a negative comparator offset, because the phase-2 decision is taken on a reset integrator. The planted window fault therefore ends the count at phase 257, which the controller bench catches through the count check and the code centres.

Simulation time
---------------

Extracted conversions
   With Magic's extraction of the integrator in the converter, one tt conversion was still running after 26 CPU minutes, against 328 CPU seconds on the schematic. Magic writes every finger as its own device (367 against 43 in the schematic), and its 1,348 capacitors couple the nets to each other. A first merge of the parallel fingers into one device each lost 28 fF of drain capacitance on a folding node, because the kit's MOS subcircuit computes the junctions from ng when as, ad, ps and pd are not given.

   ``measure/merge_fingers.py`` now writes Magic's netlist again with every set of parallel fingers of one width and length as one device with m set to the finger count. Each keeps the drawn finger width, and the fingers' junction areas and perimeters are shared out evenly, so the sums stay exact. Every capacitor of Magic's is kept, parallel ones added. A device of ng fingers with the summed width was not used, because the kit divides the fringe capacitance by ng. ``make extraction`` writes ``build/extracted/integrator_merged.spice``, which ``signoff/adc.toml`` gives as the integrator's extracted netlist, and the script stops if any net's capacitance, junction area or junction perimeter moves by more than 2 %. On the present layout none moves.

   The merge alone was not enough. A tt conversion at code 128 still took 1,095 s, 3.4 times the 317 s of the schematic in the same session, with the same number of time points. A 1.5 us cut of that conversion took 68 s on the schematic, 237 s merged, 76 s merged with every coupling capacitor moved to ground and 78 s with no capacitor at all, so the coupling capacitors, not the transistors, set the cost of each step under ngspice's default sparse solver. KLU (``klu`` in the options of ``signoff/adc.toml`` and ``signoff/integrator.toml``) takes the same cut with every capacitor in 90 s, and Magic's unmerged netlist in 204 s, so both changes are needed. A whole tt conversion on the merged netlist under KLU takes 344 s, 1.05 times the 328 CPU seconds of the schematic (``signoff sim signoff/adc.toml conversion --corner tt --at input_code=128``, wall time with the core to itself). The codes and power do not move with the solver:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sparse solver, code and power
        - KLU, code and power
      * - tt
        - 128, 0.66645 mW
        - 128, 0.66645 mW
      * - ss_cold
        - 128, 0.55819 mW
        - 128, 0.55819 mW
      * - ff_hot
        - 128, 0.81187 mW
        - 128, 0.81187 mW

   The merged netlist gives the loop and gain figures of Magic's to every printed digit at tt, ss_cold and ff_hot (``signoff sim signoff/adc.toml loop gain --corner tt,ss_cold,ff_hot --samples 0`` against ``signoff sim signoff/integrator.toml loop gain`` at the same corners), as it should, since m copies of one finger are the fingers themselves. Magic's netlist gives the same figures under either solver.

   .. list-table::
      :header-rows: 1

      * - Figure, Magic's netlist and merged
        - tt
        - ss_cold
        - ff_hot
      * - Loop unity gain (MHz)
        - 275.1
        - 320.7
        - 216.6
      * - Loop phase margin (deg)
        - 57.89
        - 56.84
        - 61.20
      * - CMFB phase margin (deg)
        - 72.22
        - 78.39
        - 58.75
      * - OTA gain at 0 and +-0.30 V (dB)
        - 54.38
        - 52.75
        - 52.71

   The noise bench keeps the sparse solver, because ngspice has no noise analysis under KLU.

Start-up with low passives
   The start-up row at ss with low passives (1.08 V, -40 C) was taken off the extracted integrator's corners after its transient had not finished in 90 minutes of a sign-off run. The cause was the solver, not the circuit. That bench then simulated the feedback DAC schematic, whose internal nodes carried little or no capacitance, and its operating point at zero supply took 1,014 iterations with six singular-matrix warnings, against 117 and one with the extracted DAC. Over the first 60 ns both the old and the present deck took 308 time points and about 930 iterations, but the sparse solver spent 64 s factoring and 7.9 s reordering in the old one against 11 s and 0.5 s with the extracted DAC (``rusage all`` on copies of both decks, sources of commit b524c1d and of this change). With the extracted DAC the whole 3 us took 514 s under the sparse solver and 150 s under KLU, and settled in 304.2 ns. The row holds again at every corner of ``signoff/integrator.toml``: 287.6 ns at tt, 320.7 ns at ss_cold, 328.4 ns at ff_hot and 304.2 ns at ss with low passives (``signoff run signoff/integrator.toml``).

Constant-gm bias and CPU time
   With the constant-gm bias, its cascodes and start-up devices, and the split folding sources, a tt conversion at code 128 on the merged netlist takes 450 CPU-s run alone, 1.70 CPU-s a cycle, against 344 s before (``ngspice -b`` on the deck that ``signoff`` wrote in the sign-off run of commit 973fa5c, with and without ``rshunt=1e10``, which gave 450.0 s and 450.6 s). The whole ``.ci/run`` on a clean clone of commit f85f662 took 2,337 s (39.0 minutes) on 8 cores, against 1,644 s on commit 1bd7001, because the converter's spec group took 1,783 s instead of 1,297 s. On a 2-core machine the transistor conversions alone need about 95 minutes, close to CI's 120.

Completion-timed CLKD and CPU time
   With the CLKD generator and the comparator's completion gate, a tt conversion at code 128 takes 539 CPU-s run alone, 2.04 CPU-s a cycle, against 450 s before (``signoff sim signoff/adc.toml conversion --corner tt --at input_code=128``, user and system time of the whole command, on the sources of run B of the README). The about 6,600 transistor cycles of a sign-off then need about 13,500 CPU-s, which a 2-core machine can't finish within the 120 minutes of CI together with the rest of ``.ci/run``. On 8 cores the whole ``.ci/run`` took 46.1 minutes with the configurations run one after another (run B of the README), over the 45 minutes aimed at. Run side by side, so that the integrator's benches could use the cores that the converter's last conversions leave idle, it took 47.1 minutes (run D), because the two runs slowed each other from the start, and the configurations run one after another again. With the fixed CLKD stage, the ``code_width`` bench and the agreement runs at ss, 1.08 V, 125 C, the whole ``.ci/run`` took 4,142 s (69.0 minutes, run G of the README), and the ``code_width`` bench, whose two conversions run one after the other in one deck, finished last. A conversion has not been timed alone on the fixed stage.

A transistor-level conversion of 264 clock periods at tt took 328 CPU seconds on its own with the integrator schematic (``signoff sim signoff/adc.toml conversion --corner tt --at input_code=32``), which is 1.24 CPU seconds a cycle, and 344 s with the drawn integrator through its merged extraction under KLU. The d_cosim controller adds about 25 us of CPU to every accepted time point, a few percent of that. In the whole ``.ci/run`` on a clean clone of commit 1bd7001 (8 cores), one typical conversion took 281 s to 324 s of wall time, one repeat run (524 cycles) 616 s to 693 s, one 80 MHz run 349 s to 378 s and one agreement run, with its block parameters beside it, 315 s to 403 s. These add up to about 8,500 s, so a 2-core machine needs about 75 minutes for them. The whole run took 1,644 s, of which the converter's spec group took 1,297 s and the integrator's configuration about 200 s. With the integrator schematic and three agreement conversions it had taken 2,111 s on commit 5782559, when the sparse solver also ran the integrator's own benches on Magic's netlist.

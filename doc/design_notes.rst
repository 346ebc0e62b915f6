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

Controller in cosimulation
--------------------------

Clock threshold band
   An adc_bridge with separate low and high thresholds passed the clock through X, and Icarus counted 0 to X and X to 1 as two rising edges, so a conversion took 130 cycles. The bridges now use one threshold at half the supply.

Reset held from time zero
   The Icarus bridge sets its inputs before any process waits, so an RST_N held low from time zero makes no falling edge and the registers never reset. The controller feeds its flip-flops from ``reset_n``, a combinational copy of ``rst_n`` that evaluates once at time zero and replays the edge. Synthesis sees a wire.

Path of the cosimulated controller
   ngspice lowers the case of the path given in ``sim_args``. In a clone whose path held capitals, the smoke test's Icarus run found no file, every controller output stayed at 0 V and the test read code 0. The test now links the controller beside its deck and names it by a lower-case relative path, as ``signoff`` does for the benches.

Converter benches
-----------------

Transient run twice
   A deck with a ``.tran`` card and ``run`` in its control block ran the whole transient twice under ``ngspice -b``. The benches now start the transient from the control block only.

Measures of expressions under ``.save``
   ``.meas`` with ``par()`` failed with "no such vector" because the benches save only the nodes that they measure. Power and the integrator charge are now computed with ``let`` in the control block.

Operating point with the reset open
   The bridges hold RST low while the operating point is solved, so the integrator sat open loop at DC. The solver needed gmin stepping, pushed the resistors past their model limits, and at code 32 the transient stopped at 10 ps with "timestep too small". The conversion and fast benches now hold the reset switch gates closed with ``.ic`` during the operating point, as RST_N does from time zero.

Simulation time
---------------

A transistor-level conversion of 264 clock periods at tt took 328 CPU seconds on its own (``signoff sim signoff/adc.toml conversion --corner tt --at input_code=32``), which is 1.24 CPU seconds a cycle. The d_cosim controller adds about 25 us of CPU to every accepted time point, a few percent of that. In a whole ``signoff run`` on 8 cores, with other runs beside it, one conversion took about 390 s of wall time, one repeat run (524 cycles) about 700 s and one 80 MHz run about 345 s. The transistor runs of the sign-off add up to about 6,700 CPU seconds, so a 2-core machine needs about an hour for them.

Incremental delta-sigma ADC, 8 bit, IHP SG13G2
==============================================

The macro is an 8-bit incremental analog-to-digital converter for a microcontroller on IHP SG13G2. It converts a slow differential sensor voltage of ±0.5 V around 0.6 V, driven from a 1 kΩ source, at 153.8 kS/s from a 40 MHz clock and a 1.2 V core. The modulator is a first-order continuous-time delta-sigma loop: a fully differential RC integrator around a folded-cascode OTA with continuous-time common-mode feedback and a constant-gm bias for its input pair, a double-tail latched comparator with an SR output latch, a TSPC flip-flop and a two-level resistive feedback DAC. The integrating capacitors are reset before every conversion, so a fixed input always gives the same code. A synthesised controller counts the ones of 256 clock periods and latches the code.

Block diagram
-------------

.. code-block:: text

               Rs 1k   Rin                   Cint
    VINP ──/\/\──/\/\──┬─────────────────────┤├──────┬── OUTP ──┐
                       ├──── reset switch (RST) ─────┤          │   ┌────────────┐ held  ┌──────┐ BIT  ┌──────────────┐
                       │   folded-cascode OTA, CMFB  │          ├──▶│ comparator ├──────▶│ TSPC ├──┬──▶│ feedback DAC ├──▶ DACP, DACN
    DACP ───/\/\───────┘  Rdac   (same on the N side)│          │   └─────▲──────┘       └──▲───┘  │   └──────▲───────┘
                                                     └── OUTN ──┘         │ CLKC             │ CLKD │          │ FORCE
    CLK ──▶ kit buffer ──▶ CLKC ──▶ RC, two kit delay cells ──────▶ CLKD ─┴──────────────────┘      │          │
    RST_N ──▶ adc_controller (clocked by CLKD): 260-cycle sequence, ones counter ◀── BIT ───────────┘          │
                    └──▶ RST, FORCE (kit drivers) ───────────────────────────────────────────────────────────┘
                    └──▶ CODE[7:0], VALID

Rs is the sensor's source resistance. Rin is 1 kΩ shorter than Rdac plus the DAC switch, so the input and feedback paths match, and the gain is set by one resistor type in one interdigitated array.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V core, 1.08 V to 1.32 V
   * - VINP, VINN
     - analog in
     - Input, 0.6 V common mode, ±0.25 V each, from a 1 kΩ source
   * - VREFP, VREFN
     - analog in
     - References, 0.85 V and 0.35 V (0.5 V differential)
   * - IBIAS
     - analog in
     - 10 µA sunk into a diode-connected NMOS, source impedance above 10 MΩ, for the folding, sink, cascode and common-mode currents. The input pair's tail comes from the internal constant-gm bias, which needs no input.
   * - CLK
     - digital in
     - 40 MHz, 50 % duty
   * - RST_N
     - digital in
     - Active-low reset, asserted asynchronously. Must be held low from power-up until VDD and CLK are stable; without it the first VALID after power-up can carry a wrong code.
   * - CODE[7:0]
     - digital out
     - Last code, offset binary, 0 for -0.5 V and 255 near +0.5 V
   * - VALID
     - digital out
     - High for one CLKD cycle after every conversion

The ideal code is min(255, floor(256 (VINP - VINN + 0.5 V) / 1 V)), with the input taken at the sensor, ahead of its 1 kΩ. Inputs beyond full scale saturate at 0 and 255.

Conversion sequence
-------------------

A conversion takes 260 periods of CLKD. CLKD is CLK delayed by a fixed stage, an RC into kit delay cells, on both edges. The timing figures below come from the ``timing`` and ``model`` benches of run G at tt, ss_cold and ff_hot; over the ten crossings of the design notes CLKD rises 1.40 ns to 2.76 ns after CLKC, its margin is at least 0.58 ns and the latest DAC edge in the loop comes at most 3.49 ns after CLKC.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Action
   * - 0 and 1
     - 2
     - RST and FORCE are high. The reset switches short both integrating capacitors, the DAC is held in the state that a counted one applies, and the ones counter is cleared.
   * - 2
     - 1
     - RST is low and FORCE is high. The integrator runs for one period with the DAC held. This period is not counted.
   * - 3 to 258
     - 256
     - FORCE is low. The comparator decides on each rising edge of CLKC, the flip-flop passes the decision to the DAC on the rising edge of CLKD, and the controller counts BIT on each falling edge of CLKD.
   * - 259
     - 1
     - CODE takes min(count, 255) on the rising edge of CLKD, and VALID is high for this cycle.

Conversions follow one another while RST_N is high. While RST_N is low, RST and FORCE are held high, CODE is 0 and VALID is low, and the first conversion after RST_N rises starts with phase 0. A conversion cut by RST_N gives no VALID pulse.

.. list-table::
   :header-rows: 1

   * - Timing
     - Value
   * - Conversion time at 40 MHz
     - 6.5 µs (153.8 kS/s)
   * - CLKD rising after CLKC rising
     - 1.56 ns to 2.74 ns (ff_hot to ss_cold)
   * - CLKD falling after CLKC falling
     - 1.67 ns to 2.92 ns (ff_hot to ss_cold)
   * - CLKD after the settled comparator output at 1 mV of overdrive, less the flip-flop's setup time
     - at least 0.72 ns (ff_hot), against 0.3 ns
   * - Latest DAC output edge after CLKC in the loop
     - 1.87 ns to 3.49 ns (ff_hot to ss_cold), against 3.75 ns (0.15 of a period)
   * - DAC output edge after CLKC at 1 mV of overdrive
     - 1.86 ns to 3.47 ns (ff_hot to ss_cold)
   * - Difference of the rising and falling DAC delays from CLKD, in the loop
     - 18 ps to 29 ps (tt to ff_hot)
   * - Comparator decision at 10 mV overdrive
     - 0.61 ns to 1.04 ns (ff_hot to ss_cold, extracted comparator)
   * - Comparator decision at 1 mV beyond its trip points
     - 0.72 ns to 1.45 ns (ff_hot to ss_cold, extracted comparator)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 V to 1.32 V
   * - Junction temperature
     - -40 C to 125 C
   * - References VREFP and VREFN
     - 0.85 V and 0.35 V, each from 10 Ω or less
   * - Input common mode
     - 0.6 V, from a 1 kΩ source per side
   * - Bias current IBIAS
     - 10 µA
   * - Clock
     - 40 MHz, 50 % duty (80 MHz is a stretch figure)

Electrical characteristics
--------------------------

The figures come from the sign-off run in ``.ci/run`` on a clean clone of commit 8bbebce (run G) unless a figure names another run, and each is the worst over tt, ss_cold and ff_hot, or over the crossing that its row names. "Model" is the real-number model with the block parameters of each corner. "Converter" is the converter configuration, where the integrator, the comparator and the DAC are their extracted layouts (the integrator as Magic's netlist with its parallel fingers merged) and the flip-flop and the CLKD generator are schematics with estimated wire loads. "Block" is each drawn block alone, extracted by Magic finger by finger, and the integrator's corners there include ss with low passives and ff with high passives. The margin is taken at the worst figure of the view that decides the row. Outside CI, ``make montecarlo`` gave an OTA offset sigma of 0.72 mV over 30 samples at tt on the merged netlist and 0.51 mV on Magic's netlist, and ``make overrange`` gave exact codes after an input of ±0.75 V at tt, ss_cold and ff_hot (design notes, Mismatch and Over-range recovery).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Model
     - Converter
     - Block
     - Worst at
     - Margin
     - Status
   * - Loop unity-gain frequency (MHz)
     - at least 200
     -
     - 238.5
     - 234.1
     - ff with high passives
     - 17 %
     - met
   * - Loop phase margin (deg)
     - at least 55
     -
     - 58.82
     - 58.75
     - ff with high passives
     - 7 %
     - met
   * - CMFB loop phase margin (deg)
     - at least 45
     -
     - 73.89
     - 70.79
     - ss with low passives
     - 57 %
     - met
   * - Loop unity gain, ss and ff at 1.08 V and 125 C (MHz, project row)
     - at least 200
     -
     -
     - 207.5
     - ss, 1.08 V, 125 C
     - 3.8 %
     - met
   * - Loop unity gain, ss with low passives, 1.08 V, 125 C (MHz, project row)
     - at least 200
     -
     -
     - 204.9
     - ss, low passives
     - 2.5 %
     - met
   * - Loop unity gain, ff with high passives, 1.08 V, 125 C (MHz, project row)
     - at least 200
     -
     -
     - 219.0
     - ff, high passives
     - 9.5 %
     - met
   * - Loop phase margin, ss and ff at 1.32 V and -40 C (deg, project row)
     - at least 55
     -
     -
     - 58.82
     - ff, 1.32 V, -40 C
     - 7 %
     - met
   * - Loop phase margin, ff with high passives, 1.32 V, -40 C (deg, project row)
     - at least 55
     -
     -
     - 59.72
     - ff, high passives
     - 9 %
     - met
   * - Loop phase margin, ss with low passives, 1.32 V, -40 C (deg, project row)
     - at least 55
     -
     -
     - 59.50
     - ss, low passives
     - 8 %
     - met
   * - CMFB phase margin, ss and ff at 1.08 V and 125 C (deg, project row)
     - at least 45
     -
     -
     - 71.63
     - ff, 1.08 V, 125 C
     - 59 %
     - met
   * - OTA gain at 0 and ±0.30 V (dB, project row)
     - at least 50
     -
     -
     - 51.19
     - ss_cold
     - 2.4 %
     - met
   * - OTA gain, ss and ff at 1.08 V and 125 C (dB, project row)
     - at least 50
     -
     -
     - 47.56
     - ss, 1.08 V, 125 C
     - -4.9 %
     - missed after three attempts on each bias, pending
   * - Folded-cascode headroom over Vdsat, ss with low passives, 1.08 V, 125 C, ±0.32 V (mV, project row)
     - at least 50
     -
     -
     - -19.6
     - folding sources
     -
     - missed after three attempts, pending
   * - OTA gain at 0 and ±0.32 V, same crossing (dB, project row)
     - at least 50
     -
     -
     - 46.35
     - ss, low passives
     - -7.3 %
     - missed after three attempts, pending
   * - Start-up, output common mode within 20 mV, bias live (ns)
     - at most 1000
     -
     - 476.3
     - 476.2
     - ss_cold
     - 52 %
     - met
   * - Bias cell alone after a 10 µs ramp, within 2 % from either rail (µs, project row)
     - at most 12
     -
     -
     - 10.70 (schematic)
     - ss_cold
     - 11 %
     - met
   * - Comparator decision at 10 mV overdrive (ns)
     - at most 2
     -
     - 1.04
     - 1.05
     - ss_cold
     - 48 %
     - met
   * - Reset switch on-resistance (Ohm, project row)
     - at most 2000
     -
     - 1284.9
     - 1311.4
     - ss, low passives
     - 34 %
     - met
   * - CLKD after the comparator output settles at 1 mV of overdrive, less the flip-flop's setup time (ns, project row)
     - at least 0.3
     -
     - 0.716
     -
     - ff_hot
     - 139 %
     - met
   * - Latest feedback edge after CLKC in the loop (ns, project row)
     - at most 3.75
     -
     - 3.49
     -
     - ss_cold
     - 6.9 %
     - met
   * - Rising and falling feedback delay difference from CLKD in the loop (ps, project row)
     - at most 50
     -
     - 29.0
     -
     - ff_hot
     - 42 %
     - met
   * - Code error at codes 32, 128 and 224 (LSB)
     - at most 1
     -
     - 0
     -
     - tt
     -
     - met
   * - Power, supply and references, 40 MHz (mW)
     - at most 1.5
     -
     - 0.686
     -
     - tt, code 128
     - 54 %
     - met
   * - Code error, preset then repeat, 2 mismatch samples (LSB)
     - at most 2
     -
     - 1
     -
     - tt, sample 1
     - 50 %
     - met
   * - Difference of the two codes (LSB)
     - 0
     -
     - 0
     -
     - all three
     -
     - met
   * - Code error at 80 MHz (LSB, stretch)
     - at most 2
     -
     - 0
     -
     - all three
     -
     - stretch
   * - OTA offset, 2 mismatch samples (mV, project row)
     - within ±2.1
     -
     - -1.47
     - -0.69
     - tt
     - 30 %
     - met
   * - Own LU.b and wide-line spacing count (project row)
     - 0
     -
     -
     - 0
     - all three layouts
     -
     - met
   * - INL over all 256 codes, untrimmed (LSB)
     - at most 1
     - 0.44
     -
     -
     - ff_hot
     - 56 %
     - met
   * - DNL over all 256 codes (LSB)
     - at most 0.5
     - 0.175
     -
     -
     - ss_cold
     - 65 %
     - met
   * - Model against transistors, centre of code 128 (LSB)
     - at most 1
     - 0
     - 0
     -
     - all three
     -
     - met
   * - Model against transistors, centres of codes 16 and 240 (LSB, project row)
     - at most 1
     - 0
     - 0
     -
     - ss_cold and ff_hot
     -
     - met
   * - Input span that converts to one code about the upper edge of code 128 (LSB, project row)
     - at most 1.5
     -
     - 0
     -
     - tt
     -
     - met
   * - Model against transistors, centres of codes 130 and 172 at ss, 1.08 V, 125 C (LSB, project row)
     - at most 1
     - 0
     - 0
     -
     - ss, 1.08 V, 125 C
     -
     - met
   * - Model against transistors, code plus integrator state at the end of the count, centre of code 128 (LSB, project row)
     - at most 0.25
     - 0.215
     -
     -
     - ss_cold
     - 14 %
     - met
   * - The same at the centres of codes 16 and 240 (LSB, project row)
     - at most 0.25
     - 0.433
     -
     -
     - ss_cold, code 16
     - -73 %
     - missed, pending
   * - Controller bench failures, unknown outputs after reset
     - 0 and 0
     - 0 and 0 (Icarus)
     -
     -
     -
     -
     - met
   * - Controller flow: violations, setup and hold slack (ns)
     - 0, at least 0, at least 0
     -
     -
     - 0, 8.03, 0.105 (flow)
     - slow (setup), fast (hold)
     -
     - met
   * - Controller power at 40 MHz (mW, project row)
     - at most 0.15
     -
     -
     - 0.121 (flow)
     - fast
     - 19 %
     - met
   * - Power of the converter and the controller (mW, goal)
     - at most 1.5
     -
     -
     - 0.807
     - tt and the flow's fast corner
     - 46 %
     - met

Monotonicity
------------

The transfer is not strictly monotonic. Near some code edges a band of inputs just above the edge gives the lower code again, because the loop delay of about 0.1 of a period mixes two consecutive bits into each period's DAC charge. The ``model`` bench sweeps the model in steps of 0.025 LSB over the whole range and counts the places where a higher input gives a lower code, and the widest band of inputs whose code lies below one already reached (run G):

.. list-table::
   :header-rows: 1

   * - Corner
     - Places
     - Widest band (LSB)
   * - tt
     - 29
     - 0.100
   * - ss_cold
     - 51
     - 0.150
   * - ff_hot
     - 26
     - 0.075

Over the ten crossings of ``make crossings`` the widest band is 0.150 LSB, at ss, 1.08 V, 125 C (design notes, Crossings). The DAC switches on a fixed delay of CLK, so the charge that it delivers in a period does not depend on when the comparator decides, and transistor conversions give the model's codes at inputs where the integrator returns close to the threshold many times in a conversion: at tt +0.635 mV and +6.689 mV convert to 128 and 129 (``code_width``), and at each of the ten crossings the centres of codes 130 and 172 give the model's codes (design notes, Crossings). No code is missing in the model's sweep at any corner or crossing.

Noise
-----

The input-referred noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient run. It comes from ``.noise`` on the integrator at tt with its resistors, the held DAC and the comparator as load, referred to the sensor input (``signoff sim benches/datasheet.toml noise --corner tt`` within ``make datasheet`` on the sources of commit 8bbebce, run F, with the drawn integrator through its merged extraction and the sparse solver). The sensor's own 1 kΩ is left noiseless.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value at tt
   * - Input noise density at 100 kHz
     - 86.9 nV/√Hz
   * - Noise through the 6.4 µs averaging window of a conversion (10 Hz to 1 GHz, sinc squared weighting)
     - 34.8 µV rms, 0.009 LSB
   * - Share of the noise power at 100 kHz from the integrator's poly resistors
     - 88 %

The resistors dominate, as expected of 100 kΩ input paths, and the noise is far below one LSB (3.9 mV).

Curves
------

Each curve is drawn by ``doc/plot_curves.py`` from the run that ``make datasheet`` makes (run F, on the sources of commit 8bbebce), and the run folder is printed under the curve. The layout pictures are of the present design.

.. image:: transfer.png
   :alt: Transfer curve, INL and DNL of the model at tt, ss_cold and ff_hot

.. image:: loop-gain.png
   :alt: Differential loop gain of the extracted integrator at tt, ss_cold and ff_hot

.. image:: decision-time.png
   :alt: Decision time of the extracted comparator against overdrive

The layouts of the integrator (84 µm by 255 µm), the comparator (30 µm by 20 µm) and the feedback DAC (16 µm by 24.5 µm), drawn by ``doc/plot_layout.py`` from the GDS that ``make layout`` writes:

.. image:: integrator-layout.png
   :alt: Integrator layout

.. image:: comparator-layout.png
   :alt: Comparator layout

.. image:: feedback_dac-layout.png
   :alt: Feedback DAC layout

Model
-----

``model/adc_model.sv`` is a real-number model of the modulator that drives the controller ``rtl/adc_controller.sv`` unchanged in Icarus. Its integrator state y (OUTP - OUTN) follows

.. code-block:: text

   y'' / w + (1 + 1/A + g / (w RC)) y' + g / (A RC) y = (vin + vdac / ratio - g vos) / RC,   g = 1 + 1 / ratio

with the OTA gain A interpolated in dB between the gains measured at -0.3, 0 and +0.3 V of output, w the loop's unity gain, RC = (Rs + Rin) Cint, ratio = (Rdac + Ron) / (Rs + Rin), vos the OTA offset and vdac = -0.5 V for a one. Between two events the inputs are constant and the state is stepped exactly with the two roots of the equation. The comparator decides y against its offset on each rising CLK edge, after its decision time, and the flip-flop takes the held decision on CLKD. The decision time is the comparator's at 10 mV of overdrive, and below 10 mV it grows, for each decade of overdrive less, by the time that the comparator takes at 1 mV beyond its trip points over its time at 10 mV. A decision not reached when CLK falls is lost, and one that comes after CLKD leaves the flip-flop the latch's last decision. CLKD is a fixed delay of CLK. The model takes its mean over the cycles of a run near mid-scale, and the DAC switches after that delay plus the measured mean delay from CLKD of a rising or a falling bit. RST holds y at zero, and FORCE holds the DAC in the one state through the same drivers.

At ss_cold the model's count plus integrator state at the centres of codes 16 and 240 differs from the transistors' by 0.43 LSB and 0.35 LSB, against the 0.25 LSB of the project row, while the codes agree; that row is not met and stands in ``signoff/pending`` (design notes, Count plus state at ss_cold).

The ``model`` bench of ``signoff/adc.toml`` measures every parameter at each corner on the transistor blocks, with the integrator drawn (``measure/model_params.py``), and sweeps the model over the whole range in steps of 0.025 LSB. Run G gave:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - OTA gain at -0.3, 0 and +0.3 V (dB)
     - 53.4, 54.0, 53.4
     - 51.2, 52.3, 51.2
     - 52.8, 53.5, 52.8
   * - OTA offset (mV)
     - 0.002
     - 0.002
     - 0.002
   * - Loop unity gain (MHz)
     - 265.0
     - 264.6
     - 238.5
   * - (Rs + Rin) Cint (ns)
     - 101.9
     - 122.1
     - 84.3
   * - (Rdac + Ron) / (Rs + Rin)
     - 0.9984
     - 0.9980
     - 0.9978
   * - Comparator offset (mV)
     - 0.33
     - 0.18
     - 0.53
   * - Comparator decision at 10 mV (ns)
     - 0.75
     - 1.04
     - 0.61
   * - Comparator decision at 1 mV beyond its trip points (ns)
     - 0.92
     - 1.45
     - 0.72
   * - CLKD after CLKC, mean in the loop (ns)
     - 1.93
     - 2.75
     - 1.56
   * - DAC after CLKC, rising and falling bit (ns)
     - 2.37, 2.35
     - 3.49, 3.47
     - 1.87, 1.84
   * - Latest DAC edge in the loop (ns)
     - 2.37
     - 3.49
     - 1.87
   * - INL, DNL (LSB)
     - 0.34, 0.125
     - 0.39, 0.175
     - 0.44, 0.100
   * - Non-monotonic places, widest band (LSB)
     - 29, 0.100
     - 51, 0.150
     - 26, 0.075

A user can run the model alone. ``make model`` builds ``build/model/sweep.vvp``, and

.. code-block:: text

   vvp -n build/model/sweep.vvp +params=PARAMETERS +inputs=INPUTS +codes=CODES

converts each differential input of INPUTS (one value in volts a line) and writes the input, its code and the integrator's differential state at the last clock edge before VALID to CODES. PARAMETERS holds one ``name value`` a line, such as ``tests/cases/model_params_nominal.txt`` or the ``params.txt`` that the ``model`` bench writes in its run folder. The 256 conversions at the code centres took 1.4 to 2.0 CPU seconds in all in run G.

# Incremental delta-sigma ADC for IHP SG13G2

An 8-bit incremental ADC macro for a microcontroller on IHP SG13G2. It converts a slow differential sensor voltage of ±0.5 V around 0.6 V, driven from a 1 kΩ source, at 153.8 kS/s from a 40 MHz clock and a 1.2 V core. The modulator is first-order and continuous-time: a fully differential RC integrator around a folded-cascode OTA with continuous-time common-mode feedback and a constant-gm bias for its input pair, a double-tail latched comparator with an SR output latch, a TSPC flip-flop and a two-level resistive feedback DAC. The integrating capacitors are reset before every conversion, so a fixed input always gives the same code. A SystemVerilog controller counts the ones of 256 clock periods as the sinc1 decimator and latches the code.

```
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
```

## Results

Every figure below comes from the sign-off run in `.ci/run` on a clean clone of commit 8bbebce (run G), unless it names another run. Run G gave `SIGNOFF PASS` on `signoff/comparator.toml`, `SIGNOFF OPEN` on `signoff/integrator.toml` and `SIGNOFF FAIL` on `signoff/adc.toml`, where `model_agreement_total_ends` missed and the planted CLKD fault gave no figure; the row now stands in `signoff/pending`, and the timing deck runs a fifth period so that the fault reads as a late edge. Run H, `.ci/run` on a clean clone of commit e5178e7 with those two changes, gave the same figures, `SIGNOFF OPEN` on `signoff/adc.toml`, where only `model_agreement_total_ends` and the listed `ota_folding_width` fault fail, and `SIGNOFF PASS` on `signoff/comparator.toml`; the CLKD fault read -0.51 ns at ss_cold there. Each is the worst over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.32 V, 125 C, low resistors and capacitors), or over the crossing that its row names. `signoff/integrator.toml` adds ss with low passives (ss_passives_low, 1.08 V, -40 C) and ff with high passives (ff_passives_high, 1.32 V, 125 C). "Model" is the real-number model with the block parameters of that corner. "Converter" is `signoff/adc.toml`, where the integrator, the comparator and the feedback DAC are their extracted layouts (the integrator as Magic's netlist with its parallel fingers merged, which `make extraction` writes) and the flip-flop and the CLKD generator are schematics with estimated wire loads. "Block" is `signoff/integrator.toml` and `signoff/comparator.toml`, where the same blocks are Magic's netlists with every finger a device. The margin is taken at the worst figure of the view that decides the row.

| Row | Limit | Model | Converter | Block | Worst at | Margin | Status |
|---|---|---|---|---|---|---|---|
| Loop unity-gain frequency (MHz) | at least 200 | | 238.5 | 234.1 | ff with high passives | 17 % | met |
| Loop phase margin (deg) | at least 55 | | 58.82 | 58.75 | ff with high passives | 7 % | met |
| CMFB loop phase margin (deg) | at least 45 | | 73.89 | 70.79 | ss with low passives | 57 % | met |
| Loop unity gain, ss and ff at 1.08 V and 125 C (MHz, project row) | at least 200 | | | 207.5 | ss, 1.08 V, 125 C | 3.8 % | met |
| Loop unity gain, ss with low passives, 1.08 V, 125 C (MHz, project row) | at least 200 | | | 204.9 | ss, low passives | 2.5 % | met |
| Loop unity gain, ff with high passives, 1.08 V, 125 C (MHz, project row) | at least 200 | | | 219.0 | ff, high passives | 9.5 % | met |
| Loop phase margin, ss and ff at 1.32 V and -40 C (deg, project row) | at least 55 | | | 58.82 | ff, 1.32 V, -40 C | 7 % | met |
| Loop phase margin, ff with high passives, 1.32 V, -40 C (deg, project row) | at least 55 | | | 59.72 | ff, high passives | 9 % | met |
| Loop phase margin, ss with low passives, 1.32 V, -40 C (deg, project row) | at least 55 | | | 59.50 | ss, low passives | 8 % | met |
| CMFB phase margin, ss and ff at 1.08 V and 125 C (deg, project row) | at least 45 | | | 71.63 | ff, 1.08 V, 125 C | 59 % | met |
| OTA gain at 0 and ±0.30 V (dB, project row) | at least 50 | | | 51.19 | ss_cold | 2.4 % | met |
| OTA gain, ss and ff at 1.08 V and 125 C (dB, project row) | at least 50 | | | 47.56 | ss, 1.08 V, 125 C | -4.9 % | missed after three attempts on each bias, pending |
| Folded-cascode headroom over Vdsat, ss with low passives, 1.08 V, 125 C, ±0.32 V (mV, project row) | at least 50 | | | -19.6 | folding sources | | missed after three attempts, pending |
| OTA gain at 0 and ±0.32 V, same crossing (dB, project row) | at least 50 | | | 46.35 | ss, low passives | -7.3 % | missed after three attempts, pending |
| Start-up, output common mode within 20 mV, bias live (ns) | at most 1000 | | 476.3 | 476.2 | ss_cold | 52 % | met |
| Bias cell alone after a 10 µs ramp, within 2 % from either rail (µs, project row) | at most 12 | | | 10.70 (schematic) | ss_cold | 11 % | met |
| Comparator decision at 10 mV overdrive (ns) | at most 2 | | 1.04 | 1.05 | ss_cold | 48 % | met |
| Reset switch on-resistance (Ohm, project row) | at most 2000 | | 1284.9 | 1311.4 | ss, low passives | 34 % | met |
| CLKD after the comparator output settles at 1 mV of overdrive, less the flip-flop's setup time (ns, project row) | at least 0.3 | | 0.716 | | ff_hot | 139 % | met |
| Latest feedback edge after CLKC in the loop (ns, project row) | at most 3.75 | | 3.49 | | ss_cold | 6.9 % | met |
| Rising and falling feedback delay difference from CLKD in the loop (ps, project row) | at most 50 | | 29.0 | | ff_hot | 42 % | met |
| Code error at codes 32, 128 and 224 (LSB) | at most 1 | | 0 | | tt | | met |
| Power, supply and references, 40 MHz (mW) | at most 1.5 | | 0.686 | | tt, code 128 | 54 % | met |
| Code error, preset then repeat, 2 mismatch samples (LSB) | at most 2 | | 1 | | tt, sample 1 | 50 % | met |
| Difference of the two codes (LSB) | 0 | | 0 | | all three | | met |
| Code error at 80 MHz (LSB, stretch) | at most 2 | | 0 | | all three | | stretch |
| OTA offset, 2 mismatch samples (mV, project row) | within ±2.1 | | -1.47 | -0.69 | tt | 30 % | met |
| Own LU.b and wide-line spacing count (project row) | 0 | | | 0 | all three layouts | | met |
| INL over all 256 codes, untrimmed (LSB) | at most 1 | 0.44 | | | ff_hot | 56 % | met |
| DNL over all 256 codes (LSB) | at most 0.5 | 0.175 | | | ss_cold | 65 % | met |
| Model against transistors, centre of code 128 (LSB) | at most 1 | 0 | 0 | | all three | | met |
| Model against transistors, centres of codes 16 and 240 (LSB, project row) | at most 1 | 0 | 0 | | ss_cold and ff_hot | | met |
| Input span that converts to one code about the upper edge of code 128 (LSB, project row) | at most 1.5 | | 0 | | tt | | met |
| Model against transistors, centres of codes 130 and 172 at ss, 1.08 V, 125 C (LSB, project row) | at most 1 | 0 | 0 | | ss, 1.08 V, 125 C | | met |
| Model against transistors, code plus integrator state at the end of the count, centre of code 128 (LSB, project row) | at most 0.25 | 0.215 | | | ss_cold | 14 % | met |
| The same at the centres of codes 16 and 240 (LSB, project row) | at most 0.25 | 0.433 | | | ss_cold, code 16 | -73 % | missed, pending |
| Controller bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 (Icarus) | | | | | met |
| Controller flow: violations, setup and hold slack (ns) | 0, at least 0, at least 0 | | | 0, 8.03, 0.105 (flow) | slow (setup), fast (hold) | | met |
| Controller power at 40 MHz (mW, project row) | at most 0.15 | | | 0.121 (flow) | fast | 19 % | met |
| Power of the converter and the controller (mW, goal) | at most 1.5 | | | 0.807 | tt and the flow's fast corner | 46 % | met |

The input pair's tail comes from a constant-gm bias on rppd, so the loop's unity gain falls less as the die heats. Over the corners and crossings of the design notes' crossing table it spreads from 204.9 MHz to 327.2 MHz, 1.60 times, against 1.8 times on the fixed bias, and at ss, 1.08 V and high passives it falls by 22 % from -40 C to 125 C, against 36 %. At tt the converter takes 0.686 mW from the supply and references, 0.807 mW with the controller (the goal), which is 17.4 pJ per conversion step for the converter and 20.5 pJ with the controller, taken as power over 2^8 times the 153.8 kS/s conversion rate. Outside CI, `make montecarlo` gave an OTA offset sigma of 0.72 mV over 30 samples at tt on the merged netlist and 0.51 mV on Magic's netlist (worst 1.55 mV and 0.98 mV), and `make overrange` converted ±0.75 V and then the centre of code 128 exactly at tt, ss_cold and ff_hot (design notes, Mismatch and Over-range recovery). The ten repeat samples of the design notes were not run again with the constant-gm bias.

CLKD is CLKC through an 11 kΩ and 100 fF RC into two kit delay cells and a kit buffer. The gates slow with the comparator's transistors and the RC spreads only with the passives, so at every corner and crossing each decision down to 1 mV beyond the comparator's trip points comes before CLKD, and the DAC charge of a period does not depend on when the comparator decided. The latest feedback edge comes 1.87 ns to 3.49 ns after CLKC in the loop (0.07 to 0.14 of a period), and at the ten supply, temperature and passive crossings of the design notes every row that the benches of `make crossings` judge holds: the transistors give the model's codes at the centres of codes 130 and 172 and convert +0.635 mV and +6.689 mV to 128 and 129 at each of them, and the 80 MHz conversion at ss, 1.08 V, 125 C gives the exact code 128. The transfer is not strictly monotonic: the model's 0.025 LSB sweep finds bands of inputs just above a code edge that give the lower code, at most 0.100 LSB, 0.150 LSB and 0.075 LSB wide at tt, ss_cold and ff_hot (doc/datasheet.rst, Monotonicity).

Layouts (`make pictures`): the integrator, 84 µm by 255 µm, the comparator, 30 µm by 20 µm, and the feedback DAC, 16 µm by 24.5 µm.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME`, Python 3 with `venv`, and `signoff`, the sign-off command installed on the design machines. The Python packages (numpy, klayout, psutil, matplotlib and pytest) go into `build/venv`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every miss is on `signoff/pending`.

```
make sim     # builds the controller, the model, the layouts and the integrator's merged extraction, then runs one typical conversion at code 128
make test    # unit tests of the measurements, then signoff run on each configuration
```

Longer runs outside CI are make targets: `make crossings` (the short benches, the timing and model benches, a conversion at the centre of code 128, the model against the transistors at the centres of codes 130 and 172 and the width of code 128 at the supply, temperature and passive crossings, and the 80 MHz conversion at ss, 1.08 V, 125 C), `make montecarlo` (30 offset samples on each netlist and 10 repeat runs at tt), `make overrange` (a conversion beyond full scale of either sign followed by one at code 128, at three corners), `make datasheet` (the curves and the noise estimate of doc/datasheet.rst), `make layout-rules` and `make pictures` (the layout PNGs in doc/). The model runs alone in seconds, as doc/datasheet.rst describes under Model.

`bash .ci/run` does both on a fresh machine, after installing the Debian packages that it needs, and prints `signoff/pending`. On a clean clone of commit 8bbebce with an empty HOME it took 4,142 s (69.0 minutes) on 8 cores (run G), over the 45 minutes aimed at, with the three configurations run one after another: the converter's spec group took 3,147 s, its planted faults 323 s, the integrator's configuration about 605 s and the comparator's about 18 s. The transistor conversions set that time, and the `code_width` bench, whose deck runs its two conversions one after the other, was the last of the spec group to finish. Earlier clean-clone runs took 2,764 s on commit e274cd8 (run B), 2,823 s with the configurations side by side on commit f14c8d4 (run D), 2,912 s on commit d0815e3 (run E) and 4,998 s on commit 850eb72, which added the `code_width` bench and the agreement runs at ss, 1.08 V, 125 C to the completion-timed CLKD. A typical conversion at tt took 539 CPU-s run alone on the completion-timed CLKD (2.04 CPU-s a cycle, `signoff sim signoff/adc.toml conversion --corner tt --at input_code=128` on the sources of run B), and has not been timed alone on the fixed stage; at about 2 CPU-s a cycle the about 7,700 transistor cycles of a sign-off need some 15,000 CPU-s, so on a 2-core machine the transistor conversions alone would exceed the 120 minutes that CI has. The integrator's extracted netlist costs so little only because its fingers are merged and ngspice uses KLU (design notes, Extracted conversions).

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the modulator top |
| rtl/ | The controller, its self-checking bench and its cosimulation smoke test |
| model/ | The real-number model of the modulator and its sweep bench |
| flow/ | The controller's stock OpenROAD flow: configuration, constraints and its script |
| benches/ | ngspice testbenches |
| measure/ | Python measurements and the finger merge of the integrator's extraction, tested in tests/ |
| layout/ | klayout.db scripts of the integrator, the comparator and the feedback DAC, written to build/gds/ |
| signoff/ | The configurations, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes, curves and layout pictures, and the scripts that draw them |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V core, 1.08 V to 1.32 V |
| VINP, VINN | analog in | Input, 0.6 V common mode, ±0.25 V each, from a 1 kΩ source |
| (internal) | | Integrator outputs sit at 0.5375 V common mode, three eighths of the way from VREFN to VREFP |
| VREFP, VREFN | analog in | References, 0.85 V and 0.35 V |
| IBIAS | analog in | 10 µA sunk into a diode-connected NMOS, for the folding, sink, cascode and common-mode currents; the input pair's tail comes from the internal constant-gm bias |
| CLK | digital in | 40 MHz, 50 % duty |
| RST_N | digital in | Active-low reset, asynchronous assertion. Must be held low from power-up until VDD and CLK are stable; without it the first VALID after power-up can carry a wrong code. |
| CODE[7:0] | digital out | Last code, offset binary |
| VALID | digital out | High for one cycle after every conversion |

The ideal code is min(255, floor(256 (VINP - VINN + 0.5 V) / 1 V)), with the input taken at the sensor.

## Sign-off

`signoff run` runs three configurations. `signoff/adc.toml` holds every row of the specification, unchanged in `signoff/adc.limits.toml`, and the project's own rows, with the integrator, the comparator and the feedback DAC as their extracted layouts. `signoff/integrator.toml` and `signoff/comparator.toml` check each drawn block (DRC, LVS, extraction) and judge its own rows on the extracted layout: the loop, start-up, gain and crossing rows for the integrator, the decision time for the comparator. The verdict is `SIGNOFF OPEN` while every miss stands in `signoff/pending`. `signoff/adc.toml` also holds the command benches of the model (`model`, `agreement`), the controller bench (`logic`) and the controller flow (`flow`). `signoff/adc.toml` also holds the `timing` bench (`measure/clkd_timing.py`), which finds the comparator's trip points and the flip-flop's setup time by bisection and times CLKD against the settled comparator output at 1 mV beyond each trip point. The `code_width` bench converts +0.635 mV and +6.689 mV at tt, 1.55 LSB apart about the upper edge of code 128, and `code_128_width` bounds the input span that gives one code there; `model_agreement_slow_hot` compares the model with the transistors at the centres of codes 130 and 172 at ss, 1.08 V, 125 C, where the comparator decides slowest. The planted faults of `signoff/adc.toml` are the CLKD generator's delay resistor drawn 1 µm long (`tests/faults/clkd_margin.patch`, caught by `clkd_margin`), a comparator sizing slip in schematic and layout (`tests/faults/comparator_sizing.patch`, caught by `comparator_decision`), input-resistor trim segments drawn at the length of a full unit (`tests/faults/input_trim_length.patch`, caught by `model_inl` through the resistor ratio that the model bench measures), PMOS folding sources drawn and netlisted at twice their width (`tests/faults/ota_folding_width.patch`, no longer caught since the folding current was split, and listed in `signoff/pending`) and a counting window that ends one phase early (`tests/faults/controller_window.patch`, caught by `logic_bench`). `signoff/comparator.toml` plants a latch tail wired to the wrong clock in the comparator layout (`tests/faults/comparator_layout.patch`, caught by LVS), and `signoff/integrator.toml` the bias's start-up device with its gate on VSS in schematic and layout (`tests/faults/bias_startup.patch`, caught by `startup` at the cold corners).

The converter simulates the drawn integrator through `build/extracted/integrator_merged.spice`, which `make extraction` writes from Magic's extraction with `measure/merge_fingers.py`: each set of parallel fingers becomes one device with m copies of the drawn finger, their junction areas and perimeters and every capacitor kept, so its loop and gain figures equal those of Magic's netlist. `signoff` matches that netlist to the schematic and holds it to at least half of Magic's capacitance. The integrator's own rows in `signoff/integrator.toml` stay on Magic's netlist. `signoff/adc.toml` and `signoff/integrator.toml` run ngspice with KLU and a 10 GOhm shunt on every node (`rshunt`), without which gmin and source stepping sometimes failed on the bias's several DC solutions. The loop, gain and headroom benches switch back to the sparse solver, under which the comparator's clock-high operating point and the gain bench's -0.30 V point at ss with low passives converge, and so does the noise bench of `make datasheet`, since ngspice has no noise analysis under KLU. The controller's d_cosim model has an output delay of 100 ps, because at 10 ps its outputs often made it cut ngspice's time step back, and a cut that ngspice shortened again put Icarus ahead of ngspice ("time reversal").

# Incremental delta-sigma ADC for IHP SG13G2

An 8-bit incremental ADC macro for a microcontroller on IHP SG13G2. It converts a slow differential sensor voltage of ±0.5 V around 0.6 V, driven from a 1 kΩ source, at 153.8 kS/s from a 40 MHz clock and a 1.2 V core. The modulator is first-order and continuous-time: a fully differential RC integrator around a folded-cascode OTA with continuous-time common-mode feedback, a double-tail latched comparator with an SR output latch, a TSPC flip-flop and a two-level resistive feedback DAC. The integrating capacitors are reset before every conversion, so a fixed input always gives the same code. A SystemVerilog controller counts the ones of 256 clock periods as the sinc1 decimator and latches the code.

```
            Rs 1k   Rin                   Cint
 VINP ──/\/\──/\/\──┬─────────────────────┤├──────┬── OUTP ──┐
                    ├──── reset switch (RST) ─────┤          │   ┌────────────┐ held  ┌──────┐ BIT  ┌──────────────┐
                    │   folded-cascode OTA, CMFB  │          ├──▶│ comparator ├──────▶│ TSPC ├──┬──▶│ feedback DAC ├──▶ DACP, DACN
 DACP ───/\/\───────┘  Rdac   (same on the N side)│          │   └─────▲──────┘       └──▲───┘  │   └──────▲───────┘
                                                  └── OUTN ──┘         │ CLKC             │ CLKD │          │ FORCE
 CLK ──▶ kit buffer ──▶ CLKC ──▶ RC delay stage (about 3 ns) ──▶ CLKD ─┴──────────────────┘      │          │
 RST_N ──▶ adc_controller (clocked by CLKD): 260-cycle sequence, ones counter ◀── BIT ───────────┘          │
                 └──▶ RST, FORCE (kit drivers) ───────────────────────────────────────────────────────────┘
                 └──▶ CODE[7:0], VALID
```

## Results

Every figure below comes from the sign-off run in `.ci/run` on a clean clone of commit 1bd7001 (run A, which passed with `SIGNOFF PASS` on `signoff/adc.toml` and `signoff/comparator.toml` and `SIGNOFF OPEN` on `signoff/integrator.toml`, where only its two pending rows fail), unless it names another run. Each is the worst over the corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.32 V, 125 C, low resistors and capacitors), or over the crossing that its row names. "Model" is the real-number model with the block parameters of that corner. "Converter" is `signoff/adc.toml`, where the integrator, the comparator and the feedback DAC are their extracted layouts (the integrator as Magic's netlist with its parallel fingers merged, which `make extraction` writes) and the flip-flop is a schematic with estimated wire loads. "Block" is `signoff/integrator.toml` and `signoff/comparator.toml`, where the same three blocks are Magic's netlists with every finger a device, and the integrator's corners include ss with low passives. The margin is taken at the worst figure of the view that decides the row.

| Row | Limit | Model | Converter | Block | Worst at | Margin | Status |
|---|---|---|---|---|---|---|---|
| Loop unity-gain frequency (MHz) | at least 200 | | 216.6 | 216.6 | ff_hot | 8 % | met |
| Loop phase margin (deg) | at least 55 | | 56.84 | 56.84 | ss_cold | 3 % | met |
| CMFB loop phase margin (deg) | at least 45 | | 58.75 | 58.75 | ff_hot | 31 % | met |
| Loop unity gain, ss and ff at 1.08 V and 125 C (MHz, project row) | at least 200 | | | 203.0 | ff, 1.08 V, 125 C | 1.5 % | met |
| Loop phase margin, ss and ff at 1.32 V and -40 C (deg, project row) | at least 55 | | | 56.05 | ss, 1.32 V, -40 C | 2 % | met |
| CMFB phase margin, ss and ff at 1.08 V and 125 C (deg, project row) | at least 45 | | | 55.4 | ff, 1.08 V, 125 C | 23 % | met |
| Loop unity gain, ss with low passives, 1.08 V, 125 C (MHz, project row) | at least 200 | | | 189.7 (225.2 on the schematic, run B) | ss, low passives | -5 % | missed after three attempts, pending |
| OTA gain at 0 and ±0.30 V (dB, project row) | at least 50 | | | 52.6 | ss, low passives | 5 % | met |
| OTA gain, ss and ff at 1.08 V and 125 C (dB, project row) | at least 50 | | | 47.5 | ss, 1.08 V, 125 C | -5 % | missed after three attempts, pending |
| Start-up, output common mode within 20 mV (ns) | at most 1000 | | 328.4 | 328.4 | ff_hot | 67 % | met |
| Comparator decision at 10 mV overdrive (ns) | at most 2 | | 1.04 | 1.05 | ss_cold | 48 % | met |
| Reset switch on-resistance (Ohm, project row) | at most 2000 | | 1290.7 | 1318.1 | ss, low passives | 34 % | met |
| DAC rising and falling delay difference (ps, project row) | at most 50 | | 16.0 | | ff_hot | 68 % | met |
| Code error at codes 32, 128 and 224 (LSB) | at most 1 | | 0 | | tt | | met |
| Power, supply and references, 40 MHz (mW) | at most 1.5 | | 0.666 | | tt, code 128 | 56 % | met |
| Code error, preset then repeat, 2 mismatch samples (LSB) | at most 2 | | 0 | | all three | | met |
| Difference of the two codes (LSB) | 0 | | 0 | | all three | | met |
| Code error at 80 MHz (LSB, stretch) | at most 2 | | 0 | | all three | | stretch |
| OTA offset, 2 mismatch samples (mV, project row) | within ±2.1 | | -0.72 | | tt | 66 % | met |
| Own LU.b and wide-line spacing count (project row) | 0 | | | 0 | all three layouts | | met |
| INL over all 256 codes, untrimmed (LSB) | at most 1 | 0.44 | | | ff_hot | 56 % | met |
| DNL over all 256 codes (LSB) | at most 0.5 | 0.25 | | | ss_cold | 50 % | met |
| Model against transistors, centre of code 128 (LSB) | at most 1 | 0 | 0 | | all three | | met |
| Model against transistors, centres of codes 16 and 240 (LSB, project row) | at most 1 | 0 | 0 | | ss_cold and ff_hot | | met |
| Controller bench failures, unknown outputs after reset | 0 and 0 | 0 and 0 (Icarus) | | | | | met |
| Controller flow: violations, setup and hold slack (ns) | 0, at least 0, at least 0 | | | 0, 8.03, 0.105 (flow) | slow (setup), fast (hold) | | met |
| Controller power at 40 MHz (mW, project row) | at most 0.15 | | | 0.121 (flow) | fast | 19 % | met |
| Power of the converter and the controller (mW, goal) | at most 1.5 | | | 0.787 | tt and the flow's fast corner | 48 % | met |

Run B is the schematic loop run of the design notes, Unity gain with low passives, hot at the low supply. The crossing figures of the other benches are listed in doc/design_notes.rst with the commands that made them. In run A the model's 256-code sweep (one conversion at each code centre) took 0.7 to 1.1 CPU seconds in Icarus, and the fine sweep in steps of 0.025 LSB 30 to 41 CPU seconds. Outside CI, `make montecarlo` gave an OTA offset sigma of 0.73 mV over 30 samples (worst 1.34 mV) on the integrator schematic, and, over ten samples of the repeat bench at tt on the sources of commit ebad63c, a worst code error of 1 LSB with equal codes in every sample (design notes, Mismatch). Neither has been run again with the drawn integrator in the converter.

Layouts (`make pictures`): the integrator, 84 µm by 235 µm, the comparator, 27 µm by 20 µm, and the feedback DAC, 16 µm by 24.5 µm.

![integrator layout](doc/integrator-layout.png) ![comparator layout](doc/comparator-layout.png) ![feedback DAC layout](doc/feedback_dac-layout.png)

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME`, Python 3 with `venv`, and `signoff`, the sign-off command installed on the design machines. The Python packages (numpy, klayout, psutil, matplotlib and pytest) go into `build/venv`. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every miss is on `signoff/pending`.

```
make sim     # builds the controller, the model, the layouts and the integrator's merged extraction, then runs one typical conversion at code 128
make test    # unit tests of the measurements, then signoff run on each configuration
```

Longer runs outside CI are make targets: `make crossings` (the short benches at the supply, temperature and passive crossings), `make montecarlo` (30 offset samples and 10 repeat runs at tt), `make datasheet` (the curves and the noise estimate of doc/datasheet.rst), `make layout-rules` and `make pictures` (the layout PNGs in doc/). The model runs alone in seconds, as doc/datasheet.rst describes under Model.

`bash .ci/run` does both on a fresh machine, after installing the Debian packages that it needs, and prints `signoff/pending`. On a clean clone of commit 1bd7001 with an empty HOME it took 1,644 s (27.4 minutes) on 8 cores (run A), within the 30 minutes aimed at. The build and the unit tests took about a minute, the converter's spec group of `signoff/adc.toml` 1,297 s, its planted faults 95 s, the comparator's configuration about 20 s and the integrator's 200 s. The transistor conversions set that time: the six preset-then-repeat runs of 524 cycles took 616 s to 693 s each, the three typical conversions 281 s to 324 s, the three 80 MHz runs 349 s to 378 s and the seven agreement runs 315 s to 403 s, about 8,500 s in all, and the last of them (an agreement run at ff_hot, code 240) could only start once a repeat run had freed its core. On a 2-core machine those runs alone need about 75 minutes. The integrator's extracted netlist costs so little only because its fingers are merged and ngspice uses KLU (design notes, Extracted conversions).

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
| RST_N | digital in | Active-low reset, asynchronous assertion |
| CODE[7:0] | digital out | Last code, offset binary |
| VALID | digital out | High for one cycle after every conversion |

The ideal code is min(255, floor(256 (VINP - VINN + 0.5 V) / 1 V)), with the input taken at the sensor.

## Sign-off

`signoff run` runs three configurations. `signoff/adc.toml` holds every row of the specification, unchanged in `signoff/adc.limits.toml`, and the project's own rows, with the integrator, the comparator and the feedback DAC as their extracted layouts. `signoff/integrator.toml` and `signoff/comparator.toml` check each drawn block (DRC, LVS, extraction) and judge its own rows on the extracted layout: the loop, start-up, gain and crossing rows for the integrator, the decision time for the comparator. The verdict is `SIGNOFF OPEN` while every miss stands in `signoff/pending`. `signoff/adc.toml` also holds the command benches of the model (`model`, `agreement`), the controller bench (`logic`) and the controller flow (`flow`). The planted faults are a comparator sizing slip in schematic and layout (`tests/faults/comparator_sizing.patch`, caught by `comparator_decision`), a latch tail wired to the wrong clock in the comparator layout (`tests/faults/comparator_layout.patch`, caught by LVS), PMOS folding sources drawn and netlisted at twice their width in the OTA (`tests/faults/ota_folding_width.patch`, caught by `model_inl` through the OTA gain that the model bench measures, 1.09 LSB to 2.89 LSB of INL in run A) and a counting window that ends one phase early (`tests/faults/controller_window.patch`, caught by `logic_bench`).

The converter simulates the drawn integrator through `build/extracted/integrator_merged.spice`, which `make extraction` writes from Magic's extraction with `measure/merge_fingers.py`: each set of parallel fingers becomes one device with m copies of the drawn finger, their junction areas and perimeters and every capacitor kept, so its loop and gain figures equal those of Magic's netlist. `signoff` matches that netlist to the schematic and holds it to at least half of Magic's capacitance. The integrator's own rows in `signoff/integrator.toml` stay on Magic's netlist. `signoff/adc.toml` and `signoff/integrator.toml` run ngspice with KLU, and the noise bench of `make datasheet` switches back to the sparse solver, since ngspice has no noise analysis under KLU.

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

The table gives the worst figure of each row over the corners named, with its view. "Schematic" is `signoff sim signoff/adc.toml ... --schematic` (and `signoff sim signoff/integrator.toml gain --schematic`) on commit b524c1d, every block a schematic and the drawn blocks without wire loads. "Extracted" is the integrator and comparator as extracted from their layouts, from `signoff run signoff/integrator.toml` and `signoff/comparator.toml` within `.ci/run` on a clean clone of commit b524c1d. The converter rows come from `signoff run signoff/adc.toml` in that same run, with the extracted comparator and the integrator schematic (see Sign-off). No figure comes from a model yet. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.32 V, 125 C, low resistors and capacitors). The margin is taken at the worst view and corner.

| Row | Limit | Schematic, worst | Extracted tt | Extracted ss_cold | Extracted ff_hot | Margin | Status |
|---|---|---|---|---|---|---|---|
| Loop unity-gain frequency (MHz) | at least 200 | 256.6 ff_hot | 275.1 | 320.7 | 216.6 | 8 % | met |
| Loop phase margin (deg) | at least 55 | 55.2 ss_cold | 57.9 | 56.8 | 61.2 | 3 % | met |
| CMFB loop phase margin (deg) | at least 45 | 57.4 ff_hot | 72.2 | 78.4 | 58.8 | 31 % | met |
| Loop unity gain, ss and ff at 1.08 V and 125 C (MHz, project row) | at least 200 | 234.9 ff | 203.0 at ff | | | 1.5 % | met |
| Loop phase margin, ss and ff at 1.32 V and -40 C (deg, project row) | at least 55 | 54.4 ss | 56.1 at ss | | | 2 % | met extracted |
| Loop unity gain, ss with low passives, 1.08 V, 125 C (MHz, project row) | at least 200 | 225.2 | 189.7 at ss, low passives | | | -5 % | missed after three attempts, pending |
| OTA gain at 0 and ±0.30 V (dB, project row) | at least 50 | 52.7 ff_hot | 54.4 | 52.7 | 52.7 | 5 % | met |
| OTA gain, ss and ff at 1.08 V and 125 C (dB, project row) | at least 50 | 48.6 ff | 47.5 at ss | | | -5 % | missed after three attempts, pending |
| Start-up, output common mode within 20 mV (ns) | at most 1000 | 303 ff_hot | 287.6 | 320.7 | 328.4 | 67 % | met |
| Comparator decision at 10 mV overdrive (ns) | at most 2 | 0.73 ss_cold | 0.75 | 1.05 | 0.61 | 48 % | met |
| Reset switch on-resistance (Ohm, project row) | at most 2000 | 1291 ss_cold | 575 | 1291 | 388 | 35 % | met |
| DAC rising and falling delay difference (ps, project row) | at most 50 | 20.6 ff_hot | | | | 59 % | met (schematic DAC) |
| Code error at codes 32, 128 and 224 (LSB) | at most 1 | | 0 | | | | met |
| Power, supply and references, 40 MHz (mW) | at most 1.5 | | 0.66 | | | 56 % | met (controller not included) |
| Code error, preset then repeat, 2 mismatch samples (LSB) | at most 2 | | 0 | 1 | 0 | 50 % | met |
| Difference of the two codes (LSB) | 0 | | 0 | 0 | 0 | | met |
| Code error at 80 MHz (LSB, stretch) | at most 2 | | 0 | 0 | 0 | | stretch |
| OTA offset, 2 mismatch samples (mV, project row) | within ±2.1 | | -0.64 worst | | | | met |
| Own LU.b and wide-line spacing count (project row) | 0 | | 0 | | | | met |
| Model INL and DNL, model agreement | 1, 0.5 and 1 LSB | | | | | | pending, model not built |
| Controller bench, reset test, flow | 0 failures, slack at least 0 | | | | | | pending, not built |

The code and power rows run on the extracted comparator with the integrator schematic (pending row `integrator_in_converter`). The crossing figures are listed in doc/design_notes.rst with the commands that made them. The two repeat rows come from `signoff sim signoff/adc.toml repeat --corner tt,ss_cold,ff_hot` on the commit that moved the bench's preset to the operating common mode (design notes, Preset at the old common mode). The wall time of `.ci/run` is in doc/design_notes.rst, Simulation time.

Layouts (`make pictures`): the integrator, 84 µm by 235 µm, and the comparator, 27 µm by 20 µm.

![integrator layout](doc/integrator-layout.png) ![comparator layout](doc/comparator-layout.png)

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, Python 3 with `venv`, and `signoff`, the sign-off command installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every miss is on `signoff/pending`.

```
make sim     # builds the controller and the layouts, then runs one typical conversion at code 128
make test    # unit tests of the measurements, then signoff run on each configuration
```

Longer runs outside CI are make targets: `make crossings` (the short benches at the supply, temperature and passive crossings), `make montecarlo` (30 offset samples and 10 repeat runs at tt), `make layout-rules` and `make pictures` (the layout PNGs in doc/).

`bash .ci/run` does both on a fresh machine, after installing the Debian packages that it needs, and prints `signoff/pending`. On a clean clone of commit 774b7c4 with an empty HOME it took 1,536 s (25.6 minutes) on 8 cores. The converter's spec group of `signoff/adc.toml` takes 1,054 s of that, most of it the transistor conversions (three codes, the preset-then-repeat pair with two mismatch samples and the 80 MHz codes at three corners); the integrator's benches take 424 s.

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the modulator top |
| rtl/ | The controller and its cosimulation smoke test |
| benches/ | ngspice testbenches |
| measure/ | Python measurements, tested in tests/ |
| layout/ | klayout.db scripts of the integrator and the comparator, written to build/gds/ |
| signoff/ | The configurations, the locked limits and the pending list |
| doc/ | Design review, design notes, layout pictures and the script that draws them |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V core, 1.08 V to 1.32 V |
| VINP, VINN | analog in | Input, 0.6 V common mode, ±0.25 V each, from a 1 kΩ source |
| (internal) | | Integrator outputs sit at 0.5375 V common mode, three eighths of the way from VREFN to VREFP |
| VREFP, VREFN | analog in | References, 0.85 V and 0.35 V |
| IBIAS | analog in | 10 µA sunk into a diode-connected NMOS |
| CLK | digital in | 40 MHz, 50 % duty |
| RST_N | digital in | Active-low reset, asynchronous assertion |
| CODE[7:0] | digital out | Last code, offset binary |
| VALID | digital out | High for one cycle after every conversion |

The ideal code is min(255, floor(256 (VINP - VINN + 0.5 V) / 1 V)), with the input taken at the sensor.

## Sign-off

`signoff run` runs three configurations. `signoff/adc.toml` holds every row of the specification, unchanged in `signoff/adc.limits.toml`, and the project's own rows, with the comparator as its extracted layout and the integrator as its schematic. `signoff/integrator.toml` and `signoff/comparator.toml` check each drawn block (DRC, LVS, extraction) and judge its own rows on the extracted layout: the loop, start-up, gain and crossing rows for the integrator, the decision time for the comparator. The verdict is `SIGNOFF OPEN` while every miss stands in `signoff/pending`. The planted faults are a comparator sizing slip in schematic and layout (`tests/faults/comparator_sizing.patch`, caught by `comparator_decision`) and a latch tail wired to the wrong clock in the comparator layout (`tests/faults/comparator_layout.patch`, caught by LVS).

The integrator schematic is used in the converter benches because the extracted integrator has 363 MOS instances (Magic writes each finger as a device), and one extracted conversion ran past 26 CPU minutes against 328 CPU seconds on the schematic (design notes, Simulation time).

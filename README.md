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

Every figure below is from the schematic with estimated wire loads, simulated in ngspice by `signoff run signoff/adc.toml` within `.ci/run` on a clean clone of commit 7da4ed2 (8 cores, 1,082 s of wall time for the whole `.ci/run`). None is from an extracted layout or from the model yet. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.32 V, 125 C, low resistors and capacitors).

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Loop gain unity-gain frequency (MHz) | at least 200 | 276 | 317 | 217 | met |
| Loop gain phase margin (deg) | at least 55 | 58.5 | 57.4 | 61.3 | met |
| CMFB loop phase margin (deg) | at least 45 | 85.4 | 92.7 | 71.8 | met |
| Start-up, output common mode within 20 mV (ns) | at most 1000 | 411 | 539 | 364 | met |
| Comparator decision at 10 mV overdrive (ns) | at most 2 | 0.56 | 0.79 | 0.47 | met |
| Code error at codes 32, 128 and 224 (LSB) | at most 1 | 0 | | | met |
| Power, supply and references, 40 MHz (mW) | at most 1.5 | 0.52 | | | met (controller not included) |
| Code error, preset then repeat, 2 mismatch samples (LSB) | at most 2 | 1 | 1 | 1 | met |
| Difference of the two codes (LSB) | 0 | 0 | 0 | 0 | met |
| Code error at 80 MHz (LSB, stretch) | at most 2 | 0 | 0 | 0 | met |
| Feedback delay difference, rising and falling bit (ps) | at most 50 | 3.0 | 5.4 | 20.6 | met (project row) |
| Reset switch on-resistance (Ohm) | at most 2000 | 456 | 1110 | 306 | met (project row) |
| Model INL and DNL, model agreement | 1, 0.5 and 1 LSB | | | | pending, model not built |
| Controller bench, reset test, flow | 0 failures, slack at least 0 | | | | pending, not built |

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus bridge (`ivlng`), Icarus Verilog 13, Python 3 with `venv`, and `signoff`, the sign-off command installed on the design machines. Only a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every miss is on `signoff/pending`.

```
make sim     # builds the controller and runs one typical conversion at code 128
make test    # unit tests of the measurements, then signoff run on each configuration
```

`bash .ci/run` does both on a fresh machine, after installing the Debian packages that it needs, and prints `signoff/pending`.

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the modulator top |
| rtl/ | The controller and its cosimulation smoke test |
| benches/ | ngspice testbenches |
| measure/ | Python measurements, tested in tests/ |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | Design review, design notes |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V core, 1.08 V to 1.32 V |
| VINP, VINN | analog in | Input, 0.6 V common mode, ±0.25 V each, from a 1 kΩ source |
| VREFP, VREFN | analog in | References, 0.85 V and 0.35 V |
| IBIAS | analog in | 10 µA sunk into a diode-connected NMOS |
| CLK | digital in | 40 MHz, 50 % duty |
| RST_N | digital in | Active-low reset, asynchronous assertion |
| CODE[7:0] | digital out | Last code, offset binary |
| VALID | digital out | High for one cycle after every conversion |

The ideal code is min(255, floor(256 (VINP - VINN + 0.5 V) / 1 V)), with the input taken at the sensor.

## Sign-off

`signoff run signoff/adc.toml` runs every bench at its corners and holds each figure to the specification's limits, which are kept unchanged in `signoff/adc.limits.toml`. Its verdict is `SIGNOFF OPEN` while the rows and parts listed in `signoff/pending` are not built. The planted comparator fault (`tests/faults/comparator_sizing.patch`) is caught by the comparator row.

A transistor conversion takes 1.24 CPU seconds a clock cycle at tt (328 s for 264 cycles, run alone). The transistor runs of one sign-off add up to about 6,700 CPU seconds, so `.ci/run` takes about 18 minutes on 8 cores and about an hour on 2 cores. The long runs are the six repeat runs of 524 cycles, about 700 s each on a loaded 8-core machine.

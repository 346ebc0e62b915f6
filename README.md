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

Every figure below is from the schematic with estimated wire loads, simulated in ngspice by `signoff run signoff/adc.toml`. None is from an extracted layout or from the model yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
RESULTS

The run that made them and the time that it took are given under [Sign-off](#sign-off).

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

SIGNOFF_RUN

incremental adc, two conversions back to back, the first from a preset integrator

.param input_code=208
.param conversions=2
.param clock_period=25n
.include converter.inc

* the first clkd edge follows the reset release at once, so the first reset is no longer than a normal one
.param clock_delay=1n
.param reset_release=2n

* preset near the positive limit about the 0.5375 V output common mode, with the reset switches open while the operating point is solved
.ic v(outp)=0.7375 v(outn)=0.3375 v(xmodulator.xintegrator.sump)=0.6 v(xmodulator.xintegrator.sumn)=0.6
.ic v(xmodulator.rst_gate)=0 v(xmodulator.rstb_gate)={vdd}

.save v(outp) v(outn) v(xmodulator.xintegrator.sump) v(xmodulator.xintegrator.sumn) v(xmodulator.rst_gate)

* charge on the integrating capacitors as the first reset closes, and as each reset opens
.control
let cint_diff = (v(outp) - v(xmodulator.xintegrator.sumn)) - (v(outn) - v(xmodulator.xintegrator.sump))
meas tran preset_v find cint_diff when v(xmodulator.rst_gate)=$&logic_threshold rise=1
meas tran residue_first_v find cint_diff when v(xmodulator.rst_gate)=$&logic_threshold fall=1
meas tran residue_second_v find cint_diff when v(xmodulator.rst_gate)=$&logic_threshold fall=2
let residue_first_mv = residue_first_v * 1e3
let residue_second_mv = residue_second_v * 1e3
echo "residue_first_mv = $&residue_first_mv"
echo "residue_second_mv = $&residue_second_mv"
.endc

.end

incremental adc, a conversion beyond full scale and at once one at the centre of a code

.param input_code=128
.param overrange_sign=1
.param overrange_diff=0.75
.param conversions=2
.param clock_period=25n
.param clock_delay={clock_period / 2}
.param reset_release=5n
.include converter.inc

* reset switches closed while the operating point is solved, as rst_n holds them from time zero
.ic v(xmodulator.rst_gate)={vdd} v(xmodulator.rstb_gate)=0

* no spaces in first_diff, because signoff reads only the first name after an = when it checks that a swept parameter is used
.param first_diff={overrange_sign*overrange_diff}

* sensor step on the clock edge that starts phase 1 of the second conversion, inside its reset
* converter.inc holds the sensor at the centre of input_code, so the over-range part of the first conversion
* enters as a current into each input pin, which through the ideal 1 kohm source equals a step of the sensor voltage
.param step_current={(first_diff - input_diff) / 2 / 1k}
.param step_time={clock_delay + 261 * clock_period}
.param step_edge=1n
istepp 0 vinp pwl(0 {step_current} {step_time} {step_current} {step_time + step_edge} 0)
istepn vinn 0 pwl(0 {step_current} {step_time} {step_current} {step_time + step_edge} 0)

.save v(outp) v(outn) v(xmodulator.rst_gate) v(force)

.meas tran first_input_diff_v param='first_diff'
.csparam step_time={step_time}

* integrator outputs as each reset opens, the first one settled from the operating point
* each is taken half a nanosecond ahead of the gate's mid-swing, because the gate edge itself moves both outputs
* by some 60 mV while the switches open
.control
let output_diff = v(outp) - v(outn)
let output_cm = (v(outp) + v(outn)) / 2
meas tran first_open_s when v(xmodulator.rst_gate)=$&logic_threshold fall=1
meas tran reset_close_s when v(xmodulator.rst_gate)=$&logic_threshold rise=1
meas tran reset_open_s when v(xmodulator.rst_gate)=$&logic_threshold fall=2
let first_sample_s = first_open_s - 0.5e-9
let reset_sample_s = reset_open_s - 0.5e-9
meas tran first_open_cm_v find output_cm at=$&first_sample_s
meas tran reset_open_diff_v find output_diff at=$&reset_sample_s
meas tran reset_open_cm_v find output_cm at=$&reset_sample_s
let reset_open_diff_mv = reset_open_diff_v * 1e3
let reset_open_cm_shift_mv = (reset_open_cm_v - first_open_cm_v) * 1e3
let step_in_reset = ($&step_time - reset_close_s) / (reset_open_s - reset_close_s)
echo "reset_open_diff_mv = $&reset_open_diff_mv"
echo "reset_open_cm_shift_mv = $&reset_open_cm_shift_mv"
echo "step_in_reset = $&step_in_reset"

* integrator state as the second counted window starts, before the dac leaves the forced state
* this is read against a run whose first conversion has the same input as the second, and not the residue at the
* window's end, because a shift of one decision changes how the bits of neighbouring periods mix in the dac charge
meas tran window_start_v find output_diff when v(force)=$&logic_threshold fall=2
let window_start_mv = window_start_v * 1e3
echo "window_start_mv = $&window_start_mv"
.endc

.end

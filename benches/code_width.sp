incremental adc, two conversions at inputs 1.55 lsb apart across the upper edge of code 128

.param low_mv=0.635
.param high_mv=6.689
.param conversions=2
.param clock_period=25n
.param clock_delay={clock_period / 2}
.param reset_release=5n

* converter.inc holds the sensor at the input of the second conversion, given as a fractional code
.param input_code={256 * (high_mv * 1e-3 + 0.5) - 0.5}
.include converter.inc

* reset switches closed while the operating point is solved, as rst_n holds them from time zero
.ic v(xmodulator.rst_gate)={vdd} v(xmodulator.rstb_gate)=0

* first input as a current into each input pin, removed on the clock edge that starts phase 1 of the second conversion
* through the ideal 1 kohm source the current equals a step of the sensor voltage
.param first_diff={low_mv*1e-3}
.param step_current={(first_diff - input_diff) / 2 / 1k}
.param step_time={clock_delay + 261 * clock_period}
.param step_edge=1n
istepp 0 vinp pwl(0 {step_current} {step_time} {step_current} {step_time + step_edge} 0)
istepn vinn 0 pwl(0 {step_current} {step_time} {step_current} {step_time + step_edge} 0)

.meas tran first_input_diff_v param='first_diff'

.end

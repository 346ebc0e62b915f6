incremental adc, one conversion of a dc input at the centre of a code

.param input_code=128
.param conversions=1
.param clock_period=25n
.param clock_delay={clock_period / 2}
.param reset_release=5n
.include converter.inc

* reset switches closed while the operating point is solved, as rst_n holds them from time zero
.ic v(xmodulator.rst_gate)={vdd} v(xmodulator.rstb_gate)=0

.end

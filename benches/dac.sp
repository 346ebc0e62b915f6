feedback dac, delay from clkd to the dac outputs for a rising and a falling bit

.param clock_period=25n

* supply and references
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vground vss 0 0
vrefp refp_source 0 0.85
rrefp refp_source vrefp 10
vrefn refn_source 0 0.35
rrefn refn_source vrefn 10

* clkd and decision as the modulator makes them
vclock clock_source 0 pulse(0 {vdd} {clock_period / 2} 50p 50p {clock_period / 2 - 50p} {clock_period})
rclock clock_source clock 50
xclock_buffer clkd clock vdd vss sg13g2_buf_2
vdecision decision_source 0 pulse(0 {vdd} {clock_period / 4} 100p 100p {2 * clock_period - 100p} {4 * clock_period})
rdecision decision_source decision_drive 50
xdecision_gate decision decision_drive vdd vss sg13g2_buf_1
rforce force vss 1k

xflipflop decision clkd bit bitb vdd vss tspc_dff
xdac bit force vrefp vrefn dacp dacn vdd vss feedback_dac

* rdac to the summing nodes
rdacp dacp sump 100k
rdacn dacn sumn 100k
vsump sump 0 0.6
vsumn sumn 0 0.6
xw_dacp dacp vss cparasitic c=30f
xw_dacn dacn vss cparasitic c=30f

.tran 10p {9 * clock_period}

* bit rises at the 5th clkd edge and falls at the 7th; the feedback follows the differential crossing
.meas tran delay_rise trig v(clkd) val={vdd / 2} rise=5 targ par('v(dacp) - v(dacn)') val=0 td={4.2 * clock_period} fall=1
.meas tran delay_fall trig v(clkd) val={vdd / 2} rise=7 targ par('v(dacp) - v(dacn)') val=0 td={6.2 * clock_period} rise=1
.meas tran delay_ps param='max(delay_rise, delay_fall) * 1e12'
.meas tran skew_ps param='abs(delay_rise - delay_fall) * 1e12'

.end

.include ../circuits/modulator.sp
.include controller.inc

.param input_diff={(input_code + 0.5) / 256 - 0.5}
.param stop_time={(conversions * 260 + 4) * clock_period}

* supply, references and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vground vss 0 0
vrefp refp_source 0 0.85
rrefp refp_source vrefp 10
vrefn refn_source 0 0.35
rrefn refn_source vrefn 10
ibias vdd ibias 10u
rbias vdd ibias 10meg

* sensor, 1 kohm per side
vsensorp sensorp 0 {0.6 + input_diff / 2}
vsensorn sensorn 0 {0.6 - input_diff / 2}
rsensorp sensorp vinp 1k
rsensorn sensorn vinn 1k

* clock and reset from the host
vclock clock_source 0 pulse(0 {vdd} {clock_delay} 50p 50p {clock_period / 2 - 50p} {clock_period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
rreset reset_source rst_n 50

xmodulator vinp vinn vrefp vrefn ibias clk rst force bit clkd outp outn vdd vss modulator

.save v(outp) v(outn) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(supply) vsupply#branch vrefp#branch vrefn#branch

.meas tran input_diff_v param='input_diff'
.meas tran conversions param='conversions'

* power over the first conversion
.csparam stop_time={stop_time}
.csparam window_start={2 * clock_period}
.csparam window_stop={262 * clock_period}
.csparam logic_threshold={vdd / 2}
.csparam clock_delay_s={clock_delay}
.csparam clock_period_s={clock_period}

.control
set wr_singlescale
set wr_vecnames
tran 1n $&stop_time
let supply_power = -v(supply) * i(vsupply)
let reference_power = abs(0.85 * i(vrefp)) + abs(0.35 * i(vrefn))
meas tran supply_power_w avg supply_power from=$&window_start to=$&window_stop
meas tran reference_power_w avg reference_power from=$&window_start to=$&window_stop
let power_mw = (supply_power_w + reference_power_w) * 1e3
echo "power_mw = $&power_mw"

* integrator state at the last comparator clock before the first VALID, the end of the counted window
meas tran valid_rise_s when v(valid)=0.5 rise=1
let window_end_s = clock_delay_s + clock_period_s * floor((valid_rise_s - clock_delay_s) / clock_period_s) + 25e-12
let state_diff = v(outp) - v(outn)
meas tran end_state find state_diff at=$&window_end_s
echo "end_state_v = $&end_state"
linearize v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
wrdata codes.txt v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
setplot tran1
.endc

comparator decision time at 10 mV overdrive after a full-scale opposite decision

.param tper=25n
.param vcm=0.5375
.param rsrc=2k
.param cnode=0.2p
.param overdrive=0.01
* inputs of the two timed decisions, the overdrive either side of zero unless set apart
.param up_input={overdrive}
.param down_input={-overdrive}

Vdd vdd 0 {vdd}

* clocks through kit buffers
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p {tper/2-100p} {tper})
Rclk clksrc clkin 100
Xbufc clkc clkin vdd 0 sg13g2_buf_4
Vclkd clkdsrc 0 pulse(0 {vdd} 8n 100p 100p {tper/2-100p} {tper})
Rclkd clkdsrc clkdin 100
Xbufd clkd clkdin vdd 0 sg13g2_buf_4

* differential input, stepped in each reset half
Vdiff diff 0 pwl(0 0.4 20n 0.4 20.1n -0.4 45n -0.4 45.1n {up_input} 70n {up_input} 70.1n 0.4 95n 0.4 95.1n {down_input})
Bsrcp srcp 0 v={vcm}+v(diff)/2
Bsrcn srcn 0 v={vcm}-v(diff)/2

* integrator output node
* cnode stands for Cint in series with the virtual ground, plus the OTA output.
* Kickback read on the bare resistor would be several times larger.
Rinp srcp inp {rsrc}
Rinn srcn inn {rsrc}
Cinp inp 0 {cnode}
Cinn inn 0 {cnode}

Xdut inp inn clkc q qb vdd 0 comparator

* flip-flop on CLKD with the dac drivers as load
Xdff q clkd bit bitb vdd 0 tspc_dff
Cbit bit 0 15f
Cbitb bitb 0 15f
Cqb qb 0 3f

* kickback probes
Bkickp kickp 0 v=v(inp)-v(srcp)
Bkickn kickn 0 v=v(inn)-v(srcn)
Bkickd kickd 0 v=v(kickp)-v(kickn)

.tran 10p 125n

* decision, up in the third cycle after a zero and down in the fifth after a one
.meas tran up_q trig v(clkc) val={vdd/2} rise=1 td=54n targ v(q) val={vdd/2} rise=1 td=54n
.meas tran up_qb trig v(clkc) val={vdd/2} rise=1 td=54n targ v(qb) val={vdd/2} fall=1 td=54n
.meas tran down_q trig v(clkc) val={vdd/2} rise=1 td=104n targ v(q) val={vdd/2} fall=1 td=104n
.meas tran down_qb trig v(clkc) val={vdd/2} rise=1 td=104n targ v(qb) val={vdd/2} rise=1 td=104n
.meas tran decision_ns param='1e9*max(max(up_q,up_qb),max(down_q,down_qb))'

* kickback in the same two cycles, clear of the input steps
.meas tran kp_max max v(kickp) from=52n to=69n
.meas tran kp_min min v(kickp) from=52n to=69n
.meas tran kn_max max v(kickn) from=52n to=69n
.meas tran kn_min min v(kickn) from=52n to=69n
.meas tran kd_max max v(kickd) from=52n to=69n
.meas tran kd_min min v(kickd) from=52n to=69n
.meas tran kp_max2 max v(kickp) from=102n to=119n
.meas tran kp_min2 min v(kickp) from=102n to=119n
.meas tran kn_max2 max v(kickn) from=102n to=119n
.meas tran kn_min2 min v(kickn) from=102n to=119n
.meas tran kd_max2 max v(kickd) from=102n to=119n
.meas tran kd_min2 min v(kickd) from=102n to=119n
.meas tran kickback_mv param='1e3*max(max(max(kp_max,-kp_min),max(kn_max,-kn_min)),max(max(kp_max2,-kp_min2),max(kn_max2,-kn_min2)))'
.meas tran kickback_diff_mv param='1e3*max(max(kd_max,-kd_min),max(kd_max2,-kd_min2))'

.end

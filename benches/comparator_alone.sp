comparator alone, decision time at 10 mV overdrive after a full-scale opposite decision

.param tper=25n
.param rsrc=2k
.param cnode=0.2p
.param overdrive=0.01

Vdd vdd 0 {vdd}

* clock through a kit buffer
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p {tper/2-100p} {tper})
Rclk clksrc clkin 100
Xbuf clk clkin vdd 0 sg13g2_buf_4

* inputs about the 0.5375 V integrator output common mode, stepped in each reset half
* differential 0.4, -0.4, 10 mV, 0.4, -10 mV
Vsrcp srcp 0 pwl(0 0.7375 20n 0.7375 20.1n 0.3375 45n 0.3375 45.1n {0.5375 + overdrive / 2} 70n {0.5375 + overdrive / 2} 70.1n 0.7375 95n 0.7375 95.1n {0.5375 - overdrive / 2})
Vsrcn srcn 0 pwl(0 0.3375 20n 0.3375 20.1n 0.7375 45n 0.7375 45.1n {0.5375 - overdrive / 2} 70n {0.5375 - overdrive / 2} 70.1n 0.3375 95n 0.3375 95.1n {0.5375 + overdrive / 2})

* integrator output stand-in
Rinp srcp inp {rsrc}
Rinn srcn inn {rsrc}
Cinp inp 0 {cnode}
Cinn inn 0 {cnode}

Xdut inp inn clk q qb vdd 0 comparator

* flip-flop data input as load on q
Xloadq1 nq1 q vdd 0 sg13g2_inv_1
Xloadq2 nq2 q vdd 0 sg13g2_inv_1
Xloadqb nqb qb vdd 0 sg13g2_inv_1

.tran 10p 125n

* 10 mV up in the third cycle and down in the fifth
.meas tran up_q trig v(clk) val={vdd/2} rise=1 td=54n targ v(q) val={vdd/2} rise=1 td=54n
.meas tran up_qb trig v(clk) val={vdd/2} rise=1 td=54n targ v(qb) val={vdd/2} fall=1 td=54n
.meas tran down_q trig v(clk) val={vdd/2} rise=1 td=104n targ v(q) val={vdd/2} fall=1 td=104n
.meas tran down_qb trig v(clk) val={vdd/2} rise=1 td=104n targ v(qb) val={vdd/2} rise=1 td=104n
.meas tran decision_ns param='1e9*max(max(up_q,up_qb),max(down_q,down_qb))'

.end

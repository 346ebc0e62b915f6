comparator decisions at two test inputs, one after a full-scale one and one after a full-scale zero

.param tper=25n
.param vcm=0.5375
.param rsrc=2k
.param cnode=0.2p
.param after_one=0
.param after_zero=0

Vdd vdd 0 {vdd}

* clocks through kit buffers
Vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p {tper/2-100p} {tper})
Rclk clksrc clkin 100
Xbufc clkc clkin vdd 0 sg13g2_buf_4
Vclkd clkdsrc 0 pulse(0 {vdd} 8n 100p 100p {tper/2-100p} {tper})
Rclkd clkdsrc clkdin 100
Xbufd clkd clkdin vdd 0 sg13g2_buf_4

* differential input, stepped in each reset half: 0.4, the first test, -0.4, the second test
Vdiff diff 0 pwl(0 0.4 20n 0.4 20.1n {after_one} 45n {after_one} 45.1n -0.4 70n -0.4 70.1n {after_zero})
Bsrcp srcp 0 v={vcm}+v(diff)/2
Bsrcn srcn 0 v={vcm}-v(diff)/2

* integrator output node, as in the decision bench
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

.tran 100p 101n

* decisions held late in the reset half that follows each test
.meas tran q_after_one find v(q) at=50n
.meas tran qb_after_one find v(qb) at=50n
.meas tran q_after_zero find v(q) at=100n
.meas tran qb_after_zero find v(qb) at=100n

.end

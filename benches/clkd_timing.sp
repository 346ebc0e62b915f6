comparator, clkd generator, flip-flop and dac at 1 mv of overdrive after a full-scale opposite decision

.param tper=25n
.param vcm=0.5375
.param rsrc=2k
.param cnode=0.2p
.param up_input=0.001
.param down_input=-0.001

Vdd vdd 0 {vdd}

* comparator clock through the modulator's kit buffer
Vclk clksrc 0 pulse(0 {vdd} 5n 50p 50p {tper/2-50p} {tper})
Rclk clksrc clk 50
Xbufc clkc clk vdd 0 sg13g2_buf_4

* differential input, stepped in each reset half: -0.4, up_input, 0.4, down_input
Vdiff diff 0 pwl(0 -0.4 20n -0.4 20.1n {up_input} 45n {up_input} 45.1n 0.4 70n 0.4 70.1n {down_input})
Bsrcp srcp 0 v={vcm}+v(diff)/2
Bsrcn srcn 0 v={vcm}-v(diff)/2

* integrator output node, as in the decision bench
Rinp srcp inp {rsrc}
Rinn srcn inn {rsrc}
Cinp inp 0 {cnode}
Cinn inn 0 {cnode}

* the modulator's decision path with its wire loads, the dac into the 100 kohm rdac at the summing nodes
Xcomparator inp inn clkc q qb vdd 0 comparator
Xgenerator clkc clkd vdd 0 clkd_generator
Xflipflop q clkd bit bitb vdd 0 tspc_dff
Xdac bit 0 vrefp vrefn dacp dacn vdd 0 feedback_dac
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.35
Rdacp dacp vground 100k
Rdacn dacn vground 100k
Vground vground 0 0.6
Cclkc clkc 0 15f
Cclkd clkd 0 10f
Cdacp dacp 0 10f
Cdacn dacn 0 10f
Cbit bit 0 5f
Bdac dac 0 v=v(dacp)-v(dacn)

* a fifth period, so that a decision that comes after its CLKD moves the dac on the next CLKD and reads as a late edge
.tran 5p 110n

* a one in the second cycle and a zero in the fourth, timed from CLKC
* settled: q and qb within a tenth of the supply of their new levels
.meas tran q_up_s trig v(clkc) val={vdd/2} rise=2 targ v(q) val={0.9*vdd} rise=1 td=29n
.meas tran qb_up_s trig v(clkc) val={vdd/2} rise=2 targ v(qb) val={0.1*vdd} fall=1 td=29n
.meas tran clkd_up_s trig v(clkc) val={vdd/2} rise=2 targ v(clkd) val={vdd/2} rise=1 td=29n
.meas tran dac_up_s trig v(clkc) val={vdd/2} rise=2 targ v(dac) val=0 fall=1 td=29n
.meas tran q_down_s trig v(clkc) val={vdd/2} rise=4 targ v(q) val={0.1*vdd} fall=1 td=79n
.meas tran qb_down_s trig v(clkc) val={vdd/2} rise=4 targ v(qb) val={0.9*vdd} rise=1 td=79n
.meas tran clkd_down_s trig v(clkc) val={vdd/2} rise=4 targ v(clkd) val={vdd/2} rise=1 td=79n
.meas tran dac_down_s trig v(clkc) val={vdd/2} rise=4 targ v(dac) val=0 rise=1 td=79n

* CLKD's fall after CLKC's
.meas tran clkd_fall_s trig v(clkc) val={vdd/2} fall=2 targ v(clkd) val={vdd/2} fall=1 td=41n

.end

flip-flop setup time, one copy taking a rising and one a falling data edge a set lead before the clock

.param lead_rise=1n
.param lead_fall=1n
.param edge=60p
.param data_edge=100p
.param first_clock=5n
.param second_clock=30n

Vdd vdd 0 {vdd}

* clock with 60 ps edges, as a kit buffer drives CLKD; the 50 % crossings are at first_clock and second_clock
Vclk clk 0 pwl(0 0 {first_clock - edge / 2} 0 {first_clock + edge / 2} {vdd} {first_clock + 10n} {vdd} {first_clock + 10n + edge} 0
+ {second_clock - edge / 2} 0 {second_clock + edge / 2} {vdd})

* data with the edge of the comparator's sr latch, crossing half the supply lead before the second clock
Vdrise drise 0 pwl(0 0 {second_clock - lead_rise - data_edge / 2} 0 {second_clock - lead_rise + data_edge / 2} {vdd})
Vdfall dfall 0 pwl(0 {vdd} {second_clock - lead_fall - data_edge / 2} {vdd} {second_clock - lead_fall + data_edge / 2} 0)

* each flip-flop with the feedback dac's switch drivers as load, as in the modulator
Xrise drise clk qrise qbrise vdd 0 tspc_dff
Xdacrise qrise 0 vrefp vrefn dacprise dacnrise vdd 0 feedback_dac
Xfall dfall clk qfall qbfall vdd 0 tspc_dff
Xdacfall qfall 0 vrefp vrefn dacpfall dacnfall vdd 0 feedback_dac
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.35
Cdacprise dacprise 0 0.1p
Cdacnrise dacnrise 0 0.1p
Cdacpfall dacpfall 0 0.1p
Cdacnfall dacnfall 0 0.1p

.param give_up={second_clock + 4n}

* outputs that reach the new level at give_up at the latest, so that a flip-flop that missed its data
* reads a clock to output of 4 ns rather than stopping the measurement
Brise_seen rise_seen 0 v=max(v(qrise), time > {give_up} ? {vdd} : 0)
Bfall_seen fall_seen 0 v=min(v(qfall), time > {give_up} ? 0 : {vdd})

.tran 5p {second_clock + 5n}

* the first clock edge loads the old data; clock to output after the second, the output before it and at the end
.meas tran rise_clock_to_q_s trig v(clk) val={vdd / 2} rise=2 targ v(rise_seen) val={vdd / 2} rise=1 td={second_clock - 1n}
.meas tran fall_clock_to_q_s trig v(clk) val={vdd / 2} rise=2 targ v(fall_seen) val={vdd / 2} fall=1 td={second_clock - 1n}
.meas tran rise_q_end find v(qrise) at={second_clock + 3n}
.meas tran fall_q_end find v(qfall) at={second_clock + 3n}
.meas tran rise_q_before find v(qrise) at={second_clock - 1n}
.meas tran fall_q_before find v(qfall) at={second_clock - 1n}

.end

integrator gain from the sensor and from the held feedback dac, in its loop

* supply, references and bias
* the references carry the dac's ac drive, which is read at their pins
vdd vdd 0 {vdd}
vrefp refp_source 0 dc 0.85 ac 0
rrefp refp_source vrefp 10
vrefn refn_source 0 dc 0.35 ac 0
rrefn refn_source vrefn 10
ibias vdd ibias 10u
ribias vdd ibias 10meg

* sensor, 1 kohm source, moved by a servo until the outputs sit near zero differential
* the servo's 1e9 s time constant leaves the ac response untouched
vcm vcm 0 0.6
bservo err 0 v = 0.8*tanh(1250*(v(outn)-v(outp)))
rservo err servo 1g
cservo servo 0 1
esensp sensp vcm servo 0 0.5
esensn sensn vcm servo 0 -0.5
vtest test 0 dc 0 ac 0
esensp_ac sensorp sensp test 0 0.5
esensn_ac sensorn sensn test 0 -0.5
rsp sensorp vinp 1k
rsn sensorn vinn 1k
.nodeset v(outp)=0.54 v(outn)=0.54 v(servo)=-0.5 v(err)=-0.5
* the summing nodes start at the sensor's common mode, without which the operating point failed at ss with low
* passives, 1.08 V, -40 C
.nodeset v(xdut.sump)=0.6 v(xdut.sumn)=0.6

* reset open, dac held at a zero
vrst rst 0 0
vrstb rstb 0 {vdd}
rbit bit 0 10k
rforce force 0 10k
xdac bit force vrefp vrefn dacp dacn vdd 0 feedback_dac

xdut vinp vinn dacp dacn outp outn outp outn rst rstb vrefp vrefn ibias vdd 0 integrator

* comparator load, clock held low
vclk clk 0 0
xcmp outp outn clk q qb vdd 0 comparator

.control
set wr_singlescale
set wr_vecnames
op

* sensor drive
alter vtest acmag = 1
ac dec 10 100k 1meg
wrdata model_rc_sensor.txt v(outp) v(outn) v(sensorp) v(sensorn)

* reference drive, differential
alter vtest acmag = 0
alter vrefp acmag = 0.5
alter vrefn acmag = 0.5
alter vrefn acphase = 180
ac dec 10 100k 1meg
wrdata model_rc_reference.txt v(outp) v(outn) v(vrefp) v(vrefn)
.endc
.end

* integrator noise referred to the sensor, from .noise with the dac held

* supply, references, bias
vdd vdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
ibias vdd ibias 10u
ribias vdd ibias 10meg noisy=0

* sensor, 1 kohm source left noiseless so that only the macro's noise is counted
vcm vcm 0 0.6
bservo err 0 v = 0.8*tanh(1e3*(v(outn)-v(outp)))
rservo err servo 1g noisy=0
cservo servo 0 1
esensp sensp vcm servo 0 0.5
esensn sensn vcm servo 0 -0.5
vtest test 0 dc 0 ac 1
esensp_ac vinp_src sensp test 0 0.5
esensn_ac vinn_src sensn test 0 -0.5
rsp vinp_src vinp 1k noisy=0
rsn vinn_src vinn 1k noisy=0
.nodeset v(outp)=0.54 v(outn)=0.54 v(xdut.sump)=0.6 v(xdut.sumn)=0.6 v(servo)=-0.5 v(err)=-0.5

* reset open, dac held at a zero
vrst rst 0 0
vrstb rstb 0 {vdd}
rbit bit 0 10k noisy=0
rforce force 0 10k noisy=0
xdac bit force vrefp vrefn dacp dacn vdd 0 feedback_dac

xdut vinp vinn dacp dacn outp outn outp outn rst rstb vrefp vrefn ibias vdd 0 integrator

* comparator load, clock held low
vclk clk 0 0
xcmp outp outn clk q qb vdd 0 comparator

* ngspice has no noise analysis under klu, which the converter's configuration selects
.options sparse

.control
set wr_singlescale
set wr_vecnames
op
noise v(outp, outn) vtest dec 20 10 1g 1
setplot noise1
wrdata noise_input.txt inoise_spectrum
noise v(outp, outn) vtest lin 3 99k 101k 1
print all > noise_totals.txt
.endc
.end

* integrator loop gain, differential and common-mode, probes between the ota drains and the load

* supply, references, bias
vdd vdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
ibias vdd ibias 10u
ribias vdd ibias 10meg

* sensor, 1 kohm source
* the held dac leaves 2.5 uA on each summing node, which no dc state of the integrator balances, so a servo
* with a 1e9 s time constant moves the sensor voltages until the outputs sit near zero differential
vcm vcm 0 0.6
bservo err 0 v = 0.8*tanh(1250*(v(outn)-v(outp)))
rservo err servo 1g
cservo servo 0 1
esensp sensp vcm servo 0 0.5
esensn sensn vcm servo 0 -0.5
rsp sensp vinp 1k
rsn sensn vinn 1k

* klu diverged on the clock-high operating point, where the comparator's latch sits at its balance
.options sparse

* start the dc solution near the balanced state
.nodeset v(outp)=0.54 v(outn)=0.54 v(servo)=-0.5 v(err)=-0.5

* reset open, held from logic levels
vrst rst 0 0
vrstb rstb 0 {vdd}

* feedback dac, held at a zero
rbit bit 0 10k
rforce force 0 10k
xdac bit force vrefp vrefn dacp dacn vdd 0 feedback_dac

* device under test
xdut vinp vinn dacp dacn otap otan outp outn rst rstb vrefp vrefn ibias vdd 0 integrator

* probes: injection source, current injection node, meter source
vinjp probep otap dc 0 ac 0
vinjn proben otan dc 0 ac 0
iinjp 0 probep dc 0 ac 0
iinjn 0 proben dc 0 ac 0
vmetp probep outp dc 0
vmetn proben outn dc 0

* comparator load, its clock held low and then high
vclk clk 0 0
xcmp outp outn clk q qb vdd 0 comparator

.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
op
print v(outp) v(outn) v(vinp) v(vinn)

let clock_level = 0
foreach state clock_low clock_high
  alter vclk dc = $&clock_level
  alter vinjp acmag = 0.5
  alter vinjn acmag = 0.5
  alter vinjn acphase = 180
  ac dec 40 1k 10g
  wrdata loop_dm_v_{$state}.txt v(otap) v(otan) v(probep) v(proben) i(vinjp) i(vinjn) i(vmetp) i(vmetn)

  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter iinjp acmag = 0.5
  alter iinjn acmag = 0.5
  alter iinjn acphase = 180
  ac dec 40 1k 10g
  wrdata loop_dm_i_{$state}.txt v(otap) v(otan) v(probep) v(proben) i(vinjp) i(vinjn) i(vmetp) i(vmetn)

  alter iinjp acmag = 0
  alter iinjn acmag = 0
  alter vinjp acmag = 0.5
  alter vinjn acmag = 0.5
  alter vinjn acphase = 0
  ac dec 40 1k 10g
  wrdata loop_cm_v_{$state}.txt v(otap) v(otan) v(probep) v(proben) i(vinjp) i(vinjn) i(vmetp) i(vmetn)

  alter vinjp acmag = 0
  alter vinjn acmag = 0
  alter iinjp acmag = 0.5
  alter iinjn acmag = 0.5
  alter iinjn acphase = 0
  ac dec 40 1k 10g
  wrdata loop_cm_i_{$state}.txt v(otap) v(otan) v(probep) v(proben) i(vinjp) i(vinjn) i(vmetp) i(vmetn)
  alter iinjp acmag = 0
  alter iinjn acmag = 0
  let clock_level = $&supply
end
.endc
.end

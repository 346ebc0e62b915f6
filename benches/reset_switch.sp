* reset switch on-resistance, measured inside the integrator in reset

* supply, references, bias
vdd vdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
ibias vdd ibias 10u
ribias vdd ibias 10meg

* reset asserted
vrst rst 0 {vdd}
vrstb rstb 0 0

* dac ends at the common mode and a test current into each input
* in reset the summing node has no other dc path, so each switch carries exactly its test current
vdacp dacp 0 0.6
vdacn dacn 0 0.6
itestp 0 vinp 5u
itestn vinn 0 5u

xdut vinp vinn dacp dacn outp outn outp outn rst rstb vrefp vrefn ibias vdd 0 integrator

.control
op
let ron_p = (v(xdut.sump) - v(outn)) / 5u
let ron_n = (v(outp) - v(xdut.sumn)) / 5u
let ron = ron_p
if ron_n > ron_p
  let ron = ron_n
end
print v(xdut.sump) v(outn) v(xdut.sumn) v(outp) ron_p ron_n
echo "ron_ohm = $&ron"
.endc
.end

* integrator start-up from a supply ramp, outputs preset to either rail

* two copies, a with its outputs at vss, b with its outputs at vdd
* each has its own ramped supply, references, bias and sensor, and is held in reset as at power-up

* copy a
vsupa supa 0 pwl(0 0 100n {vdd})
rsupa supa vdda 10
vrefpa vrefpa 0 0.85
vrefna vrefna 0 0.35
bibiasa vdda ibiasa i = 10u * v(vdda) / {vdd}
ribiasa vdda ibiasa 10meg
vsensa sensa 0 0.6
rinpa sensa vinpa 1k
rinna sensa vinna 1k
rrsta vdda rsta 1k
rrstba rstba 0 1k
rforcea vdda forcea 10k
rbita bita 0 10k
xdaca bita forcea vrefpa vrefna dacpa dacna vdda 0 feedback_dac
xinta vinpa vinna dacpa dacna outpa outna outpa outna rsta rstba vrefpa vrefna ibiasa vdda 0 integrator
vclka clka 0 0
xcmpa outpa outna clka qa qba vdda 0 comparator

* copy b
vsupb supb 0 pwl(0 0 100n {vdd})
rsupb supb vddb 10
vrefpb vrefpb 0 0.85
vrefnb vrefnb 0 0.35
bibiasb vddb ibiasb i = 10u * v(vddb) / {vdd}
ribiasb vddb ibiasb 10meg
vsensb sensb 0 0.6
rinpb sensb vinpb 1k
rinnb sensb vinnb 1k
rrstb vddb rstb 1k
rrstbb rstbb 0 1k
rforceb vddb forceb 10k
rbitb bitb 0 10k
xdacb bitb forceb vrefpb vrefnb dacpb dacnb vddb 0 feedback_dac
xintb vinpb vinnb dacpb dacnb outpb outnb outpb outnb rstb rstbb vrefpb vrefnb ibiasb vddb 0 integrator
vclkb clkb 0 0
xcmpb outpb outnb clkb qb qbb vddb 0 comparator

.ic v(outpa)=0 v(outna)=0 v(outpb)={vdd} v(outnb)={vdd}

.control
tran 0.2n 3u uic
let targeta = (v(vrefpa) + v(vrefna)) / 2
let targetb = (v(vrefpb) + v(vrefnb)) / 2
let erra = abs((v(outpa) + v(outna)) / 2 - targeta)
let errb = abs((v(outpb) + v(outnb)) / 2 - targetb)
meas tran last_a when erra = 0.02 fall = last
meas tran last_b when errb = 0.02 fall = last
meas tran tail_a max erra from = 2.5u to = 3u
meas tran tail_b max errb from = 2.5u to = 3u

* a copy still outside the band at the end has not settled at all, which reads as the whole window
let settle = last_a
if last_b > last_a
  let settle = last_b
end
if tail_a > 0.02
  let settle = 1
end
if tail_b > 0.02
  let settle = 1
end
let settle_ns = settle * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end

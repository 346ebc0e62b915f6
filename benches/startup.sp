* integrator start-up from a supply ramp, outputs held at either rail until the supply and bias are up

* two copies, a held at vss and b held at vdd, each with its own ramped supply, references, bias and sensor
* both are in reset, as at power-up, and the holding switches open at 150 ns
.param release=150n
.param target_share=0.375
.csparam release_time={release}
.csparam target_share={target_share}

* holding switches
vhold hold 0 pwl(0 1 {release} 1 {release + 1n} 0)
.model holder sw(vt=0.5 vh=0.1 ron=10 roff=1e12)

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
sholdpa outpa 0 hold 0 holder
sholdna outna 0 hold 0 holder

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
sholdpb outpb vddb hold 0 holder
sholdnb outnb vddb hold 0 holder

.save v(outpa) v(outna) v(outpb) v(outnb) v(vrefpa) v(vrefna) v(vrefpb) v(vrefnb) v(xinta.ntrack) v(xintb.ntrack)

.control
tran 0.2n 3u
meas tran preset_a find v(outpa) at = $&release_time
meas tran preset_b find v(outpb) at = $&release_time
let preset_a_v = preset_a
let preset_b_v = preset_b
echo "preset_a_v = $&preset_a_v"
echo "preset_b_v = $&preset_b_v"

* the common-mode target lies 3/8 of the way from vrefn to vrefp
let targeta = v(vrefna) + $&target_share * (v(vrefpa) - v(vrefna))
let targetb = v(vrefnb) + $&target_share * (v(vrefpb) - v(vrefnb))
let erra = abs((v(outpa) + v(outna)) / 2 - targeta)
let errb = abs((v(outpb) + v(outnb)) / 2 - targetb)
meas tran last_a when erra = 0.02 fall = last
meas tran last_b when errb = 0.02 fall = last
meas tran tail_a max erra from = 2.5u to = 3u
meas tran tail_b max errb from = 2.5u to = 3u

* the tracking diode of a live constant-gm bias sits near 0.3 V, and near zero in the zero-current state
meas tran track_a find v(xinta.ntrack) at = 3u
meas tran track_b find v(xintb.ntrack) at = 3u
let track_a_v = track_a
let track_b_v = track_b
echo "track_a_v = $&track_a_v"
echo "track_b_v = $&track_b_v"

* timed from the start of the supply ramp
* a copy still outside the band at the end, or whose bias never started, has not settled at all, which
* reads as the whole window
let settle = last_a
if last_b > last_a
  let settle = last_b
end
if tail_a > 0.02
  let settle = 3u
end
if tail_b > 0.02
  let settle = 3u
end
if track_a < 0.15
  let settle = 3u
end
if track_b < 0.15
  let settle = 3u
end
let settle_ns = settle * 1e9
echo "settle_ns = $&settle_ns"
.endc
.end

* constant-gm bias alone, started by a slow supply ramp from zero current and from either rail

* three copies on one 10 us ramp, each loaded by the amplifier's tracking diode
* copy a starts with every node at zero, b is held in the zero-current state and c with the core
* driven hard on, both until the supply is up
.include ../circuits/bias.sp
.param ramp=10u
.param release=10.5u
.param stop=14u
.csparam release_time={release}
.csparam stop_time={stop}

vsupply supply 0 pwl(0 0 {ramp} {vdd})
vhold hold 0 pwl(0 1 {release} 1 {release + 1n} 0)
.model holder sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

* wire loads, the same on each copy
xwpga xbiasa.pg 0 cparasitic c=10f
xwnga xbiasa.ng 0 cparasitic c=10f
xwpgb xbiasb.pg 0 cparasitic c=10f
xwngb xbiasb.ng 0 cparasitic c=10f
xwpgc xbiasc.pg 0 cparasitic c=10f
xwngc xbiasc.ng 0 cparasitic c=10f

* copy a
xbiasa itracka supply 0 bias
vmeasa itracka loada 0
xloada loada loada 0 0 sg13_lv_nmos w=16u l=2u ng=4

* copy b, pg at the supply and ng at ground
xbiasb itrackb supply 0 bias
vmeasb itrackb loadb 0
xloadb loadb loadb 0 0 sg13_lv_nmos w=16u l=2u ng=4
sholdbp xbiasb.pg supply hold 0 holder
sholdbn xbiasb.ng 0 hold 0 holder

* copy c, pg at ground and ng at the supply
xbiasc itrackc supply 0 bias
vmeasc itrackc loadc 0
xloadc loadc loadc 0 0 sg13_lv_nmos w=16u l=2u ng=4
sholdcp xbiasc.pg 0 hold 0 holder
sholdcn xbiasc.ng supply hold 0 holder

.save i(vmeasa) i(vmeasb) i(vmeasc)

.control
tran 10n $&stop_time uic
meas tran final_a find i(vmeasa) at = $&stop_time
meas tran final_b find i(vmeasb) at = $&stop_time
meas tran final_c find i(vmeasc) at = $&stop_time

* the three copies must agree, or one of them sits in another state
let final_ua = final_a * 1e6
let spread_b = abs(final_b / final_a - 1)
let spread_c = abs(final_c / final_a - 1)
let spread_pct = ((spread_b gt spread_c) * spread_b + (spread_b le spread_c) * spread_c) * 100
echo "bias_current_ua = $&final_ua"
echo "state_spread_pct = $&spread_pct"

* settled once every copy stays within 2 % of copy a's final current, timed from the start of the ramp
let erra = abs(i(vmeasa) / final_a - 1)
let errb = abs(i(vmeasb) / final_a - 1)
let errc = abs(i(vmeasc) / final_a - 1)
let worst = erra
let worst = (errb gt worst) * errb + (errb le worst) * worst
let worst = (errc gt worst) * errc + (errc le worst) * worst
meas tran last_out when worst = 0.02 fall = last
let settle_us = last_out * 1e6
echo "settle_us = $&settle_us"
.endc
.end

* folded-cascode saturation headroom and ota dc gain inside the integrator, at forced differential output levels

* supply, references, bias and the device under test
vdd vdd 0 {vdd}
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
ibias vdd ibias 10u
xdut vinp vinn dacp dacn outp outn outp outn rst rstb vrefp vrefn ibias vdd 0 integrator

* klu missed the -0.30 V operating point at ss with low passives, 1.08 V, -40 C, where sparse finds it
.options sparse

* sensor, 1 kohm source, moved by a servo until the outputs sit at the level under test
* the servo's 1e9 s time constant leaves the 1 khz response untouched
.param output_diff=0
vcm vcm 0 0.6
vlevel level 0 {output_diff}
.param servo_span=0.8
bservo err 0 v = {servo_span}*tanh(1e3*(v(level)-v(outp)+v(outn)))
rservo err servo 1g
cservo servo 0 1
esensp sensp vcm servo 0 0.5
esensn sensn vcm servo 0 -0.5
vtest test 0 dc 0 ac 1
esensp_ac vinp_src sensp test 0 0.5
esensn_ac vinn_src sensn test 0 -0.5
rsp vinp_src vinp 1k
rsn vinn_src vinn 1k
.nodeset v(outp)={0.55 + output_diff / 2} v(outn)={0.55 - output_diff / 2} v(xdut.sump)=0.6 v(xdut.sumn)=0.6 v(servo)=-0.5 v(err)=-0.5

* reset open, dac held at a zero
vrst rst 0 0
vrstb rstb 0 {vdd}
rbit bit 0 10k
rforce force 0 10k
xdac bit force vrefp vrefn dacp dacn vdd 0 feedback_dac

* comparator load, clock held low
vclk clk 0 0
xcmp outp outn clk q qb vdd 0 comparator

* show lists every osdi instance's vds and saturation voltage, in one file a level headed by the level reached
* measure/headroom.py picks the folded cascode out by its nets, because device names differ between the
* extraction and the schematic
.control
set wr_singlescale
foreach level -0.32 0 0.32
  alterparam output_diff = $level
  alterparam servo_span = 0.8
  reset
  op

  * the servo's saturated span also admits a state with both outputs at a rail, which the solver
  * sometimes finds, so a level missed by more than 5 mV is solved again with a wider span
  let missed = abs(v(outp) - v(outn) - $level)
  if missed gt 0.005
    alterparam servo_span = 2
    reset
    op
    let missed = abs(v(outp) - v(outn) - $level)
    if missed gt 0.005
      echo "the outputs missed the level $level V"
      quit 1
    end
  end
  let vod = v(outp) - v(outn)
  echo "output_diff_v = $&vod"
  echo "output_diff_v = $&vod" > headroom_op_{$level}.txt
  show n : vds vdss >> headroom_op_{$level}.txt
  ac lin 1 1k 1k
  let gain = db((v(outp) - v(outn)) / (v(xdut.sump) - v(xdut.sumn)))
  let gain_db = real(gain)
  echo "gain_wide_db = $&gain_db"
  destroy all
end
.endc
.end

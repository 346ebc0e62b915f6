* run at tt, 1.2 V, 27 C
.temp 27
.param vdd=1.2
.include cells.spice
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xdut vinp vinn dacp dacn outp outn outp outn rst rstb vrefp vrefn ibias vdd 0 integrator
bservo err 0 v = 0.8*tanh(1e3*(v(level)-v(outp)+v(outn)))
xcmp outp outn clk q qb vdd 0 comparator
.control
foreach level -0.32 0 0.32
  show n : vds vdss >> headroom_op_{$level}.txt
end
.endc
.end

junrect idle current from VL
.include $ROOT/spice/junrect.spice
.include $ROOT/spice/lmatch.spice

* V_L from a supply through 1 kohm, ramped from 0 so that every block starts as in the field
vsup sup 0 pwl(0 0 10u {vdd} 400u {vdd} 410u 1.15 800u 1.15)
rsup sup vl 1k

* RF input quiet behind the match, VDDT and scan pins open on their pull-downs
rsrc in 0 50
xmatch in rf 0 lmatch
xdut rf vl 0 rst_n vddt sclk sdata sload srstn sout iref atest junrect
crst rst_n 0 10f
rsout sout 0 1meg
catest atest 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vl) v(sup) v(rst_n) i(vsup)
tran 100n 800u 0 200n
let isup = -i(vsup)

* Average over the last 100 us at each level
meas tran total avg isup from=300u to=400u
meas tran below avg isup from=700u to=800u
meas tran rst_high min v(rst_n) from=300u to=400u
let total_na = total * 1e9
let total_below_clamp_na = below * 1e9
print total_na total_below_clamp_na rst_high
.endc
.end

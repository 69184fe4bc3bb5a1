junrect idle current from VL
.include $ROOT/spice/junrect.spice
.include $ROOT/spice/lmatch.spice

* V_L from a supply, ramped from 0 so that every block starts as in the field, then held at
* the corner supply, just below the clamp, and at the top of the span
vsup sup 0 pwl(0 0 10u {vdd} 400u {vdd} 410u 1.15 800u 1.15 810u 1.45 1000u 1.45)
rsup sup vl 1

* RF input quiet behind the match, VDDT, scan pins and bit nets open on testif's pull-downs
rsrc in 0 50
xmatch in rf 0 lmatch
xdut rf vl 0 rst_n vddt sclk sdata sload srstn iref atest b0 b1 b2 b3 b4 mux_sel mux_en hk_bit junrect_core
crst rst_n 0 10f
catest atest 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vl) v(sup) v(rst_n) i(vsup) @n.xdut.xhk.xlim.xms.nsg13_hv_nmos[ids] @n.xdut.xhk.xlim.xmsp.nsg13_hv_nmos[ids]
tran 100n 1000u 0 200n
let isup = -i(vsup)

* Shunt channel current, which is clamp current wherever the limiter regulates
let ishunt = @n.xdut.xhk.xlim.xms.nsg13_hv_nmos[ids] + @n.xdut.xhk.xlim.xmsp.nsg13_hv_nmos[ids]

* Average over the last 100 us at each level
meas tran total avg isup from=300u to=400u
meas tran below avg isup from=700u to=800u
meas tran shunt avg ishunt from=300u to=400u
meas tran shunt_below avg ishunt from=700u to=800u
meas tran top avg isup from=900u to=1000u
meas tran shunt_top avg ishunt from=900u to=1000u
meas tran vl_top avg v(vl) from=900u to=1000u
meas tran rst_high min v(rst_n) from=300u to=400u
let total_na = total * 1e9
let total_below_clamp_na = below * 1e9
let shunt_na = shunt * 1e9
let housekeeping_na = (total - shunt) * 1e9
let shunt_below_clamp_na = shunt_below * 1e9
let housekeeping_top_na = (top - shunt_top) * 1e9
let shunt_top_ua = shunt_top * 1e6
print total_na total_below_clamp_na shunt_na housekeeping_na shunt_below_clamp_na housekeeping_top_na shunt_top_ua vl_top rst_high
.endc
.end

limiter clamp against shunt current

* Stands for the RF rows under mismatch, which are too long to sample: the
* limiter and the reference on a reservoir fed by a stepped current, with the
* tag's 20 pF. Each step's end gives V_L and the current in both shunts.

.options method=gear reltol=1e-4

* Feed: a start at 2 uA, light steps around 0.1 uA of clamp current, then up to
* 100 uA, beyond the chain's 0 dBm current at 1.45 V
Ifeed 0 vl pwl(0 0 1u 2u 300u 2u 301u 0.2u 500u 0.2u 501u 0.25u 600u 0.25u 601u 0.3u 700u 0.3u
+ 701u 0.4u 800u 0.4u 801u 1u 850u 1u 851u 10u 900u 10u 901u 30u 950u 30u 951u 100u 1000u 100u)
XCL1 vl 0 cap_cmim w=57.7u l=57.7u m=1
XCL2 vl 0 cap_cmim w=57.7u l=57.7u m=1
XCL3 vl 0 cap_cmim w=57.7u l=57.7u m=1
XCL4 vl 0 cap_cmim w=57.7u l=57.7u m=1

* Reference and limiter as in the tag
Vhkoff hkoff 0 dc 0
Xref vl 0 hkoff vref ibpor iblim reference
Vpor ibpor 0 dc 0
Xdut vl 0 vref iblim hkoff limiter

.control
set num_threads=1
save v(vl) @n.xdut.xms.nsg13_hv_nmos[ids] @n.xdut.xmsp.nsg13_hv_nmos[ids]
tran 0.5u 1000u 0 0.5u uic
let shunt = @n.xdut.xms.nsg13_hv_nmos[ids] + @n.xdut.xmsp.nsg13_hv_nmos[ids]

* Step ends for the post script; a measure that finds nothing keeps the impossible preset
let vstep0 = -1
let istep0 = -1
meas tran vstep0 avg v(vl) from=495u to=500u
meas tran istep0 avg shunt from=495u to=500u
echo "clamp_step 0 $&vstep0 $&istep0"
let vstep1 = -1
let istep1 = -1
meas tran vstep1 avg v(vl) from=595u to=600u
meas tran istep1 avg shunt from=595u to=600u
echo "clamp_step 1 $&vstep1 $&istep1"
let vstep2 = -1
let istep2 = -1
meas tran vstep2 avg v(vl) from=695u to=700u
meas tran istep2 avg shunt from=695u to=700u
echo "clamp_step 2 $&vstep2 $&istep2"
let vstep3 = -1
let istep3 = -1
meas tran vstep3 avg v(vl) from=795u to=800u
meas tran istep3 avg shunt from=795u to=800u
echo "clamp_step 3 $&vstep3 $&istep3"
let vstep4 = -1
let istep4 = -1
meas tran vstep4 avg v(vl) from=895u to=900u
meas tran istep4 avg shunt from=895u to=900u
echo "clamp_step 4 $&vstep4 $&istep4"
let vstep5 = -1
let istep5 = -1
meas tran vstep5 avg v(vl) from=945u to=950u
meas tran istep5 avg shunt from=945u to=950u
echo "clamp_step 5 $&vstep5 $&istep5"
let vstep6 = -1
let istep6 = -1
meas tran vstep6 avg v(vl) from=995u to=1000u
meas tran istep6 avg shunt from=995u to=1000u
echo "clamp_step 6 $&vstep6 $&istep6"
.endc
.end

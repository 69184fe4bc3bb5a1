test mode housekeeping at DC, hk_off set
.include $ROOT/spice/junrect.spice

* Tester: VDDT behind its cable, the sink's 125 nA, and the bits at VDDT level through 1 kohm
* The scan chain is not in the netlist yet, so the bits come from the bench: hk_off and mux_en
* set, mux_sel 0 (VL on ATEST), sink code 0. The scan pins stay open as in rf_test.
vtester tester 0 pwl(0 0 1u {vtest})
rddt tester vddt 100
iref 0 iref dc 125n
vlow low 0 dc 0
rhk_bit tester hk_bit 1k
rmux_en tester mux_en 1k
rmux_sel low mux_sel 1k
rb0 low b0 1k
rb1 low b1 1k
rb2 low b2 1k
rb3 low b3 1k
rb4 low b4 1k

* Tester's meter on ATEST; vmeter reads the current of its 10 Mohm alone
cmeter atest 0 10p
vmeter atest meter dc 0
rmeter meter 0 10meg

* V_L held by a supply for the residual run, fed by a current for the clamp run, with the
* tag's 20 pF reservoir. The clamp run opens rsup and replaces the feed's PWL.
vsup sup 0 pwl(0 0 10u 0.35 400u 0.35 405u 0.45 600u 0.45 605u 0.55 800u 0.55 805u 0.65 1000u 0.65
+ 1005u 0.75 1200u 0.75 1205u 0.85 1400u 0.85 1405u 0.95 1600u 0.95 1605u 1.05 1800u 1.05
+ 1805u 1.15 2000u 1.15 2005u 1.2 2200u 1.2)
rsup sup vl 1
ifeed 0 vl pwl(0 0 1u 0)
XCL1 vl 0 cap_cmim w=57.7u l=57.7u m=1
XCL2 vl 0 cap_cmim w=57.7u l=57.7u m=1
XCL3 vl 0 cap_cmim w=57.7u l=57.7u m=1
XCL4 vl 0 cap_cmim w=57.7u l=57.7u m=1

* Housekeeping in test mode, without the multiplier
xhk vl 0 rst_n vddt sclk sdata sload srstn iref atest b0 b1 b2 b3 b4 mux_sel mux_en hk_bit
+ junrect_housekeeping
crst rst_n 0 10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vl) v(vddt) i(vsup) i(vmeter) @n.xhk.xtif.xmclx.nsg13_hv_nmos[ids]

* Residual: V_L held at ten levels, each averaged over its last 50 us
tran 0.2u 2200u 0 0.5u uic
let drawn = -i(vsup) - i(vmeter)
let clamp = @n.xhk.xtif.xmclx.nsg13_hv_nmos[ids]
let worst = 0
let index = 0
foreach stop 400 600 800 1000 1200 1400 1600 1800 2000 2200
  let start = ($stop - 50) * 1e-6
  let end = $stop * 1e-6
  let residual = 1e9
  let shunt = 1e9
  let level = -1
  meas tran residual avg drawn from=$&start to=$&end
  meas tran shunt avg clamp from=$&start to=$&end
  meas tran level avg v(vl) from=$&start to=$&end
  let residual_na = residual * 1e9
  let shunt_na = shunt * 1e9
  echo "residual step $&index: V_L $&level V, residual $&residual_na nA, test clamp $&shunt_na nA"
  if abs(residual_na) > abs(worst)
    let worst = residual_na
  end
  if index = 0
    echo "residual_0v35_na = $&residual_na"
  end
  if index = 9
    echo "residual_1v2_na = $&residual_na"
    echo "clamp_1v2_na = $&shunt_na"
  end
  let index = index + 1
end
echo "residual_na = $&worst"

* Clamp: supply opened, a DC feed from 0.1 uA to 25 uA, each step's end averaged over 10 us
alter rsup = 1e12
alter @ifeed[pwl] = [ 0 0 1u 0.1u 1500u 0.1u 1501u 0.2u 1700u 0.2u 1701u 0.5u 1900u 0.5u 1901u 1u 2100u 1u 2101u 2u 2300u 2u 2301u 5u 2500u 5u 2501u 10u 2700u 10u 2701u 20u 2900u 20u 2901u 25u 3100u 25u ]
tran 0.2u 3100u 0 1u uic
let clamp = @n.xhk.xtif.xmclx.nsg13_hv_nmos[ids]
let highest = -1
let index = 0
foreach stop 1500 1700 1900 2100 2300 2500 2700 2900 3100
  let start = ($stop - 10) * 1e-6
  let end = $stop * 1e-6
  let level = -1
  let shunt = -1
  meas tran level avg v(vl) from=$&start to=$&end
  meas tran shunt avg clamp from=$&start to=$&end
  let shunt_ua = shunt * 1e6
  echo "feed step $&index: V_L $&level V, test clamp $&shunt_ua uA"
  if level > highest
    let highest = level
  end
  let index = index + 1
end
echo "vl_clamp_v = $&highest"
.endc
.end

reference start-up from V_L = 0, step, fast and slow ramps

* supplies through 1 kOhm: a 0.5 us step, a 1 us ramp and a 1 ms ramp
vstep sstep 0 pwl(0 0 0.5u {vdd})
rstep sstep vlstep 1k
vfast sfast 0 pwl(0 0 1u {vdd})
rfast sfast vlfast 1k
vslow sslow 0 pwl(0 0 1m {vdd})
rslow sslow vlslow 1k
voff hkoff 0 0

* step, outputs into diode-connected loads through ammeters
xstep vlstep 0 hkoff vrefstep ipstep ilstep reference
vpstep ipstep ipstepd 0
vlstepm ilstep ilstepd 0
xpstep ipstepd ipstepd 0 0 sg13_lv_nmos w=1u l=4u ng=1
xlstep ilstepd ilstepd 0 0 sg13_lv_nmos w=1u l=4u ng=1

* fast ramp
xfast vlfast 0 hkoff vreffast ipfast ilfast reference
vpfast ipfast ipfastd 0
vlfastm ilfast ilfastd 0
xpfast ipfastd ipfastd 0 0 sg13_lv_nmos w=1u l=4u ng=1
xlfast ilfastd ilfastd 0 0 sg13_lv_nmos w=1u l=4u ng=1

* slow ramp
xslow vlslow 0 hkoff vrefslow ipslow ilslow reference
vpslow ipslow ipslowd 0
vlslowm ilslow ilslowd 0
xpslow ipslowd ipslowd 0 0 sg13_lv_nmos w=1u l=4u ng=1
xlslow ilslowd ilslowd 0 0 sg13_lv_nmos w=1u l=4u ng=1

.options method=gear reltol=1e-4
.save v(vrefstep) v(vreffast) v(vrefslow) i(vfast) i(vpstep) i(vlstepm) i(vpfast) i(vlfastm) i(vpslow) i(vlslowm)

.control
set num_threads=1
tran 0.1u 1.4m 0 1u

* preset figures to impossible values so that a missed measure shows
let vref_end = -1
let vref_early = -1
let vref_slow = -1
let ip_fast = -1
let il_fast = -1
let ip_slow = -1
let il_slow = -1
let isupply = -1
let vpk_step = 10
let vpk_fast = 10
let vpk_slow = 10
let ipk_step = 1
let ilk_step = 1
let ipk_fast = 1
let ilk_fast = 1
let ipk_slow = 1
let ilk_slow = 1
let t_in = 1
let t_high = 0
let t_low = 0

* settled values at the end, fast ramp
meas tran vref_end find v(vreffast) at=1.4m
meas tran vref_early find v(vreffast) at=300u
meas tran vref_slow find v(vrefslow) at=1.4m
meas tran ip_fast find i(vpfast) at=1.4m
meas tran il_fast find i(vlfastm) at=1.4m
meas tran ip_slow find i(vpslow) at=1.4m
meas tran il_slow find i(vlslowm) at=1.4m
meas tran isupply find i(vfast) at=1.4m

* peaks of VREF, IB_POR and IB_LIM on every supply
meas tran vpk_step max v(vrefstep)
meas tran vpk_fast max v(vreffast)
meas tran vpk_slow max v(vrefslow)
meas tran ipk_step max i(vpstep)
meas tran ilk_step max i(vlstepm)
meas tran ipk_fast max i(vpfast)
meas tran ilk_fast max i(vlfastm)
meas tran ipk_slow max i(vpslow)
meas tran ilk_slow max i(vlslowm)

* settling of the step into 2% of the final VREF, timed from the start of the step
let band_high = vref_end*1.02
let band_low = vref_end*0.98
meas tran t_in when v(vrefstep)=band_low rise=1
meas tran t_high when v(vrefstep)=band_high cross=last
meas tran t_low when v(vrefstep)=band_low cross=last
let settle_us = max(t_in, max(t_high, t_low))*1e6

* started: VREF within 3% of the settled value and both currents above 5 nA
let fast_ok = abs(vref_early/vref_end - 1) lt 0.03 and ip_fast gt 5e-9 and il_fast gt 5e-9
let slow_ok = abs(vref_slow/vref_end - 1) lt 0.03 and ip_slow gt 5e-9 and il_slow gt 5e-9
let started = fast_ok and slow_ok and vref_end gt 0.2
let vref = vref_end
let ib_por_na = ip_fast*1e9
let ib_lim_na = il_fast*1e9
let reference_na = (-isupply - ip_fast - il_fast)*1e9
let vref_peak = max(vpk_step, max(vpk_fast, vpk_slow))
let ib_peak_na = max(max(ipk_step, ilk_step), max(max(ipk_fast, ilk_fast), max(ipk_slow, ilk_slow)))*1e9
let ib_peak_ratio = ib_peak_na/max(ib_por_na, ib_lim_na)
let vref_peak_pct = (vref_peak/vref_end - 1)*100
print started vref ib_por_na ib_lim_na reference_na vref_peak vref_peak_pct ib_peak_na ib_peak_ratio settle_us
.endc
.end

reference start-up from V_L = 0, fast and slow ramps

* supplies through 1 kOhm, one ramp of about 1 us and one of 1 ms
vfast sfast 0 pwl(0 0 1u {vdd})
rfast sfast vlfast 1k
vslow sslow 0 pwl(0 0 1m {vdd})
rslow sslow vlslow 1k
voff hkoff 0 0

* fast ramp, outputs into diode-connected loads through ammeters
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
.save v(vreffast) v(vrefslow) i(vfast) i(vpfast) i(vlfastm) i(vpslow) i(vlslowm)

.control
set num_threads=1
tran 2u 1.4m

* preset figures to impossible values so that a missed measure shows
let vref_end = -1
let vref_early = -1
let vref_slow = -1
let ip_fast = -1
let il_fast = -1
let ip_slow = -1
let il_slow = -1
let isupply = -1

* settled values at the end, fast ramp
meas tran vref_end find v(vreffast) at=1.4m
meas tran vref_early find v(vreffast) at=300u
meas tran vref_slow find v(vrefslow) at=1.4m
meas tran ip_fast find i(vpfast) at=1.4m
meas tran il_fast find i(vlfastm) at=1.4m
meas tran ip_slow find i(vpslow) at=1.4m
meas tran il_slow find i(vlslowm) at=1.4m
meas tran isupply find i(vfast) at=1.4m

* started: VREF within 3% of the settled value and both currents above 10 nA
let fast_ok = abs(vref_early/vref_end - 1) lt 0.03 and ip_fast gt 5e-9 and il_fast gt 5e-9
let slow_ok = abs(vref_slow/vref_end - 1) lt 0.03 and ip_slow gt 5e-9 and il_slow gt 5e-9
let started = fast_ok and slow_ok and vref_end gt 0.2
let vref = vref_end
let ib_por_na = ip_fast*1e9
let ib_lim_na = il_fast*1e9
let reference_na = (-isupply - ip_fast - il_fast)*1e9
print started vref ib_por_na ib_lim_na reference_na
.endc
.end

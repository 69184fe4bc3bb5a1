power-on reset thresholds and hold from V_L = 0

* reservoir of 20 pF on every V_L node, as in the tag; without it the release
* edge stops ngspice with a timestep too small

* slow ramp up and down, 1.2 V/ms at tt
vslow sslow 0 pwl(0 0 1m {vdd} 1.2m {vdd} 2.2m 0)
rslow sslow vlslow 1k
cslow vlslow 0 20p
* RF power-up rates, about 0.2 V/us and 2 V/us
vmid smid 0 pwl(0 0 {vdd/0.2*1e-6} {vdd})
rmid smid vlmid 1k
cmid vlmid 0 20p
vfast sfast 0 pwl(0 0 {vdd/2*1e-6} {vdd})
rfast sfast vlfast 1k
cfast vlfast 0 20p
voff hkoff 0 0

* slow ramp, with ammeters on each block's supply
vmref vlslow vlref 0
vmpor vlslow vlpor 0
xrefs vlref 0 hkoff vrefs ibs ils reference
xpors vlpor 0 vrefs ibs hkoff rsts por
xlims ils ils 0 0 sg13_lv_nmos w=1u l=4u ng=1
crsts rsts 0 10f

* 0.2 V/us
xrefm vlmid 0 hkoff vrefm ibm ilm reference
xporm vlmid 0 vrefm ibm hkoff rstm por
xlimm ilm ilm 0 0 sg13_lv_nmos w=1u l=4u ng=1
crstm rstm 0 10f

* 2 V/us
xreff vlfast 0 hkoff vreff ibf ilf reference
xporf vlfast 0 vreff ibf hkoff rstf por
xlimf ilf ilf 0 0 sg13_lv_nmos w=1u l=4u ng=1
crstf rstf 0 10f

.options method=gear reltol=1e-4
.save v(vlslow) v(rsts) v(vrefs) v(vlmid) v(rstm) v(vrefm) v(vlfast) v(rstf) v(vreff) i(vmref) i(vmpor)

.control
set num_threads=1
* Steps of at most 0.2 us: with the default limit of tstop/50 ngspice steps far into the
* comparator's edge and stops with "timestep too small" in some mismatch samples
tran 0.2u 2.3m 0 0.2u

* preset figures to impossible values so that a missed measure shows
let release_v = -1
let fall_v = 10
let release_mid = -1
let release_fast = -1
let vref_release = -1
let vref_mid = -1
let vref_fast = -1
let iref = 1
let ipor = 1

* RST_N counts as high once it is 0.1 V above V_L/2
let hs = v(rsts) - 0.5*v(vlslow)
let hm = v(rstm) - 0.5*v(vlmid)
let hf = v(rstf) - 0.5*v(vlfast)
meas tran trel when hs=0.1 rise=1
meas tran release_v find v(vlslow) at=trel
meas tran vref_release find v(vrefs) at=trel
meas tran tfall when hs=0.1 fall=1
meas tran fall_v find v(vlslow) at=tfall
meas tran tmid when hm=0.1 rise=1
meas tran release_mid find v(vlmid) at=tmid
meas tran vref_mid find v(vrefm) at=tmid
meas tran tfast when hf=0.1 rise=1
meas tran release_fast find v(vlfast) at=tfast
meas tran vref_fast find v(vreff) at=tfast

* idle currents at the top of the slow ramp
meas tran iref avg i(vmref) from=1.1m to=1.2m
meas tran ipor avg i(vmpor) from=1.1m to=1.2m

* held: on every ramp the first rise of RST_N comes at 0.76 V or above
let held_from_zero = release_v ge 0.76 and release_mid ge 0.76 and release_fast ge 0.76
let hysteresis_mv = (release_v - fall_v)*1000
let reference_na = iref*1e9
let por_na = ipor*1e9
print release_v fall_v hysteresis_mv held_from_zero vref_release release_mid vref_mid release_fast vref_fast reference_na por_na
.endc
.end

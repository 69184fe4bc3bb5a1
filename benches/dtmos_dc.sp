DTMOS diode of the multiplier, DC sweep
* One diode as drawn in the multiplier: anode on the source, cathode on gate, drain and n-well
xd k k a k sg13_lv_pmos w=24u l=0.13u ng=4 m=1
va a 0 dc 0
vk k 0 dc 0

.options method=gear reltol=1e-4
.control
set num_threads=1
dc va -0.4 0.5 0.01
let id = -i(va)
print id
wrdata dtmos_dc.txt id
meas dc i_0v3 find id at=0.3
meas dc i_rev find id at=-0.3
.endc
.end

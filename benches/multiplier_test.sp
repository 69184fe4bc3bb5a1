Multiplier alone from the tester's carrier
* 100 MHz at 400 mV peak through 50 ohm, 10 Mohm load on VL, every node from 0 V

vsrc src 0 dc 0 sin(0 0.4 100meg)
rsrc src rf 50
xdut rf vl 0 multiplier
rload vl 0 10meg

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vl)

* Run 1000 carrier cycles and average V_L over the last ten
tran 0.1n 10e-6 0 0.1n uic
meas tran vl avg v(vl) from=9.9e-6 to=10e-6
.endc
.end

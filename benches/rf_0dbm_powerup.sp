junrect power-up under a 0 dBm carrier
.include $ROOT/spice/junrect.spice
.include $ROOT/spice/lmatch.spice

* 0 dBm carrier switched on at 20 ns with a 5 ns edge
.param pin_dbm=0
.param fc=915meg
.param vsrc={2*sqrt(2*50*1e-3*10**(pin_dbm/10))}
bsrc src 0 v={vsrc*sin(2*3.14159265*fc*time)*min(1, max(0, (time-20n)/5n))}
rsrc src in 50
xmatch in rf 0 lmatch

* Whole circuit in field mode, unloaded
xdut rf vl 0 rst_n vddt sclk sdata sload srstn sout iref atest junrect
crst rst_n 0 10f
rsout sout 0 1meg
catest atest 0 2p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vl) v(rst_n)

* Start every node at 0 V; 40 points a cycle over 5 us stays under 300,000
tran 27.3p 5u 0 27.3p uic
meas tran vl_peak max v(vl)
meas tran vl_end avg v(vl) from=4.9u to=5u
meas tran rst_end avg v(rst_n) from=4.9u to=5u
.endc
.end

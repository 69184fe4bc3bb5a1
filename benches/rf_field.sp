junrect from RF in field mode
.include $ROOT/spice/junrect.spice
.include $ROOT/spice/lmatch.spice

* Available power and carrier; the bench scripts set pin_dbm and tag_load from
* benches/conditions.toml
.param pin_dbm=-15
.param fc=915meg
.param vsrc={2*sqrt(2*50*1e-3*10**(pin_dbm/10))}

* Carrier step: from step_at the envelope moves to step_dbm over step_edge
.param step_dbm=-15
.param step_at=1
.param step_edge=20n
.param vstep={2*sqrt(2*50*1e-3*10**(step_dbm/10))}

* 50 ohm source through the match
vsrc carrier 0 dc 0 sin(0 {vsrc} {fc})
bstep src carrier v={(vstep-vsrc)*min(1, max(0, (time-step_at)/step_edge))*sin(2*3.14159265358979*fc*time)}
rsrc src in 50
xmatch in rf 0 lmatch

* Whole circuit, VDDT, scan pins and the unpowered chain's bit nets open on testif's pull-downs
xdut rf vl 0 rst_n vddt sclk sdata sload srstn iref atest b0 b1 b2 b3 b4 mux_sel mux_en hk_bit junrect_core

* Loads: the tag's current, its reset input, the unpowered tester pin
.param tag_load=2u
iload vl 0 dc {tag_load}
crst rst_n 0 10f
catest atest 0 2p

.options method=gear reltol=1e-4
.end

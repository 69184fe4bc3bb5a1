junrect from RF in test mode, sink loading VL
.include $ROOT/spice/junrect.spice
.include $ROOT/spice/lmatch.spice

* Available power and carrier; the bench scripts set pin_dbm and tag_load from
* benches/conditions.toml
.param pin_dbm=-15
.param fc=915meg
.param vsrc={2*sqrt(2*50*1e-3*10**(pin_dbm/10))}

* 50 ohm source through the match
vsrc src 0 dc 0 sin(0 {vsrc} {fc})
rsrc src in 50
xmatch in rf 0 lmatch

* Tester: VDDT, the 125 nA sink reference, and the sink code on the bit nets
* The scan chain is not in the netlist yet, so the bits come from the bench at VDDT level. They
* hold their level from the start of the state run, which starts every node at 0 V; 1 kohm and
* the gate capacitance make their edge.
.param code=16
.param tag_load=0
vddt vddt_src 0 dc {vtest}
rddt vddt_src vddt 100
iref 0 iref dc 125n
vb0 b0_src 0 dc {vtest*(floor(code/1)-2*floor(code/2))}
vb1 b1_src 0 dc {vtest*(floor(code/2)-2*floor(code/4))}
vb2 b2_src 0 dc {vtest*(floor(code/4)-2*floor(code/8))}
vb3 b3_src 0 dc {vtest*(floor(code/8)-2*floor(code/16))}
vb4 b4_src 0 dc {vtest*(floor(code/16)-2*floor(code/32))}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k

* The other chain outputs: mux off, housekeeping on. In test mode testif's pull-downs are off,
* so every chain output must be driven.
vmux_sel mux_sel_src 0 dc 0
vmux_en mux_en_src 0 dc 0
vhk_bit hk_bit_src 0 dc 0
rmux_sel mux_sel_src mux_sel 1k
rmux_en mux_en_src mux_en 1k
rhk_bit hk_bit_src hk_bit 1k

* Whole circuit, mux off, housekeeping on
xdut rf vl 0 rst_n vddt sclk sdata sload srstn iref atest b0 b1 b2 b3 b4 mux_sel mux_en hk_bit junrect_core
crst rst_n 0 10f
catest atest 0 2p
iload vl 0 dc {tag_load}

.options method=gear reltol=1e-4
.end

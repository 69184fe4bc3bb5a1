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

* Tester: VDDT, the 125 nA sink reference, and the scan chain
.param code=16
.param tag_load=0
vddt vddt_src 0 dc {vtest}
rddt vddt_src vddt 100
iref 0 iref dc 125n

* Word: hk_off, mux_en and mux_sel clear, then sink_code MSB first, on SCAN_CLK at 100 ns
* rf_run puts the compiled chain and the word into the model's sim_args. The state run
* (scan_reset=1) resets the chain, shifts the word in and loads it. The RF runs go on from its last
* point with the word already in both registers, so they hold the scan pins idle.
.param scan_reset=0
.param vscan={vtest*scan_reset}
.param d4={vscan*(floor(code/16)-2*floor(code/32))}
.param d3={vscan*(floor(code/8)-2*floor(code/16))}
.param d2={vscan*(floor(code/4)-2*floor(code/8))}
.param d1={vscan*(floor(code/2)-2*floor(code/4))}
.param d0={vscan*(floor(code/1)-2*floor(code/2))}
.include $ROOT/spice/scan_chain.spice
.model scan_chain_vvp d_cosim simulation="ivlng" sim_args=["$SCAN_VVP" "+word=$SCAN_WORD"]
vsrstn srstn_src 0 pwl(0 {vtest-vscan} 100n {vtest-vscan} 102n {vtest})
vsclk sclk_src 0 pulse(0 {vscan} 200n 2n 2n 48n 100n 9)
vsdata sdata_src 0 pwl(0 0 450n 0 452n {d4} 550n {d4} 552n {d3} 650n {d3} 652n {d2} 750n {d2}
+ 752n {d1} 850n {d1} 852n {d0} 950n {d0} 952n 0)
vsload sload_src 0 pwl(0 0 950n 0 952n {vscan} 1050n {vscan} 1052n 0)
rsrstn srstn_src srstn 50
rsclk sclk_src sclk 50
rsdata sdata_src sdata 50
rsload sload_src sload 50

* Whole circuit, mux off, housekeeping on
xdut rf vl 0 rst_n vddt sclk sdata sload srstn sout iref atest junrect
crst rst_n 0 10f
catest atest 0 2p
rsout sout 0 1meg
iload vl 0 dc {tag_load}

.options method=gear reltol=1e-4
.end

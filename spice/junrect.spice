* junrect top level

* Housekeeping and test cells on VL, without the multiplier
.subckt junrect_housekeeping VL VSS RST_N VDDT SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N IREF ATEST
+ CODE0 CODE1 CODE2 CODE3 CODE4 MUX_SEL MUX_EN HK_BIT
xref VL VSS HKOFF VREF IB_POR IB_LIM reference
xpor VL VSS VREF IB_POR HKOFF RST_N por
xlim VL VSS VREF IB_LIM HKOFF limiter

* Test mode
xsink VL VSS IREF CODE0 CODE1 CODE2 CODE3 CODE4 sink
xmux VL VDDT VSS VREFBUF ATEST MUX_SEL MUX_EN mux
xtif VDDT VL VSS SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N CODE0 CODE1 CODE2 CODE3 CODE4
+ MUX_SEL MUX_EN HK_BIT HKOFF HKOFF_N VREF VREFBUF testif
.ends junrect_housekeeping

* Analog core with the test bits as ports
.subckt junrect_core RF VL VSS RST_N VDDT SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N IREF ATEST
+ CODE0 CODE1 CODE2 CODE3 CODE4 MUX_SEL MUX_EN HK_BIT
xmult RF VL VSS multiplier
xhk VL VSS RST_N VDDT SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N IREF ATEST
+ CODE0 CODE1 CODE2 CODE3 CODE4 MUX_SEL MUX_EN HK_BIT junrect_housekeeping
.ends junrect_core

* Whole IP, ports as on the pad ring
* The scan chain is a d_cosim instance (spice/scan_chain.spice), so a deck that places junrect
* includes that file and defines the model scan_chain_vvp. Field-mode benches place
* junrect_core and leave the bit nets to testif's pull-downs, as the unpowered chain does.
.subckt junrect RF VL VSS RST_N VDDT SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N SCAN_OUT IREF ATEST
xcore RF VL VSS RST_N VDDT SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N IREF ATEST
+ code0 code1 code2 code3 code4 mux_sel mux_en hk_bit junrect_core
xscan VDDT VSS SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N SCAN_OUT
+ code0 code1 code2 code3 code4 mux_sel mux_en hk_bit scan_chain
.ends junrect

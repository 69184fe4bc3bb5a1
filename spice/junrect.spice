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
* The scan chain is not in this netlist yet. Its outputs are the bit nets below, which
* testif holds low, so the circuit is in field mode and SCAN_OUT is undriven.
.subckt junrect RF VL VSS RST_N VDDT SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N SCAN_OUT IREF ATEST
xcore RF VL VSS RST_N VDDT SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N IREF ATEST
+ code0 code1 code2 code3 code4 mux_sel mux_en hk_bit junrect_core
.ends junrect

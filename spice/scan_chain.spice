* Scan chain in d_cosim

* The chain runs in Icarus through d_cosim. The bench compiles rtl/scan_chain.sv with
* spice/scan_chain_cosim.sv and defines the model scan_chain_vvp with the compiled file in sim_args.
.subckt scan_chain VDDT VSS SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N SCAN_OUT
+ CODE0 CODE1 CODE2 CODE3 CODE4 MUX_SEL MUX_EN HK_BIT

* Inputs at half of VDDT
* One threshold, so that a slow edge never passes an unknown level, which Verilog would take
* as a second clock edge.
.model scan_in_bridge adc_bridge in_low={0.5*vtest-1e-4} in_high={0.5*vtest}
ain [SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N] [clk_d in_d load_d rst_d] scan_in_bridge

* Chain
acosim [clk_d in_d load_d rst_d] [code0_d code1_d code2_d code3_d code4_d sel_d en_d hk_d out_d] scan_chain_vvp

* Output drivers on VDDT
* The bridge's levels are 0 and the tester's supply. 2 kohm stands for the drive of a small
* standard cell, so that the bit nets see real edges into the VL-domain gates.
.model scan_out_bridge dac_bridge out_low=0 out_high={vtest} t_rise=0.2n t_fall=0.2n
aout [code0_d code1_d code2_d code3_d code4_d sel_d en_d hk_d out_d]
+ [code0_o code1_o code2_o code3_o code4_o sel_o en_o hk_o out_o] scan_out_bridge
rcode0 code0_o CODE0 2k
rcode1 code1_o CODE1 2k
rcode2 code2_o CODE2 2k
rcode3 code3_o CODE3 2k
rcode4 code4_o CODE4 2k
rsel sel_o MUX_SEL 2k
ren en_o MUX_EN 2k
rhk hk_o HK_BIT 2k
rout out_o SCAN_OUT 2k
.ends scan_chain

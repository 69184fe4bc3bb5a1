mux_dc: mux error at 0.3 to 1.2 V, each channel read after the other

* tester supply through its cable
Vtest vts 0 {vtest}
Rtest vts VDDT 10

* rectifier output as its 1 MOhm source and 20 pF reservoir
* The source steps 10% above each reading level because the meter loads V_L through the 1 MOhm.
Vl vls 0 PWL(0u 0.33 249.7u 0.33 250.7u 0.66 449.7u 0.66 450.7u 0.99 649.7u 0.99 650.7u 1.32)
Rl vls VL 1meg
Cl VL 0 20p

* reference output, a high-impedance 0.4 V node
Vref vrefs 0 0.4
Rref vrefs VREF 1.7meg
Cref VREF 0 1p

* scan chain outputs at the tester level
* MUX_EN drops for only 300 ns around each change of MUX_SEL, so each reading starts with ATEST
* still near the value of the channel read before it.
Ven ens 0 PWL(0u 0 1u 0 1.02u {vtest} 49.7u {vtest} 49.72u 0 50u 0 50.02u {vtest} 149.7u {vtest} 149.72u 0 150u 0 150.02u {vtest} 249.7u {vtest} 249.72u 0 250u 0 250.02u {vtest} 349.7u {vtest} 349.72u 0 350u 0 350.02u {vtest} 449.7u {vtest} 449.72u 0 450u 0 450.02u {vtest} 549.7u {vtest} 549.72u 0 550u 0 550.02u {vtest} 649.7u {vtest} 649.72u 0 650u 0 650.02u {vtest} 749.7u {vtest} 749.72u 0 750u 0 750.02u {vtest})
Vsel sels 0 PWL(0u {vtest} 49.85u {vtest} 49.87u 0 149.85u 0 149.87u {vtest} 249.85u {vtest} 249.87u 0 349.85u 0 349.87u {vtest} 449.85u {vtest} 449.87u 0 549.85u 0 549.87u {vtest} 649.85u {vtest} 649.87u 0 749.85u 0 749.87u {vtest})
Vhk hks 0 {vtest}
Vlow lows 0 0
Ren ens MUX_EN 2k
Rsel sels MUX_SEL 2k
Rhk hks HK_BIT 2k
Rclk lows SCAN_CLK 2k
Rin lows SCAN_IN 2k
Rload lows SCAN_LOAD 2k
Rrst lows SCAN_RST_N 2k
Rc0 lows CODE0 2k
Rc1 lows CODE1 2k
Rc2 lows CODE2 2k
Rc3 lows CODE3 2k
Rc4 lows CODE4 2k

* tester meter on the analog pad
Rmeter ATEST 0 10meg
Cmeter ATEST 0 10p

Xtestif VDDT VL 0 SCAN_CLK SCAN_IN SCAN_LOAD SCAN_RST_N CODE0 CODE1 CODE2 CODE3 CODE4 MUX_SEL MUX_EN HK_BIT HKOFF HKOFF_N VREF VREFBUF testif
Xmux VL VDDT 0 VREFBUF ATEST MUX_SEL MUX_EN mux

.options method=gear reltol=1e-4
.save v(atest) v(vl) v(vrefbuf) v(vref)

.control
set num_threads=1
tran 20n 850u 0 200n

* sample the pad and the selected input at the end of each reading
meas tran pad1 find v(atest) at=149u
meas tran input1 find v(vl) at=149u
meas tran pad2 find v(atest) at=249u
meas tran input2 find v(vrefbuf) at=249u
meas tran pad3 find v(atest) at=349u
meas tran input3 find v(vl) at=349u
meas tran pad4 find v(atest) at=449u
meas tran input4 find v(vrefbuf) at=449u
meas tran pad5 find v(atest) at=549u
meas tran input5 find v(vl) at=549u
meas tran pad6 find v(atest) at=649u
meas tran input6 find v(vrefbuf) at=649u
meas tran pad7 find v(atest) at=749u
meas tran input7 find v(vl) at=749u
meas tran pad8 find v(atest) at=849u
meas tran input8 find v(vrefbuf) at=849u
meas tran bufout find v(vrefbuf) at=849u
meas tran bufin find v(vref) at=849u

* print each reading, V_L channel first at each level
let index = 1
while index <= 8
  let value = 1000*(pad{$&index} - input{$&index})
  let level = input{$&index}
  echo "error_mv = $&value"
  echo "input_v = $&level"
  let index = index + 1
end
let follower = 1000*(bufout - bufin)
echo "follower_offset_mv = $&follower"
.endc

.end

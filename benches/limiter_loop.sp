limiter loop gain over clamp current

* The limiter senses and sinks on its one VL pin, so the loop is broken there.
* Lbreak carries the operating point. For AC the cell side (limiter and
* reference, which also sees VL) is driven through Cinject, and the reservoir
* side by a unit test current, so T = Y_cell * Z_ext.

.options method=gear reltol=1e-4

* With hints on the reference alone, Newton went to NaN in its first iterations at ss_cold,
* and gmin stepping then failed in its last step, which takes the diagonal gmin away, so
* ngspice fell back to a pseudo-transient that ends in the reference's zero state. Hints on
* the amplifier's nodes let the ops on the -15 dBm line converge by Newton, and a higher
* iteration limit lets gmin stepping finish on the 0 dBm line.
.options itl1=500

* Chain as its Norton source, behind the resistance of the chain's own line at the corner.
* benches/limiter_loop.py takes that line from the multiplier at -15 dBm for the light currents
* and at 0 dBm for the heavy ones, and puts it in for the two placeholders.
.param rnorton=$CHAIN_OHMS_LIGHT
.param iload=2u
Inorton 0 vx dc 4u
Rnorton vx 0 {rnorton}
XCL1 vx 0 cap_cmim w=57.7u l=57.7u m=1
XCL2 vx 0 cap_cmim w=57.7u l=57.7u m=1
XCL3 vx 0 cap_cmim w=57.7u l=57.7u m=1
XCL4 vx 0 cap_cmim w=57.7u l=57.7u m=1
Iload vx 0 dc {iload}
Iac 0 vx dc 0 ac 1

* Loop break
Lbreak vx vlc 1e9
Cinject vlc inject 1
Vinject inject 0 dc 0 ac 1
Vsense vlc vldut dc 0

* Reference and limiter as in the tag
Vhkoff hkoff 0 dc 0
Xref vldut 0 hkoff vref ibpor iblim reference
Vpor ibpor 0 dc 0
Xdut vldut 0 vref iblim hkoff limiter

* Start each operating point on the running reference, whose zero state is a second solution.
* The hints are the operating points at 0.1 uA of each corner, told apart by the corner supply.
.param hvgate={vdd < 1.1 ? 0.61 : (vdd > 1.3 ? 0.439 : 0.534)} follow={vdd < 1.1 ? 0.697 : (vdd > 1.3 ? 0.532 : 0.626)} stack={vdd < 1.1 ? 0.832 : (vdd > 1.3 ? 0.486 : 0.673)}
.param pbias={vdd < 1.1 ? 0.819 : (vdd > 1.3 ? 0.922 : 0.892)} nbias={vdd < 1.1 ? 0.148 : (vdd > 1.3 ? 0.03 : 0.088)} degen={vdd < 1.1 ? 0.037 : (vdd > 1.3 ? 0.062 : 0.042)}
.param iblim={vdd < 1.1 ? 0.202 : (vdd > 1.3 ? 0.067 : 0.139)} vrefop={vdd < 1.1 ? 0.4027 : (vdd > 1.3 ? 0.3816 : 0.4015)} vlop={vdd < 1.1 ? 1.197 : (vdd > 1.3 ? 1.153 : 1.203)}
.nodeset v(vx)={vlop} v(vlc)={vlop} v(vldut)={vlop} v(vref)={vrefop} v(iblim)={iblim}
.nodeset v(xref.hvgate)={hvgate} v(xref.follow)={follow} v(xref.stack)={stack} v(xref.pbias)={pbias}
.nodeset v(xref.nbias)={nbias} v(xref.degen)={degen} v(xref.started)={vlop} v(xref.kick)=0
.nodeset v(xref.kick_limit)=0 v(xref.kick_mid)={vlop}
* Amplifier hints, at 0.1 uA as well
.param hint_pb={vdd < 1.1 ? 0.875 : (vdd > 1.3 ? 0.960 : 0.930)} hint_tail={vdd < 1.1 ? 0.716 : (vdd > 1.3 ? 0.560 : 0.653)}
.param hint_na={vdd < 1.1 ? 0.197 : (vdd > 1.3 ? 0.075 : 0.141)} hint_nb={vdd < 1.1 ? 0.170 : (vdd > 1.3 ? 0.053 : 0.112)}
.param hint_pd={vdd < 1.1 ? 0.881 : (vdd > 1.3 ? 0.955 : 0.935)} hint_gate={vdd < 1.1 ? 0.58 : (vdd > 1.3 ? 0.36 : 0.48)}
.param hint_ftail={vdd < 1.1 ? 0.710 : (vdd > 1.3 ? 0.550 : 0.647)} hint_fa={vdd < 1.1 ? 0.158 : (vdd > 1.3 ? 0.037 : 0.100)}
.nodeset v(xdut.pb)={hint_pb} v(xdut.tail)={hint_tail} v(xdut.na)={hint_na} v(xdut.nb)={hint_nb} v(xdut.pd)={hint_pd}
.nodeset v(xdut.g)={hint_gate} v(xdut.ftail)={hint_ftail} v(xdut.fa)={hint_fa}

.control
set num_threads=1
set noaskquit
save all @n.xdut.xms.nsg13_hv_nmos[ids] @n.xdut.xmsp.nsg13_hv_nmos[ids]

* Light clamp currents on the -15 dBm line with the tag's load, 0 dBm currents unloaded
set index = 0
foreach target 0.1u 0.3u 1u 3u 10u 30u 100u
  if $target < 5u
    alter @rnorton[resistance] = $CHAIN_OHMS_LIGHT
    alter @iload[dc] = 2u
  else
    alter @rnorton[resistance] = $CHAIN_OHMS_FULL
    alter @iload[dc] = 0
  end
  * Start above the clamp, from where the steps converge fastest
  let inow = $target + 2.3u + 1.3 / @rnorton[resistance]
  set inow = "$&inow"

  * Step the Norton current until the shunts carry the target
  foreach step 1 2 3 4 5 6
    alter @inorton[dc] = $inow
    op
    let ishunt = @n.xdut.xms.nsg13_hv_nmos[ids] + @n.xdut.xmsp.nsg13_hv_nmos[ids]
    let inow = $inow + $target - ishunt
    set inow = "$&inow"
  end
  alter @inorton[dc] = $inow
  op
  let ishunt = @n.xdut.xms.nsg13_hv_nmos[ids] + @n.xdut.xmsp.nsg13_hv_nmos[ids]
  let vclamp = v(vx)
  let vgate = v(xdut.g)
  let vrefop = v(vref)
  echo "target $target A: shunts $&ishunt A at V_L $&vclamp V, gate $&vgate V, VREF $&vrefop V"
  echo "clamp_v = $&vclamp"
  echo "shunt_a = $&ishunt"

  * Loop gain for the post script
  ac dec 40 1 1g
  let loop = i(vsense) / v(vlc) * v(vx)
  let loopre = real(loop)
  let loopim = imag(loop)
  wrdata loop_$index loopre loopim
  let index = $index + 1
  set index = "$&index"
end
.endc
.end

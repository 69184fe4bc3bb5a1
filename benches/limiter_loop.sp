limiter loop gain over clamp current

* The limiter senses and sinks on its one VL pin, so the loop is broken at that
* pin. The large L carries the operating point; for AC the cell side is driven
* through the large C and the reservoir side by a unit test current. The loop
* gain is the cell admittance times the reservoir impedance, T = Y_cell * Z_ext.

.options method=gear reltol=1e-4
* nphi_t of the chain, told apart by the corner supply (tt 1.2 V, ss_cold 1.0 V, ff_hot 1.45 V)
.param nphit = {vdd < 1.1 ? 0.027 : (vdd > 1.3 ? 0.036 : 0.032)}
.param stages = 8
.param iload = 2u
.param iclamp = 1u
.param rnorton = {stages * nphit / (iclamp + iload)}
.param inorton = 4u

* chain as its Norton source, reservoir and load
Inorton 0 vx dc {inorton}
Rnorton vx 0 {rnorton}
XCL vx 0 cap_cmim w=142e-6 l=94e-6 m=1
Iload vx 0 dc {iload}
Iac 0 vx dc 0 ac 1

* loop break
Lbreak vx vlc 1e9
Cinject vlc inject 1
Vinject inject 0 dc 0 ac 1
Vsense vlc vldut dc 0

* reference outputs
Vref vrefsrc 0 dc 0.4067
Rref vrefsrc vref 3meg
Iib vx ib dc 20n
Vhkoff hkoff 0 dc 0

* reset released
Xdut vldut 0 vref ib hkoff vldut limiter

.control
set num_threads=1
set noaskquit
save vx vlc xdut.g xdut.clamp i(vsense)

* housekeeping current with the shunt off
alterparam iclamp = 0.1u
reset
let inow = 2.02u + 1.17 / @rnorton[resistance]
alter @inorton[dc] = inow
op
let iquiet = i(vsense)
let vquiet = v(vx)
echo "housekeeping into VL at $&vquiet V: $&iquiet A"

* the power-up clamp must be open once IB flows
let vclamp_gate = v(xdut.clamp)
echo "power-up clamp switch gate $&vclamp_gate V"
if vclamp_gate > 0.2
  echo "power-up clamp still closed at the operating point"
  echo "phase_margin_deg = -999"
  quit
end
set iquiet = "$&iquiet"
set worst = 1000

foreach target 0.1u 1u 10u 100u 300u
  alterparam iclamp = $target
  reset
  let rnow = @rnorton[resistance]
  let inow = $target + $iquiet + 2.02u + 1.22 / rnow
  set rnow = "$&rnow"
  set inow = "$&inow"

  * solve the Norton current so that the shunt carries the target
  foreach step 1 2 3 4 5
    alter @inorton[dc] = $inow
    op
    let ishunt = i(vsense) - $iquiet
    let inow = $inow + ($target - ishunt)
    set inow = "$&inow"
  end
  alter @inorton[dc] = $inow
  op
  let ishunt = i(vsense) - $iquiet
  let vclamp = v(vx)
  let vgate = v(xdut.g)
  echo "shunt current $&ishunt A for $target A, R_N $rnow ohm, shunt gate $&vgate V"
  echo "clamp_v = $&vclamp"

  * loop gain T = Y_cell * Z_ext
  ac dec 40 1 1g
  let loop = i(vsense) / v(vlc) * v(vx)
  let mag = abs(loop)
  let phase = 180 / pi * cph(loop)
  let npts = length(mag)
  let pm = 1000
  let fc = 0
  let k = 1
  while k < npts
    if mag[k-1] >= 1
      if mag[k] < 1
        let frac = log(mag[k-1]) / (log(mag[k-1]) - log(mag[k]))
        let margin = 180 + phase[k-1] + frac * (phase[k] - phase[k-1])
        if margin < pm
          let pm = margin
          let fc = real(frequency[k-1]) * (real(frequency[k]) / real(frequency[k-1]))^frac
        end
      end
    end
    let k = k + 1
  end

  * a loop that never crosses unity fails
  if fc = 0
    let pm = -999
  end
  let dcgain = mag[0]
  echo "phase_margin_deg = $&pm"
  echo "ugf_hz = $&fc"
  echo "dc loop gain $&dcgain"
  if pm < $worst
    set worst = "$&pm"
  end
end
echo "worst phase margin $worst deg"
.endc
.end

sink_dc: every sink code from 0.3 to 1.2 V

* bench current into the reference unit
Iref 0 IREF 125n

* test bits at the tester level, each through its driver resistance
Vtest vtest 0 {vtest}
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Vb3 b3s 0 0
Vb4 b4s 0 0
Rb0 b0s B0 1k
Rb1 b1s B1 1k
Rb2 b2s B2 1k
Rb3 b3s B3 1k
Rb4 b4s B4 1k

* V_L forced through a small resistance, swept below
Vl vls 0 0.3
Rl vls VL 10

Xsink VL 0 IREF B0 B1 B2 B3 B4 sink

.options method=gear reltol=1e-4
.save i(vl) v(vtest)

.control
set num_threads=1

* read the tester level once
op
let level = v(vtest)
set tester = $&level
echo "vtest = $tester"

* code 0: only leakage may flow from VL
dc vl 0.3 1.2 0.3
let leak = -1e9*i(vl)
let leak_hi = leak[3]
echo "code0_leak_na = $&leak_hi"

* codes 1 to 31 at 0.3, 0.6, 0.9 and 1.2 V
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  * split the code into bit levels
  let c = $code
  let bits = c
  let b4 = floor(bits/16)
  let bits = bits - 16*b4
  let b3 = floor(bits/8)
  let bits = bits - 8*b3
  let b2 = floor(bits/4)
  let bits = bits - 4*b2
  let b1 = floor(bits/2)
  let b0 = bits - 2*b1
  let v0 = b0*$tester
  let v1 = b1*$tester
  let v2 = b2*$tester
  let v3 = b3*$tester
  let v4 = b4*$tester
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  alter vb4 dc = $&v4

  * sweep V_L and compare with code x 125 nA
  dc vl 0.3 1.2 0.3
  let error = 100*(-i(vl)/(c*125e-9) - 1)

  * print 999 if the sweep stopped short, so the row fails
  let points = length(error)
  if points = 4
    let e0 = error[0]
    let e1 = error[1]
    let e2 = error[2]
    let e3 = error[3]
  else
    let e0 = 999
    let e1 = 999
    let e2 = 999
    let e3 = 999
  end

  echo "code $code at 0.3 0.6 0.9 1.2 V"
  echo "error_pct = $&e0"
  echo "error_pct = $&e1"
  echo "error_pct = $&e2"
  echo "error_pct = $&e3"
end
.endc

.end

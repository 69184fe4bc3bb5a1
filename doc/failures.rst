Design failures
===============

Each failure met while designing, with its cause and the fix now in the design. All runs are on
schematic netlists with estimated wire loads.

Multiplier and match
--------------------

RF node without a DC path
   The first match had a series cap_cmim as a DC block, so the RF node saw only capacitors and
   the operating point failed (singular matrix at ``rf``). Fix: a low-pass L-match, series
   inductor through the 50 ohm source and a small shunt cap_cmim at RF.

Match reflected a third of the power
   With 200 nH and 24 fF the source saw 160 + j70 ohm, because the chain at tt, -15 dBm is about
   9.7 kohm in parallel with 0.16 pF. V_L reached only 1.16 V. Fix: 153 nH and 61 fF, tuned to
   that load. V_L rose to 1.24 V unclamped at tt and 1.34 V at ss_cold (stub housekeeping).

Wide diodes starved the match
   48 um diodes gave 215 fF at RF, which lowers the reactance that the match can transform and
   so the chain's voltage. Fix: 24 um diodes (0.13 pF at RF), accepting 19 mV more drop per
   diode at ss_cold.

Preset runs measured the stage nodes, not the reservoir
   200 ns runs from stage nodes preset at k/N of V_L showed V_L falling by the whole load
   current, because the stage nodes need about 300 cycles to settle. Fix: each solver run settles
   400 cycles before it measures, and each next run starts the stage nodes at the ratios the last
   one ended with.

Preset solver
-------------

Secant steps wandered at ss_cold
   Near the clamp the imbalance is flat below the limiter's threshold and falls like a cliff above
   it, so plain secant steps on the imbalance jumped across the root for eight steps and left
   950 nA of residual. Regula falsi inside a bracket helped at tt but still ran out of steps at
   -20 dBm. Fix: the solver no longer steps on the imbalance (see the chain's line below).

Last run started from a collapsed state
   The final run took its stage-node ratios from the last solver run, in which V_L had collapsed,
   so the measured V_L came out at 0.57 V. Fix: every run keeps its own end ratios, and each next
   run starts from those of the run nearest balance.

Window past the end of the waveform
   The stop time was printed with seven digits and fell a few fs short of the last cycle edge.
   Fix: the transient runs one time step past the last edge.

Runs started from 0 V instead of the preset
   The whole circuit's operating point did not converge by Newton, because the old reference had
   more than one solution. ngspice then fell back to a pseudo-transient operating point, which
   drops every ``.ic``, so the runs began at V_L = -0.25 V and the solver chased an imbalance of
   +3.6 uA that did not depend on the preset. Fix: a short run ramps V_L from 0 V with the carrier
   off and holds it for 480 us, and its last point sets every housekeeping node of the RF run. A
   run whose operating point falls back, or whose V_L starts more than 2 mV from its preset, now
   fails.

A forced V_L left the limiter at a rail
   With V_L held by a source in the state run, the limiter's amplifier ends at a rail: off below
   the clamp, full on above it. Its integrator then needs microseconds to reach its real gate
   voltage, far longer than a solver run, so at 0 dBm V_L rose from 1.22 V to 1.43 V in the last
   run and was still falling. Fix: each run measures the chain's own current (the last diode's)
   at its mean V_L, and from the second run on, the state run drives V_L through the chain's line
   through the last two such points. The limiter then settles in the cheap DC run at its own
   V_L and shunt current, and the RF run starts there.

State runs fell to reset asserted (open)
   The operating point on the chain's line has more than one solution near the reset release.
   At ss_cold it settled with RST_N low and the power-up clamp holding V_L at 1.17 to 1.19 V, so
   rf_m15dbm and rf_0dbm printed vl_ready = 0 there, and rf_m15dbm found no balance. A state run
   in transient from the last state instead of an operating point stopped with "timestep too
   small" at the match input (attempt on rf_m15dbm at ss_cold, rf_0dbm at ss_cold and rf_m20dbm
   at tt). The operating point at ss_cold gave up on gmin and source stepping and fell back to a
   pseudo-transient, which drops the hints and ends with reset asserted. A state run that powers
   the whole circuit up from 0 V through the chain's line, with the RF port tied to ground,
   avoids the fallback, but with these cells it stalls on the power-up clamp (the fault that
   follows), so it waits for that fix. At 1 us steps it also stopped with "timestep too small"
   at the first stage node where the clamp hands over; in the attempt below, 0.5 us steps, and
   0.2 and 0.1 us on a retry, ran through. Open.

Power-up through the chain's line stalls or overshoots (open)
   Powering the whole circuit up from 0 V through a DC line that stands in for the chain
   (scratch decks, schematic) showed three faults that the ramp of an ideal V_L source hides.
   At tt on the -15 dBm line (1.55 V behind 64 kohm) the detector trips near 0.90 V, its
   hysteresis latches it, and the diode pair pulls V_L down to 0.80 V, below the reset release,
   so reset stays asserted until leakage drains HOLD. At ff_hot on a 0 dBm-like line (3.0 V
   behind 25 kohm) HOLD leaks away before reset is released, the clamp opens while the amplifier
   is still held off, and V_L passes 1.8 V. Where the clamp hands over, the fast rise of V_L
   couples into the reset node through C9 and into the timer through C6, against pull-downs of
   a few nA, so RST_N falls again and the clamp and reset relax in a loop of about 10 us.

   Attempt (local branch powerup-clamp-wip, not in the cells): HOLD held at V_L through two
   pMOS while reset is asserted, no hysteresis in the detector, MTM 0.41 um, the timer held at
   VSS by M48 after release, and the state runs as power-ups through the chain's line. Through
   the benches (signoff sim, one corner each) it met main_function at ss_cold (1.254 V, reset
   released, 1.7 nA residual), the preset check from both sides (1.2473 V), por_ramp at every
   corner and rf_0dbm_powerup (1.36 V at most). It failed in two ways. An nMOS that latched
   reset low on RST_N (M62) snapped so hard on the falling ramp of por_ramp that ngspice
   stopped (tt sample 7; at L = 6 um ff_hot sample 5), and at ss_cold RST_N never fell (10 of
   10 samples); without M62 reset stayed released. And the detector without hysteresis
   oscillates while reset is asserted where the chain gives tens of uA: at ss_cold on the
   0 dBm line V_L swings 1.25 to 1.36 V and G 0.04 to 0.58 V for the 100 us of reset, so each
   state run of rf_0dbm took 4 minutes and the bench ran past its 30-minute time-out. The clamp
   needs a detector that neither latches below the release nor relaxes; until then the fault
   is open.

Efficiency bench ran past its time-out
   The bench ran the model's code and its two neighbours one after the other, then the code
   that takes the shunt's surplus, from the model's preset 0.7 V below its balance; each code is
   a solve of three to ten RF runs. On the CI machine it had not finished after 30 minutes (the
   signoff run's time-out), so its rows were not measured. Fix: the three codes run side by
   side, one ngspice each; the next codes start from the best V_L so far and are run only where
   their bound can beat the best (V_L falls as the load rises, so V_L at the nearest code run
   below bounds a code), four codes at most.

Solver stopped while its extra current still moved
   In the clean-clone CI run of a3dd51a, rf_m15dbm at tt stopped after step 2 with 10.3 nA of
   imbalance and its residual row read 10.271 nA: the state run's extra current had moved from 0
   to 11.1 nA, but the imbalance only from 11.1 to 10.3 nA, and the preset not at all, which the
   solver took for a stall. In a signoff sim run of the same limiter with the follower's drain on
   V_L (uncommitted) the same step moved the imbalance by 1.0 nA, and the next secant step reached
   3.5 nA. Fix: a step that moves the extra current is not a stall.

RF benches near the run time-out
   A clean-clone CI run of commit d69bf03 ended in SIGNOFF FAIL for spec after 2872 s, where the
   same cells had passed in 2532 s on this machine. The printed tail of that run names no item.
   On this machine rf_m15dbm took 1442 to 1503 s a corner, rf_m20dbm 1324 s at ss_cold and
   rf_efficiency 1319 s, within 300 s of the 30-minute limit that signoff sets on a run, and the
   carrier step's final run alone takes 880 to 970 s. A machine 20 % slower runs them out.
   Fix: the four RF benches have a 60-minute limit. Their work by count (cycles, points a cycle
   and solver steps) is unchanged.

Limiter
-------

Detector could not pull the gate low
   The first detector (an nMOS-load amplifier driving a 16 um shunt) never reached unity loop
   gain at ff_hot and 0.1 uA. The shunt's 200 nA of leakage exceeded the clamp current and held
   the gate at 0.03 V, which left the amplifier's output device in triode. Fix: output mirrors
   that swing the gate to within 0.15 V of either rail, so a 3 um shunt suffices and leaks five
   times less.

Clamp held V_L at 0.55 V, then let go
   The 0.1 pF capacitor from V_L to the shunt gate held V_L near 0.55 V for the first
   microsecond of a 0 dBm power-up, and once the reference started the amplifier pulled the gate
   down and could not slew it back, so V_L reached 1.63 V. Fix: a power-up clamp of a pMOS and an
   nMOS diode mirrored 1:10 into the shunt, switched out by a hold node that IB drains.

V_L follows the reference's overshoot
   At a fast power-up the reference's start-up turns every mirror fully on, VREF reaches about
   1.2 V and settles only after about 200 us, and the regulated clamp (3 VREF) follows it to 2.8 to
   3.5 V. The reference's start-up is now bounded (see below). Open: rf_0dbm_powerup must be
   rerun with it.

Shunt left on in test mode
   With HKOFF the amplifier stops and the capacitor leaves the gate high, so the shunt drew 77 uA
   at tt. Fix: an nMOS on HKOFF pulls the gate down.

Clamp at the idle-current point
   With the clamp at 1.18 V at light current, the idle-current bench, which holds V_L at 1.2 V,
   measured 16 uA of clamp current at tt. Fix: the divider-side input device is 2.5 times wider,
   which puts the clamp at 1.25 to 1.29 V over 0.1 to 300 uA at tt (idle current 114 nA). At
   ff_hot the loop gain at 0.1 uA of clamp current then stays below unity.

Loop bench below the load
   The Norton current of the loop bench was set below the load, which drove V_L to -0.11 V and
   gave a false figure at 0.1 uA. Fix: the Norton current is solved for the clamp voltage.

Power-up clamp drew microamps before the reference started
   With the clamp held on, its diode pair conducted in weak inversion, and the shunt carried
   0.3 uA at 0.52 V (tt), 0.65 V (ss_cold) and 0.36 V (ff_hot), at or below the reference's start
   (0.52 V at tt). A tag powering up on a weak carrier (1.8 uA at -20 dBm) could stall there. A
   longer diode stack does not help, because its knee moves by about 0.15 V per device between
   ss_cold and ff_hot, so no stack stays below 0.3 uA up to 0.8 V and still reaches 50 uA by
   1.40 V at every corner. Fix: a detector on its own long stack, powered through the clamp
   switch, holds the diode node low below its trip and switches the diode pair in above it. The
   trip is set against two loads, one on TOP and one on TOP/3, whose corner drifts partly cancel,
   which puts it at 0.85 V (ff_hot) to 1.20 V (ss_cold).

Clamp released while VREF was still rising
   In rf_0dbm_powerup the reference's bounded start-up drove IB to several times its final value,
   so HOLD fell within 1 us and the clamp opened at 2.1 us with VREF at 0.20 V. The amplifier
   then regulated V_L toward 3 VREF and drove the shunt gate to 0.5 V. V_L fell from 1.18 V to
   0.62 V by 5 us with RST_N low. From 2.5 us on, the gate stayed at 0.50 V, held by the 0.1 pF
   capacitor, while VREF rose by only 15 mV/us, so V_L was still falling at 5 us. Whether it
   recovers was not shown, because a 20 us run did not finish in time. Fix: HOLD's drain
   runs through an nMOS on VREF in weak inversion, so the clamp opens only once VREF is near its
   final value. Later changed: the drain waits for RST_N (below).

Hold node stays low on a slow ramp
   On a 2 ms ramp of V_L, CH injects 65 fA into HOLD, less than the leakage there, so HOLD
   stays below 60 mV and the power-up clamp is open from the start. The draw on that ramp is not
   the clamp's. At tt, CF pumps the same 65 fA into the unbiased shunt gate, which has only
   leakage to VSS, and the shunt drew 5.4 uA at 0.50 V. At ss_cold the amplifier drives the gate up while
   VREF still lags V_L/3, and the shunt drew 120 uA between 0.70 and 0.76 V. Open. A keeper on
   HOLD (an off pMOS, a pMOS on the divider, or a latch on RELEASE) either lost to leakage at tt
   or never let go at ff_hot. A detector on V_L that pulls the gate low drew 0.5 uA or more once
   tripped at 1.2 V. A bleed from the gate on V_L/6 held it at tt but took the amplifier's
   output current in regulation, so the loop bench found no unity-gain crossing at most clamp
   currents. Fix: a pMOS on RST_N holds the amplifier's pull-up mirror off while reset is
   asserted, and HOLD's drain waits for RST_N, so the power-up clamp hands over only once the
   amplifier works. On the 2 ms ramp of the whole circuit the largest draw below 1.1 V is now
   0.16 uA at tt and 0.29 uA at ff_hot (scratch ramp deck, schematic).

Shunt pulse at the reset release
   At ss_cold the shunt still draws up to 7.5 uA for about 2 us where RST_N rises (0.87 V) on
   the 2 ms ramp, 8 pC in all, which would be 0.4 V on the 20 pF reservoir if the carrier gave
   nothing meanwhile. Open: not yet run under RF.

Detector gate on the clamp divider
   The detector's second load first had its gate on DIV, which cost the regulated loop 2.7 deg
   of phase margin at 0.1 uA (73.5 deg at tt). Fix: a divider of three minimum pMOS diodes on
   TOP gives TOP/3 to that load, and it is off once the clamp opens.

Floating detector stalled the loop bench
   Once the clamp opened, TOP and the whole detector floated. At ss_cold and 100 uA the loop
   bench's operating point then failed by Newton, gmin and source stepping, and the transient
   fallback left the cell unpowered behind the loop-break inductor (clamp_v 1.51 V, no margin).
   Fix: an nMOS on RELEASE grounds TOP once the clamp opens.

Loop bench modelled an earlier chain
   benches/limiter_loop.sp took the chain as 64 kohm on the -15 dBm line and 25 kohm at 0 dBm,
   where the chain's own line is now 0.4 to 0.8 Mohm. The 64 kohm pole at 124 kHz gave the loop
   about 25 deg that the chain does not, so the row read 49.3 deg at tt. With the chain's line
   taken at the corner (limiter_loop.py, on the cells of f5087c8) the margin was 26.3 deg at
   0.3 uA at tt, and in a scratch deck of the same loop 27.8 deg at ss_cold and 30.3 deg at
   ff_hot, at 0.3 to 1 uA. There the reservoir is an integrator at the crossover, and the
   amplifier's zero (its gm over CF) lay above the crossover. Fix: CF 0.8 pF (below).

0 dBm arriving below the clamp passed 1.45 V
   When the carrier fell to -20 dBm for 1 or 3 us and then rose to 0 dBm in 20 cycles, V_L rose
   at about 2.8 V/us from 1.0 to 1.15 V. The amplifier had pulled G down to 0.1 to 0.5 V during
   the gap, CF (0.1 pF against about 20 fF at G) lifted it by only 0.85 of the rise, and the
   mirrors slew it at 80 nA. The shunt reached the chain's 55 uA after V_L had passed 1.45 V
   (carrier_gap in the CI run of 440c34c: 1.514 and 1.489 V at tt, 1.471 and 1.464 V at ss_cold).

   Attempts, in a scratch deck of the reference and the limiter alone on 20 pF, fed by the
   chain's lines as current sources (schematic, nominal devices; it reads 1 to 23 mV above
   carrier_gap):

   - CF 0.4 pF: worst margin 43.8 deg (tt, 0.1 uA), gap peaks up to 1.471 V (tt, 3 us) and
     1.453 V (ss_cold, 1 us).
   - CF 0.8 pF: margin 53.9 deg least, but gap peaks 1.457 V (tt, 1 us) and 1.445 V (ss_cold),
     because G must still rise by about 0.38 V, where CF gives about 0.30 V and the amplifier
     slews G at only 0.1 V/us on 0.8 pF.
   - CF 0.8 pF and 0.1 pF from PD to VSS, so that a fast rise pulls the pull-up mirror's gate
     and M8 drives G with 8 times the displaced current: gap peaks 1.443 V at most, but the
     margin fell to 16.1 deg at tt and 0.5 deg at ss_cold at 0.1 uA. The capacitor adds a pole
     to the amplifier's pull-up path, by hand near 250 kHz at its 5 nA.

   Fix: CF 0.8 pF and a shunt of 40/0.5 um in place of 10/0.5 um. The wider shunt needs only
   about 0.15 V more on G from the -15 dBm clamp to 55 uA, which the coupling of the rise gives.
   The scratch deck gave gap peaks of 1.428 V at most and 55.0 deg least.

0 dBm on a tag settled below its clamp passed 1.45 V
   On a tag that runs below its clamp the amplifier integrates G down to VSS, and the shunt then
   needs 0.6 V more on G to carry the chain's 55 uA. CF lifts G by about 0.95 of the rise of V_L,
   and V_L may rise only 0.23 to 0.3 V. The new carrier_arrival bench (schematic, extracted
   chain's lines) settles the tag for 350 us at -15 dBm with the load that holds V_L at 1.15 V,
   then drops the load as the 0 dBm line arrives in 20 cycles: on the cells of a41fb27 V_L peaked
   at 1.550 V at tt, 1.581 V at ss_cold and 1.478 V at ff_hot. The protection caught V_L only
   above 1.5 V, because RAW, lifted by CFD alone, had reached only 0.3 V on MTS's gate.

   Attempts, in a scratch copy of that deck with V_L held at 1.15 or 1.20 V through 1 kohm until
   the line arrives (schematic; each names the change to the cells of a41fb27):

   - 0.25 and 0.5 pF from PD to VSS alone: 1.540 and 1.524 V at tt from 1.15 V. M8 rests at a
     few nA below the clamp, and its current must grow three decades before it counts.
   - Protection armed earlier, MTS 20/0.5 um: 1.496 V at tt and 1.542 V at ss_cold, and at
     ff_hot its tail drew about 0.2 uA at 1.15 V. With MTS always on it caught V_L at 1.36 V,
     but its tail drew microamps and pulled the held-load tag down to 0.75 V.
   - A floor on G alone: an ideal follower holding G at 0.42 V at tt, where the shunt draws
     51 nA, gave 1.393 V from 1.10 V, and from 1.20 V at 0.45 V (135 nA) it still gave 1.454 V;
     at ss_cold G at 0.39 V (1 nA) gave 1.528 V. A replica floor of 44 nA gave 1.445 and 1.466 V at tt, and
     its 93 nA at 1.2 V would leave little of the 300 nA housekeeping row.
   - A replica floor of about 10 nA and 0.25 pF from PD to VSS: 1.404 V at tt, 1.385 V at
     ss_cold and 1.384 V at ff_hot from 1.15 V, and 1.430 V at tt from 1.20 V. But in test mode
     the follower drew 397 nA at tt (test_mode_dc), since MKG holds G low and the follower
     multiplied its bias by exp((R - G)/nUt). And at ss_cold the -15 dBm power-up released at
     242 us instead of 98 us and missed powerup_m15dbm_settled (2.30 mV). Before IB flows, the
     tail's residual current goes to M8's side and nothing sinks G, so the shunt holds V_L near
     0.65 V until the reference starts; with PD held by the capacitor that stall sat at 0.642 V
     instead of 0.671 V, where the reference starts later.

   - The same with the follower's drain on V_L: met, but the follower supplied all that M4
     sank below the clamp, up to 80 nA, so the housekeeping drew 202 nA at 1.2 V at tt and
     401 nA at 1.15 V at ff_hot (quiescent), against 160 and 353 nA.

   Fix: the replica floor (MWB, MWD, MWR, MWF), with the follower's drain on the pair's tail and
   MWK and MWG pulling its gate down under HKOFF and without IB, and CPD switched to VSS by MWS
   only once the floor has its bias. The -15 dBm power-up along the chain's line then releases
   at 146, 207 and 49 us at tt, ss_cold and ff_hot, against 100, 160 and 45 us on the cells of
   a41fb27 (signoff sim, schematic). Before the reference starts, the amplifier keeps the shunt
   on and V_L stalls near 0.6 V; with CPD in place that stall sits 15 to 20 mV lower (scratch
   runs at tt), where the reference starts later. Every power-up row still holds, but rf_m20dbm at
   tt now takes ten solver steps (1878 s in the CI run of a3dd51a), because its state runs along
   the -20 dBm line still rise at the end of their 300 us.

Reference and power-on reset
----------------------------

Reference start-up latched off
   A current loop whose triode resistor shared the diode's gate had no single operating point
   and settled at zero current. Fix: the triode resistor is biased from VREF.

Start-up current went nowhere
   Start-up current injected into the nMOS gate node never started the loop, because the
   resistor's gate (VREF) stayed at 0 V. Fix: the start-up pulls the pMOS mirror gate, gated by a
   NOR of the ``started`` node and HKOFF.

Release waited on the timer
   Resetting the settle timer while the comparator was low moved the slow-ramp release up by the
   timer's delay. Fix: the timer starts when IB flows and is re-armed by V_L rising.

Reset released at 0.2 V at ff_hot
   The comparator's output could not fall below its tail node (about 0.29 V), which a hot
   fast-corner gate reads as high. Fix: a pMOS second stage with an IB-mirrored load.

Divider current at ff_hot
   A divider of 0.3/4 um devices drew 175 nA at 1.45 V. Fix: 0.15/20 um and 0.15/32 um devices.

Release edge stops ngspice
   The regenerative hysteresis switch on nodes of a few fF stopped the transient with "timestep
   too small" at the release edge (por_ramp and quiescent at tt), also in a path with no feedback.
   Fix: about 24 fF from each decision node to the rail it follows at power-up. Under mismatch a
   few runs still stall, because the divider carries only about 2 pA at ss_cold.

VREF followed V_L
   The drain of the ratio bank followed V_L and the triode-resistor loop amplified it, so VREF
   moved 9% from 1.0 to 1.45 V. Fix: a cascode gated by VREF (2% from 0.55 to 0.9 V).

Reference with a second operating point
   With the triode resistor and the VREF diode both biased from VREF, the loop had no scale of
   its own. A strong kick overshot VREF to 1.15 to 1.30 V for 70 to 117 us, and a bounded kick let
   ff_hot rest at VREF = 0.28 V. Fix: VREF is the difference of an hv and an lv nMOS gate voltage
   at the loop current, and the triode resistor is gated from the hv diode. The loop then crosses
   unity gain once at every corner, and a kick limited by an hv device of L = 30 um leaves VREF
   within 4% of its final value.

Kick current on the supply
   An lv device of L = 100 um with its gate on V_L drew about 150 nA of gate leakage at ff_hot,
   and lv switches that are off leak tens of nA there. Fix: the kick limiter and the HKOFF
   pull-downs of the reference are hv devices.

Follower drain on V_L
   The short VREF follower sat with its drain on V_L, and its DIBL moved VREF by 2.2% from 1.0 to
   1.45 V. Fix: an lv cascode whose gate sits one diode above the hv diode (0.5% at tt).

Newton op of the reference
   From a blank start, an op with gmin and source stepping disabled converges only at ff_hot. With
   the default stepping every corner lands on the single operating point without a nodeset.

Divider ratio moved with temperature
   An nMOS diode divider changes its ratio with temperature and body effect (0.41 at ss_cold, 0.53
   at ff_hot). Fix: six equal pMOS diodes, each in its own well, with equal capacitors across them
   because their current is only pA at ss_cold.

Release before the reference started
   The timer was discharged by IB before VREF existed, and at V_L of 0.2 V the comparator reads
   V_L as good, so some ff_hot samples released at 0.22 V. Partly fixed: the timer sink is gated by
   VREF and re-armed from the comparator. With the present reference and the gates below, the
   ff_hot samples release at 0.85 to 0.88 V.

Release on a reference that was still rising
   On the 1 ms ramp at tt the reference starts only at about 0.56 V, and VREF then takes some
   60 us to rise. The comparator read V_L as good while VREF was still below VL/2, and the 7 us
   timer ran out, so RST_N rose at 0.60 V with VREF at 0.22 to 0.25 V and fell again at 0.64 V.
   Fix: a second comparator holds the timer while VREF is below div4 (4/17 of V_L), and the timer
   sink is IB/3 into 0.2 pF (about 20 us), so the timer advances only while IB is nearly full.

Release on a headroom-limited VREF at ss_cold
   At ss_cold VREF is limited by headroom up to about 0.9 V and rises only about 0.4 V per volt of
   V_L, so a VL/2 tap crossed it at 0.72 V. At ff_hot VREF settles at 0.38 V, which put the VL/2
   threshold at 0.76 V, on the lower limit. Fix: 17 equal diodes with the tap at 8/17, and the
   hysteresis switches short the top three (8/14), so release is at 0.82 to 0.93 V at every corner.

Switch left two divider nodes floating
   A single switch across three diodes left the two inner nodes with no current and no capacitor.
   They sat 1.5 mV above V_L, and these runs stopped with "timestep too small" at the reset edge.
   Fix: one switch per node, each tied to V_L after release.

Divider ratio pulled down by the comparator gate
   The capacitors set the tap on a ramp at ss_cold, where the diodes carry only pA. The gate of
   the comparator input loaded div8, so the tap sat at 0.454 instead of 0.471. Fix: four capacitors
   of 4:2:3:3 units across the diode groups, and 3 x 3 um from V_L to div8 to balance the gate.

Timer held at the tail of its steering pair
   A pair that steered the timer current between VREF and div4 could pull the timer only down to
   its own tail (about 0.2 V), so the timer_done inverter drew 40 nA at tt and 1 uA at ff_hot.
   Fix: a separate comparator gates the timer sink, and RST_N holds the timer on the same sink.

Latch on the timer stopped ngspice
   Holding the timer through timer_done closed a fast loop at the release edge, and 24 of 30
   runs stopped with "timestep too small". Fix: the hold is gated by RST_N and shares the IB/3
   sink, so it adds no current at the edge.

Starved logic released at 0.25 V at ff_hot
   With every gate current-limited on both sides, nMOS leakage at 70 C overcame the capacitors
   that hold the decision nodes below about 0.3 V, and all ff_hot samples released at 0.24 to
   0.26 V. Fix: the asserting side of each gate is a plain device, and only the releasing side
   runs through pbias or an IB mirror, so nothing can release without the reference's bias.

Mirror ratios of long devices
   A 0.5/8 um sink mirrored 0.43 to 0.49 of the 1/4 um IB diode instead of 1/4, because the halo
   implant gives long devices a lower threshold. The timer and tail sizes account for the
   measured ratios.

Edges still stop ngspice under mismatch
   Nine of 30 runs stop with "timestep too small" at about 1.64 ms (tt) and 1.73 ms (ff_hot), where
   RST_N is asserted on the way down, or at the ff_hot release. The bench steps up to 1 us into
   an edge, and the loss of convergence follows the edge's onset, not the divider current. A
   thick-oxide device in the timer path, a latch or a floating node raises the count, and logic
   starved on both sides lowers it to one in 30. The bench ran with ngspice's default step limit
   of tstop/50 (46 us). Fix: a step limit of 0.2 us, which also resolves the release voltage to
   0.3 mV on the 1.2 V/ms ramp. All 30 runs then finish and meet every row.

Reset fell at 0.41 V at ss_cold
   After release the switches moved the tap to 8/14 of V_L, and at ss_cold VREF sags with V_L
   below about 0.9 V (0.381 V at 0.8 V, 0.347 V at 0.7 V, 0.314 V at 0.6 V). Reset therefore
   asserted again only at 0.41 to 0.46 V, and in one sample RST_N followed V_L down. The fall
   must be at 0.65 V or above at every corner (por_fall). The first four attempts kept the
   switched divider and changed only its ratios:

   .. list-table::
      :header-rows: 1

      * - Divider
        - Result
      * - 18 units, 8/18, then 8/16
        - tt release 0.935 to 0.972 V, fall 0.78 to 0.81 V. ss_cold release up to 0.981 V
          (over 0.98 V), fall 0.58 to 0.68 V.
      * - 34 units, 16/34, then 16/33
        - ss_cold release 0.825 to 0.875 V, hysteresis 122 to 150 mV, fall 0.687 to 0.746 V.
          tt hysteresis 78 mV in one sample. Two ff_hot samples stopped with "timestep too
          small" at the fall.
      * - 26 units, 12/26, then 12/25, capacitors 13:1:2:2 with the top one across the
          switched diode
        - tt and ss_cold met (ss_cold fall 0.72 to 0.82 V, tt fall 0.80 to 0.84 V,
          hysteresis at least 105 mV). ff_hot hysteresis 76 mV in two samples, and one or two
          samples stopped with "timestep too small" at the fall. With capacitors that did not
          span the switched diode the hysteresis was lost, because on the ramps the tap
          follows the capacitive ratio.
      * - 22 units, 10/22, then 10/21
        - tt release up to 0.980 V, ff_hot hysteresis 76 mV in one sample, two ss_cold
          samples stopped with "timestep too small".

   A ratio alone cannot meet every corner. At ss_cold the fall tap must stay below about 0.49
   of V_L to cross the sagging VREF above 0.7 V, while at ff_hot it must exceed about 0.52 to
   leave 80 mV below a release of 0.85 V. The switched tap also closes a regenerative loop at
   the edge, which is where the runs stopped.

Separate fall comparator at 12/25
   The switches were removed. A second divider of 25 diodes with its own comparator decides the
   fall at 12/25 of V_L, and the release comparator is alone before release. On sample 1 the
   fall was 0.834 V (tt), 0.782 V (ss_cold) and 0.814 V (ff_hot), but the hysteresis was only
   54, 55 and 39 mV, because the release comparator adds only 40 to 60 mV and the fall
   comparator takes nothing off. No run stopped.

Fall comparator at 13/24 with a headroom replica
   The fall tap moved to 13/24 for hysteresis at tt and ff_hot, and a replica of the
   reference's stack (an hv diode under a 4/1 um lv diode, fed from pbias) asserts reset when
   its current falls below 0.6 of the pbias current. On sample 1 the fall was 0.728 V (tt),
   0.715 V (ff_hot) and 0.643 V (ss_cold), where the replica set it below the limit.

Replica with a weaker lv diode stops ngspice at the fall
   The replica's lv diode became 1/4 um, which raised its trip by about 65 mV. The 22 runs that
   finished met every row: release 0.890 to 0.911 V, fall 0.713 to 0.737 V, hysteresis 161 to
   181 mV (tt); release 0.874 to 0.923 V, fall 0.690 to 0.757 V, hysteresis 166 to 232 mV
   (ss_cold); release 0.852 to 0.889 V, fall 0.697 to 0.733 V, hysteresis 142 to 181 mV (ff_hot).
   Eight of 30 runs stopped with "timestep too small" at the fall edge (3 at tt, 3 at ss_cold, 2
   at ff_hot), so the locked rows were not measured. The likely cause is the loop from good
   through reset back into the good gate, which regenerates once the fall comparator trips.
   The cell therefore still holds the switched divider (8/17, then 8/14), which meets the
   locked rows and misses por_fall at ss_cold (fall 0 to 0.460 V) and in two tt samples
   (0.647 and 0.649 V). The next step is a bounded slew on the state that selects the release
   comparator, in place of reset.

Hold with a bounded slew in place of reset
   Attempt 8 took the cell of the replica attempt and the carrier-step fix (timer capacitor on VSS,
   L = 2 um on the pull-downs of good and on the devices driven from good and reset). The release
   comparator is now selected by hold, RST_N inverted by a gate whose pull-up runs through pbias and
   whose pull-down through an IB mirror, on 48 fF to VSS, so no fast loop closes from good through
   reset. All 30 por_ramp runs finished (10 samples, schematic): release 0.889 to 0.911 V, fall
   0.712 to 0.743 V, hysteresis 158 to 184 mV (tt); release 0.878 to 0.929 V, fall 0.685 to 0.759 V,
   hysteresis 169 to 229 mV (ss_cold); release 0.852 to 0.888 V, fall 0.696 to 0.733 V, hysteresis
   133 to 182 mV (ff_hot). In ff_hot sample 3 the 2 V/us ramp never released, because room_low
   rested at 0.121 V and the pull-down of good on room_low (M80 in that cell, L = 2 um) sank the
   whole pbias-limited pull-up of good, which stayed at 0.075 V.

Short pull-down on the replica's output left good low at ff_hot
   Attempt 9 put the capacitor of room_low on VSS, so that a carrier step cannot lift it, and the
   pull-down of good on room_low back to L = 0.5 um. In por_ramp (10 samples, schematic) every run
   finished. tt was unchanged (release 0.889 to 0.911 V, fall 0.712 to 0.743 V, hysteresis 158 to
   184 mV), and ss_cold gave release 0.857 to 0.921 V, fall 0.688 to 0.760 V and hysteresis 151 to
   226 mV. At ff_hot release was 0.852 to 0.889 V, fall 0.696 to 0.733 V and hysteresis 133 to
   182 mV, but three samples never released: sample 3 on the 2 V/us ramp as before, and samples 4
   and 6 on the 0.2 V/us ramp, where good stopped at 1.03 V with V_L at 1.45 V, so the timer's
   pull-up held the timer high. At ff_hot the IB diode has only about 0.09 V of gate drive, so a
   pull-down with room_low at 0.06 to 0.12 V on its gate carries as much as the pbias-limited
   pull-up of good. room_low needs a stage that pulls it fully to VSS before it drives good. The
   cell therefore keeps the switched divider.

Reset too slow for the brown-out
   In the brownout bench V_L falls at about 0.1 V/us (2 uA on 20 pF). With the cell of attempt 8 at
   tt (schematic) VREF held at 0.39 V, and fall13 crossed it at a V_L of 0.72 V, but fall_compare
   was then only 18 mV below V_L at 0.67 V and 118 mV below at 0.47 V. The second stage never turned
   on, and RST_N followed V_L to 0 V, as it did at ss_cold. The comparator's tail (IB/2) must also
   discharge the 24 fF of that node, which sits on VSS, to follow V_L, and its subthreshold pair
   needs about 0.1 V of overdrive. A fall at 0.65 V or above needs the fall path to answer within
   about 0.6 us of its threshold at this rate, which stages biased at a few nA with 24 fF on each
   node cannot do, whatever the static threshold.

Reset fell in a carrier step at ff_hot
   rf_m15dbm at ff_hot (extracted multiplier) showed RST_N falling when the 0 dBm carrier was
   switched onto the settled tag. A scratch deck of junrect_housekeeping on 20 pF, switched in
   22 ns from the -15 dBm line (1.55 V behind 64 kohm, 2 uA) to the 0 dBm line (3.0 V behind
   25 kohm), repeated it at ff_hot (schematic). V_L rose from 1.20 to 1.41 V in 0.11 us, C6 lifted
   the timer to 0.19 V against its IB/3 sink, timer_done fell to 0.74 V and M54 pulled reset high,
   so RST_N was low from 0.11 to 6.3 us after the edge. Reset did not stay asserted, because M47
   kept the timer's sink on once RST_N fell.

Timer on VSS alone
   With C6 on VSS the timer stayed below 25 mV, but RST_N still fell to 0.75 V at the peak of V_L
   (same deck, ff_hot), below V_L/2 + 0.1 V. C9 lifted reset by 0.17 V and C8 lifted low by 0.14 V,
   while good, pulled up only through pbias, fell to 1.11 V as V_L reached 1.41 V.

Capacitor on pbias held RST_N up after V_L collapsed
   96 fF from pbias to VSS made the limited pull-ups follow a fast rise. With C6 on VSS and M60
   2 um long, RST_N stayed at 1.19 V through the step (same deck, ff_hot) and above V_L/2 + 0.1 V
   up to a line of 3.5 V behind 20 kohm. On the falling ramp of por_ramp at ss_cold, though, it
   held pbias at 0 V where it had gone to -0.07 V, so in sample 5, where reset never asserts
   (por_fall), RST_N kept 0.12 V after V_L reached 0 and the fall measure found nothing, which left
   every por row unmeasured. Fix: no capacitor on pbias. C6 is on VSS, where M46 charges the timer
   while good is low, and the plain devices whose gates a step moves are 2 um long (M42 on low, M53
   on good, M60 on reset). RST_N then stays at 1.148 V or above through the step in rf_m15dbm at
   ff_hot. In the scratch deck on that bench's own lines it stays high up to a 0 dBm line of 24.3 V
   behind 250 kohm (peak V_L 1.449 V). With only M60 lengthened it failed already at 300 kohm. The
   slower assertion moves the fall in por_ramp (10 samples, schematic) by -1.0 to -1.4 mV at tt and
   ff_hot and by up to +2.2 mV at ss_cold, and the fall in brownout at ff_hot from 0.451 to
   0.436 V.

Release during the reference's start-up at ff, 0 C and 1.0 V (open)
   At this crossing the reference starts only near a V_L of 0.45 V, while the fast, cold
   comparator reads V_L as good from 0.38 V against a VREF of 0.08 V, so M46 stops charging the
   timer at 0.36 V. Once VREF passes div4 at 0.46 V the timer runs out in about 25 us, before VREF
   reaches 8/17 of V_L, and por_ramp (fast_cold_low crossing, schematic, 10 samples) releases at
   0.473 to 0.500 V with VREF at 0.18 to 0.23 V and falls again at 0.491 to 0.519 V.

Timer re-armed while VREF is out of range
   Attempt 1 added a pMOS on vref_ok that charges the timer until VREF passes div4, so that the
   timer starts from V_L once the reference is up. In a scratch deck of the reference and POR on
   the 1 ms ramp (fast_cold_low, schematic, nominal) the timer still ran out within 35 us of
   vref_ok, and RST_N rose at 0.495 V.

Re-arm with twice the timer capacitor fought the hold at ff_hot
   Attempt 2 kept the re-arm and gave C6 a second 12 um plate (about 40 us). por_ramp (10 samples,
   schematic) met every locked row at fast_cold_low (release 0.810 to 0.886 V, hysteresis 134 to
   210 mV), tt (release 0.908 to 0.936 V) and ss_cold (release 0.877 to 0.941 V). At ff_hot,
   though, VREF reads below div4 once the switches set 4/14 and V_L passes about 1.36 V, so the
   re-arm charged the timer against the hold of M48 and all 10 runs stopped with "timestep too
   small".

Re-arm cut off by RST_N or by timer_done
   A pMOS on RST_N in series with the re-arm (attempt 3) did not help, because the switches close
   before the pbias-limited RST_N rises: on the 2 V/us ramp at ff_hot the timer was re-armed at
   every release edge and RST_N never rose (scratch deck, nominal). With the series pMOS on
   timer_done in its place, 9 of 10 ff_hot runs finished, but sample 7 stopped at a V_L of 1.38 V,
   where vref_ok fell and the floating node between the two devices discharged into the timer.
   With the two devices swapped and 4 x 4 um from that node to V_L, 7 of 10 stopped at the
   2 V/us release edge. The cell keeps the timer of the sign-off corners. A re-arm needs a VREF
   check that does not move with the switched divider, because 4/14 of V_L exceeds VREF at ff_hot.

Reset fell when V_L rose fast from below the clamp
   The carrier_gap bench powers the housekeeping up along the chain's -15 dBm line with 2 uA,
   drops to the -20 dBm line for 1, 3 or 6 us and brings the 0 dBm line in over 20 cycles. With
   the earlier cell (signoff sim, schematic, nominal devices) RST_N fell for 20 to 40 us after
   the rise at tt and ss_cold after the 3 us gap (V_L 1.010 and 0.935 V when 0 dBm arrived) and
   at ff_hot after every gap (1.116, 1.049 and 0.969 V). At tt after 3 us, 0.2 us into the rise
   V_L was 1.48 V and good 0.74 V: C8 lifted low, compare lagged V_L on its mirror current so
   that M31 pulled low further up, and good lagged on its pbias-limited pull-up. M46 then charged
   the timer to V_L, and reset stayed up until the timer ran down through its IB/3 sink. Each
   decision node's capacitor sits on the rail that keeps reset asserted at power-up, so a fast
   rise from the released state looks like a power-up to the logic. The earlier fix (timer on
   VSS, 2 um pull-downs) held only for the 0.2 V rise from the clamp.

Whole cell on a filtered supply
   Attempt 1 fed the whole POR from V_L through 1 Mohm of rhigh with 1 pF of cap_cmim. In a
   scratch deck of carrier_gap (schematic, nominal) RST_N stayed high at every corner, but the
   cell's own current (about 30 nA at tt and 80 nA at ff_hot) dropped 30 to 61 mV across the
   resistor, which moved both thresholds with that current.

Logic alone on the filtered supply
   Attempt 2 kept the divider and both comparators on V_L and moved only the stages after them to
   the filtered supply. In por_ramp (10 samples, schematic) tt and ss_cold met every locked row,
   but 6 of 10 ff_hot runs stopped with "timestep too small" near a V_L of 1.38 V, where 4/14 of
   V_L passes VREF and the VREF check's stages on the filtered supply switch. With an ideal
   resistor in place of rhigh the run stopped at the same point. In carrier_gap at ff_hot RST_N
   still fell after the 3 and 6 us gaps (least RST_N less V_L/2 of 0.085 and -0.359 V), because
   the gates of M18 to M20 coupled reset up by about 0.2 V and M60 conducts there at 70 C.

   Fix: the stages from M31 through good, the timer and reset to RST_N run on vl_filtered (R1,
   1 Mohm of rhigh, and C18, 1 pF), which follows V_L over about 1 us. The divider, both
   comparators and the VREF check stay on V_L, where the check only gates the timer's sink, which
   RST_N holds after release. M18 to M20 take their gate from their own inverter on RST_N (M62,
   M63), so their coupling no longer reaches reset (22 mV at ff_hot after the 6 us gap, against
   0.18 V). In signoff sim (schematic) carrier_gap held RST_N after every gap at every corner,
   at least 0.25 V above V_L/2 from the gap on wherever the row judges it, and also after the
   6 us gaps at tt and ss_cold, where V_L fell below 0.90 V. por_ramp ran all 30 samples with
   release 0.813 to 0.916 V and hysteresis 177 mV or more. Its fall is unchanged (0.645 to
   0.687 V at tt).

RST_N rose again below 0.3 V on the falling ramp
   With the logic on vl_filtered, make reset-curve at tt (schematic, nominal) showed RST_N
   following V_L again from 0.29 V down to 0.19 V, above V_L/2 + 0.1 V. There IB and VREF fade,
   M31 can no longer hold low against its IB sink, good rises and the timer runs out. The earlier
   cell did the same only below 0.19 V, where RST_N stayed under V_L/2 + 0.1 V. M31's source now
   sits a few mV below V_L, which moved the collapse up. Fix: M31 is 1 um wide, which in the same
   scratch run held low up and RST_N at 0 V down to a V_L of 0.14 V.

Sink, mux and test interface
----------------------------

Efficiency bench left three chain outputs open
   In test mode testif's pull-downs are off, because the powered scan chain drives the bit nets.
   rf_test drove only the five code bits, so mux_sel, mux_en and hk_bit floated near 0.6 V, and
   the V_L-powered inverters behind them drew 2.9 uA from V_L. Fix: the bench drives all eight
   chain outputs through 1 kohm.

Plain long mirror drifted with V_L
   One mirror device of L = 4 to 64 um drifted +6 to +16% from 0.3 to 1.2 V (DIBL). Fix: a
   self-cascode unit, a long bottom device under a wide short top device.

Gate leakage of a long mirror
   A 1/80 um bottom device at 0.42 V of gate drive leaked enough gate current to pull every code
   2 to 4% low. Fix: 4/40 um in weak inversion (about 0.27 V), keeping 160 um2 for matching.

Thin-oxide switches leaked at code 0
   Thin-oxide sink switches leaked 3.6 nA at code 0 at tt and about 3 nA each at ff_hot. Fix:
   thick-oxide sg13_hv_nmos switches, 0.15 nA in total at ff_hot.

Pull-downs drew gate current from V_L
   Thin-oxide pull-downs with their gates on V_L leaked 20 nA from V_L at tt, and the inverters
   of the mux and the test interface 17.5 and 9.8 nA at ff_hot. Fix: thick-oxide devices wherever
   the gate is on V_L or the input is at VDDT level (1.5 and 2.7 nA at ff_hot).

Follower offset
   A 1/4 um mirror gave -4.4 to -5.1 mV of offset (DIBL), and a larger tail +50 to +97 mV at
   ff_hot. Fix: a 1/20 um mirror with a tail of twice the unit current.

Power management without state
------------------------------

These runs are schematic scratch decks of the reference, POR and limiter on a reservoir of 20 pF,
fed by a Thevenin line (3.0 V behind 25 kohm for 0 dBm, 1.55 V behind 64 kohm for -15 dBm) or by
2 uA, and the clamp_dc and limiter_loop benches, at tt, ss_cold and ff_hot.

One-pair protection drew the -15 dBm surplus
   A thick-oxide against thin-oxide pair with its gates on V_L and 2/3 V_L holds its threshold
   within about 20 mV over the corners, but its current rises only a decade per 260 mV, so a
   clamp of 60 uA at 1.40 V draws 17 uA at 1.2 V. Fix: the protection fades once the regulated
   loop is in control, and a second pair in series multiplies the first (about 130 mV a decade).

Divider lag pinned the protection at ss_cold
   The 0.5/4 um divider carries pA at ss_cold, so on a 0 dBm edge its 2/3 tap lagged and the
   protection held V_L at 1.06 V for microseconds. Fix: equal cap_cmim across the divider groups.

Fade keyed to IB came too early
   IB flows early in the reference's start, while VREF is still near 0.1 V. With the protection
   faded there, the loop regulated to 3 VREF and the 0 dBm power-up overshot to 1.95 V. A gate on
   VREF alone faded at VREF of 0.08 to 0.22 V, depending on the corner. Fix: a comparator of DIV
   against VREF with a 6:1 pair, biased from IB, fades the protection only while V_L is below
   3 VREF plus about 60 mV, and brings it back above that.

Amplifier held off by the protection locked V_L high
   With the shunt gate held low whenever the protection was on, a 0 dBm power-up stayed at the
   protection's level of 1.47 to 1.49 V after the reference had started. Fix: the gate hold is
   keyed to the absence of IB alone (RAWG), so the loop runs whenever its bias does.

Gate hold pulled low by a carrier step
   A 24 fF capacitor from V_L to RAWG lifted it on a 0 dBm step at ff_hot, the gate hold switched
   on and V_L reached 1.72 V with reset asserted. Fix: 6 fF, and RAWG is held down by 4 IB.

Output mirrors with a large gate area
   An 8/4 um output mirror under a 1/4 um diode carried 24 times the diode's current, because its
   gate tunnelling added to the drain current, and the loop regulated at 1.36 V. Fix: 2/1 um.

Weak feed stalled below the release
   With a 2 uA feed and no IB yet, the shunt gate floated up through CF, RAWG stayed low, and
   V_L sat at 0.62 to 0.72 V for 20 us. A switched hand-over (two inverters driving the
   protection's tail switch) rang against the capacitor on RAW, and samples of clamp_dc at tt and
   ss_cold stopped with "timestep too small". Fix: the tail switch follows RAW itself, so the
   hand-over is gradual.

Long pull-up for the gate hold cost the leakage budget
   A 0.15/80 um pMOS pull-up on RAWG drew 40 to 70 nA while IB flowed, and quiescent_ff_hot rose
   to 532 nA. Fix: a subthreshold pull-up from the divider (0.3/2 um, gate on N1), which the 6 fF
   capacitor helps on fast edges.

Output mirror of 4 lowered the regulated level
   With 1/1 um output mirrors the loop regulated at 1.19 V at tt, so the quiescent bench at 1.2 V
   read 5.7 uA of shunt current. Fix: 2/1 um (regulation at 1.21 V at tt).

Loop bench operating points
   The loop bench takes VREF and IB from the reference cell, which has a second solution at zero
   current. With hints on the reference alone, Newton went to NaN within its first two iterations
   at ss_cold, because the amplifier's nodes started far from their solution, and dynamic gmin
   stepping then failed in its last step, where the diagonal gmin is taken away. ngspice fell back
   to a pseudo-transient that landed in the zero state (nine fallbacks in one run). A higher
   iteration limit alone (200, 300, 500) left zero to two fallbacks with no trend, and so did
   gshunt or a lower abstol. Fix: hints on the amplifier's eight nodes at 0.1 uA of each corner,
   so nearly every op on the -15 dBm line converges by Newton, and 500 iterations for the gmin
   steps of the 0 dBm line. limiter_loop at ss_cold then runs without a fallback and gives
   60.4 deg (tt 49.4 deg). At the crossing of ss with bcs passives, which takes the tt hints,
   two ops at 30 uA still fell back on the cell of attempt 1 below, so that crossing was not
   measured.

Loop bench hints near the 0 dBm ops
   Re-reading the deck with each op's solution as the next op's hints (alterparam and reset)
   made every op converge by Newton, and so did a fixed hint on G midway between its 0.1 and
   100 uA values. In both, the AC analysis that followed gave loop gains of about 1e10 at 1 GHz
   at 10 to 100 uA, and 81 instead of 86 deg at 0.1 uA at ss_cold, although a dump of every node
   showed the same op (scratch decks). Fix: the hint on G stays at its 0.1 uA value, where the
   margins equal those of runs that reach every op by gmin stepping, and the margin script
   fails a loop gain that is not below unity at the top frequency. The Norton steps now start
   above the clamp and take the whole shunt error, because from below at 0.7 of it the 0.1 uA
   point at tt ended at 80 nA.

Loop open at 0.1 uA at ff_hot (attempt 1)
   With 0.1 uA in the shunts the loop gain at ff_hot stays at 0.68 (limiter_loop, ff_hot,
   schematic). G sits at 0.34 V, where the thin-oxide M4 (2/1 um) has 63 nS of output
   conductance, 35 times that of M8, so the amplifier gives only 8 from V_L to G, and the faded
   protection shunt carries 76 nA of the 0.1 uA. Attempt 1 made M3 and M4 thick oxide, M4 3.5/1 um
   to keep the clamp level, with CF at 0.2 pF. The loop gain at 0.1 uA was then 1.6 at ff_hot, and
   the worst margin 59.0 deg at ff_hot, 71.6 deg at ss_cold and 61.6 deg at tt. clamp_dc,
   quiescent, the power-up benches and brownout held (1.111 V at least at 0.1 uA, 1.308 V at most,
   163 and 403 nA, 0 dBm peak 1.191 to 1.300 V).

   rf_m15dbm at ff_hot (schematic cells, extracted multiplier) on that limiter gave V_L of
   1.189 V with reset released and a carrier-step peak of 1.382 V, but a residual of 17.9 nA
   against 10 nA, a row met before. Its solver run at the same V_L had measured -0.8 nA. In both
   runs V_L rose 4 mV from the DC preset over the first 400 cycles and still moved by about 0.1 mV
   over the measured 100 cycles. The cause was not settled: the shunt gate taking up the carrier's
   ripple through CF, or a preset about 0.4 uA off the chain's current that the solver accepted
   after one step, as its run files suggest. The cell therefore keeps the thin-oxide mirror and the 0.1 pF CF, and attempt 2 below gives the
   loop its gain by taking the faded protection's current out of the light clamp instead.

Thin-oxide M4 made longer
   While attempt 1 was designed, in scratch runs of limiter_loop (schematic, ff_hot), M4 at
   2.45/2 um and 3.2/4 um kept the clamp level within 10 mV but reached a loop gain of only 0.97 and 1.15 at 0.1 uA, because the
   thin-oxide device still had 38 nS at 4 um. Not used.

Cascode on M4 from the divider
   An nMOS cascode on M4 with its gate on N5 (V_L/6) gave a loop gain of 5.4 at 0.1 uA at ff_hot,
   but at ss_cold it left M4 in triode, V_L fell by 60 mV at 30 uA, and 35 of the bench's 42 ops
   fell back to the pseudo-transient (scratch runs, schematic). Not used.

Thick-oxide M4 with the 0.1 pF CF
   Without the larger CF, the thick-oxide mirror gave 41.0 deg at 1 uA at ff_hot and 40.6 deg at
   tt, because the higher gain puts the gate pole further below the crossing (scratch runs,
   schematic). With 0.2 pF the zero that CF makes with the amplifier's transconductance lies at
   half the frequency, which restores the phase at the 1 uA crossing.

Faded protection took the light clamp (attempt 2)
   At 0.1 uA at ff_hot the faded protection still drew 71 nA and left MS 38 nA (op of the loop
   bench, ff_hot, schematic scratch run). The thin-oxide MTS passes 29 nA with RAW at 36 mV, and
   the 1.3 nA that reaches GP through the two stages is multiplied 50 times by MSP. A thick-oxide
   MTS alone cut the tail to 5 pA, but the pMOS mirrors still leaked 0.75 nA into GP, MSP drew
   40 nA and the loop gain stayed at 0.82. Fix: MFG (0.5/2 um), a copy of the comparator's FA
   diode, holds GP low while the loop is in control, and the amplifier and CF stay as they were.
   MSP then draws 47 pA and G sits at 0.376 V, and the loop gain at 0.1 uA is 1.35 with 131.5 deg.
   The worst margins are 49.3 deg at tt, 60.4 deg at ss_cold and 50.4 deg at ff_hot, all at
   1 uA (limiter_loop, schematic).

   clamp_dc with 10 samples gives 1.163 V at least at 0.1 uA (ff_hot) and 1.297 V at most (tt).
   quiescent is 160 nA at tt and quiescent_ff_hot 353 nA. The power-up rows hold (0 dBm peak
   1.220 to 1.306 V), and brownout misses only its reset fall, as before (0.451 V at ff_hot, no
   fall at tt and ss_cold, re-entry peak 1.297 V at ff_hot). rf_m15dbm (schematic cells,
   extracted multiplier) gives a residual of 0.2 nA at ff_hot and 4.4 nA at tt, at V_L of 1.202
   and 1.240 V, with carrier-step peaks of 1.399 and 1.446 V, and 2.7 nA at ss_cold (1.208 V,
   peak 1.420 V). At ff_hot its final run still rises 2 mV from the preset over the first 400
   cycles, but it is flat over the measured 100. rf_0dbm gives 8.7 nA at tt and 1.7 nA at ff_hot,
   with V_L at most 1.255 V.

Power-up benches
----------------

These are signoff sim runs of the power-up benches and rf_m15dbm on the cells before the present
limiter, at tt.

Power-up stopped where the clamp tripped
   The state run at the match input and the power-up deck at VL stopped with "timestep too
   small" at about 9 to 10 us, where the old clamp tripped, at steps of 0.1 us. Fix: steps of
   50 ns, and a rerun at 20 ns wherever ngspice stops this way.

Constant load pulled V_L below ground
   A constant current load drove V_L to -0.29 V in the brown-out and to -0.11 V at -20 dBm and
   ss_cold. Fix: in the power-up decks the load fades out below 0.1 V, as the tag's logic draws
   nothing without a supply.

Line turned off behind a resistor drained V_L
   A chain's line modelled as a source behind a resistor discharged V_L once its source fell,
   where the chain's diodes block. Fix: in the brown-out each line is a current source scaled by
   the carrier's envelope.

RF power-up release counted three edges
   make powerup-rf at tt (commit 88c9903, extracted multiplier) printed released = 0, although
   RST_N rose at 75.25 us and stayed high to the end of the run. V_L's 1 mV of RF ripple moved the
   threshold V_L/2 + 0.1 V while RST_N rose through it at about 0.3 mV a cycle, so the raw waveform
   crossed it as a rise, a fall and a rise within 1 ns. Fix: the bench judges the release on cycle
   means of V_L and RST_N, and make powerup-rf-figures measures the saved waveforms again.

RF power-up window ended before the release at ss_cold
   make powerup-rf at ss_cold (commit 88c9903, 73,200 cycles, extracted multiplier) ended at 80 us
   with V_L settled at 1.204 V and reset not yet released. The window had been set from a short
   trial at tt, where reset released at 75 us. powerup_m15dbm along the chain's line releases at
   98 us at ss_cold. Fix: 128,100 cycles (140 us). The longer run has not been made.

RF power-up at ff_hot peaked in its last 5 % (open)
   make powerup-rf at ff_hot (same run) released at 45.6 us, and V_L settled at 1.200 V, within
   0.00003 mV over the last 100 cycles. It still approached the clamp from below by microvolts,
   so its highest cycle mean lay at the end and the run failed its rule. Whether the longer window
   passes is not known, because it has not been run.

Multiplier layout
-----------------

These are runs of the extracted multiplier (signoff extract and signoff sim).

Match detuned by the extracted chain
   The extracted multiplier loads RF with about 0.23 pF against the schematic's 0.134 pF, mostly
   its stage nodes' capacitance seen through the coupling plates, so behind the match chosen for
   the schematic rf_m15dbm at tt found V_L at -0.25 V. A compact layout halved the RF tree's own
   capacitance to 23.5 fF. Fix: the match is chosen again for the extracted chain (123.5 nH and
   15 fF, doc/records/sizing.txt).

No conjugate match for the extracted chain
   The extracted chain's 228 fF is above the 144 fF that a series-L, shunt-C conjugate match
   needs for a 16 to 18 kohm chain, so the model's match search raised an error. Fix: the model
   resonates the node and picks the inductor and shunt from candidates for the highest RF voltage.

Chain measurement not settled
   At 0.55 V of drive the chain's output current was 2.085 uA after 400 cycles and 2.303 uA after
   800. Fix: the chain-input script runs 1000 cycles. The -20 dBm lines still do not settle in
   1000 cycles from k/8 presets (open).

Loss conductance of the schematic chain
   The 44 uS of loss taken from a schematic run does not appear on the extracted chain (0 within
   1 uS). Fix: the model uses the value measured on the extracted chain.

RF bench could not read the extracted multiplier
   The extracted netlist gives l= before w= with a unit suffix, and four finger devices, two with
   drain and source swapped. Fix: sizes are parsed by name and the fingers' currents are summed
   (PSP reports ids in the direction of the channel current whichever side is named drain).

Kit DRC deck misses wide-line spacing
   The kit's deck flagged none of a 0.20 um Metal1 gap, a 0.5 um gap between Metal3 lines wider
   than 10 um, or a 4 um TopMetal2 gap, because its check of each metal against its own wide part
   is shielded. The project's kit-rule script checks without shielding and catches all three,
   and the layout fault of coupling plates 0.5 um apart.

Measure window ended at 1 ps
   In the test-carrier deck, ``meas ... to=1u`` ended the window at 1e-12 s. Fix: exponent
   notation (``10e-6``).

Scan chain
----------

Flow slack printed as zero
   The first scan_flow run printed setup and hold slack of 0.000 ns at both Liberty corners,
   because ``sta::worst_slack_cmd`` returns seconds and the script formatted them as nanoseconds.
   Fix: the timing script reads ``worst_slack -max`` and ``-min``, which are in the SDC's units,
   and the routed design then showed 78.956 ns setup and 0.199 ns hold slack (scan_flow, tt).

Test mode
---------

These are scratch runs of the test-mode clamp alone (schematic devices, VDDT through 10 to 100
ohm, hk_off set), as DC sweeps and as a stepped DC feed into 20 pF, and signoff sim runs of
test_mode_dc.

Replica stacks moved the threshold by 220 mV
   The first clamp compared a two-device thick-oxide stack on V_L with a replica of it on VDDT.
   The scratch DC sweep put the onset at 1.235 V at ss_cold and 1.455 V at ff_hot, because the
   stacks reach moderate inversion at ff_hot, where their slope nearly doubles and so does the
   offset set by the width ratio. Fix: a differential pair of V_L against VDDT with its tail from
   VDDT, whose balance lies nUt ln 12 above VDDT at every corner.

Thick-oxide excess mirror left the pair in triode
   With a thick-oxide pMOS diode taking the excess current, the pair's drain sat 0.7 V below VDDT
   and met its source at ss_cold, so the scratch DC sweep reached only 7 uA by 1.6 V there. Fix: a
   thin-oxide pMOS mirror, with a small thick-oxide sink on the shunt gate that takes its leakage
   at ff_hot.

Clamp oscillated at light current
   With mirrors of 8 and 96 and a 0.65 uA tail, the scratch DC feed at tt oscillated with 40 and
   47 mV peak to peak at 2 and 5 uA. At light clamp current the shunt-gate diode carried about
   20 nA into the 48 um2 gate of the shunt, and that pole fell well below the loop's crossover. Fix:
   mirrors of 3 and 12 with a tail of eight bias units (about 5 uA from VDDT), which the scratch
   feed shows settled at every step from 0.15 to 50 uA at the three corners.

Residual on V_L above 5 nA at tt (open)
   test_mode_dc at tt (schematic) finds 3.5 to 8.5 nA drawn from V_L besides the meter with
   hk_off, rising with V_L. A scratch copy of that deck with each block's VL pin behind its own
   0 V source gives, at 1.2 V, 4.6 nA in the limiter, 2.0 nA in the POR, 0.9 nA in the test
   interface (HKOFF into thin-oxide gates), 0.8 nA in the reference and 0.2 nA in the mux. The
   test clamp adds 0.3 pA. Fix: with HKOFF high a thin-oxide pMOS switch opens the supply of the
   whole POR and of the limiter's bias, amplifier, divider and protection mirrors, a second one
   opens the reference's follower, and the POR's and the reference's HKOFF pull-downs are thick
   oxide. test_mode_dc then finds at most 1.57 nA at tt (schematic). The POR's part and then the
   limiter's and the reference's were taken back (below), so the cells keep their earlier form and
   test_mode_dc at tt finds 8.53 nA again.

POR supply switch released reset early at ff with wcs passives
   With the POR's supply switch and thick-oxide pull-downs, por_ramp at ff with wcs passives
   (crossing, schematic, nominal) released at 0.342 V and did not hold reset from zero, where the
   cell before released at 0.869 V. Scratch runs placed the cause in the POR's change: with M61
   back to thin oxide and the earlier reference it passed again, but not with the reference's own
   switch as well. Fix: the POR keeps its earlier form, the limiter and the reference keep their
   switches, and test_mode_dc at tt then finds 3.68 nA (schematic).

Limiter's supply switch stalled the -15 dBm solver
   With the POR back in its earlier form and the limiter's and the reference's switches kept
   (test_mode_dc at tt 3.68 nA), the clean-clone CI run of 664ef52 found rf_m15dbm_residual at
   18.0 nA at tt, a row met before at 4.4 nA. Its solver moved the preset by 0.1 mV and the
   imbalance by 0.1 nA between two steps (15.4 and 15.5 nA) and stopped. A rf_m15dbm run at tt with
   the earlier limiter and reference (schematic) took the earlier path, 17.8, 15.3 and 4.5 nA,
   and one with the limiter's switch alone stalled as the CI run did. Fix: the limiter and the
   reference keep their earlier form too, which leaves test_mode_residual at 8.53 nA at tt.

Thick-oxide pull-downs left the shunt gate afloat at low V_L
   The first version of that fix also made the limiter's HKOFF pull-downs (MK1, MKG, MFK) thick
   oxide. test_mode_dc at ss_cold (schematic) then drew 8.6 and 37 nA at 0.35 and 0.45 V, because
   a thick gate at 0.45 V and 0 C no longer holds RAW, which CFD lifts at each step of V_L, and the
   protection's tail then draws through MPN. limiter_loop at tt (schematic) also fell to 43.4 deg
   at 1 uA. Fix: those three stay thin oxide, and their 0.4 nA of gate current stays in the
   residual.

Test sweep
----------

These are runs of benches/model_agreement.py at tt on the extracted multiplier with schematic
housekeeping, first as scratch calls of its steps and then as signoff sim runs.

Meter's capacitance drained the reservoir
   The first sweep runs preset V_L and left ATEST at 0 V. When SCAN_LOAD closed the mux, the
   meter's 10 pF took charge from the 20 pF reservoir and V_L fell from 0.784 to 0.54 V at code
   1, which the chain's 1.2 Mohm output resistance needs tens of microseconds to recover. Fix:
   ATEST is preset with V_L, as the tester's meter has long settled on it.

Housekeeping on during the shift
   Each code run reset the chain and shifted its word in, so hk_off was clear for the first
   microsecond. The reference and the limiter started, and once HKOFF rose they drew 121 and
   39 nA from V_L and took about 10 us to stop (a scratch run with each block's VL pin behind a
   0 V source). The points fell 60 to 130 mV below the chain's own line. Fix: a state run of the
   whole IP with the carrier off and V_L held does the tester's reset, shift and load, and each
   code's RF run goes on from its last point, with the chain's registers preset to the loaded
   word through d_cosim's sim_args.

Sink mirror unsettled after 40 us
   With a 40 us state run, code 8 drew 804 nA in place of 998 nA and V_L rose 5 mV a
   microsecond, because IREF's 125 nA charges the gates of 31 mirror units from 0 V. Fix: the
   state run lasts 300 us at steps of up to 100 ns, and code 8 then balanced within 1 nA.

Fit window at ss_cold and ff_hot (open)
   With the multiplier's I_S spread from 3 pA at ss_cold to 17 nA at ff_hot (the DC fit of one
   diode), the fixed 400 mV carrier and the sink's 125 nA to 3.875 uA place the window's 0.35 to
   1.2 V at different codes at each corner. At tt codes 1 to 8 fall inside (0.79 to 0.35 V, a span
   of 8, just enough). At ss_cold the held chain gives less than the first code's current at
   0.35 V, so no point falls inside and the fit cannot be made. At ff_hot the window holds the
   codes from about 7 up, which span less than 8 (design review R7). The test-mode sizing case
   stays open.

Datasheet curves
----------------

These are signoff sim runs of the datasheet's benches, vl_power on the extracted multiplier and
clamp_curve on the schematic limiter and reference.

Hold grid above the weakest point
   The first vl_power grid held V_L from 0.4 V up, where the extracted chain at -20 dBm gives
   only 1.46 uA (tt), so the point at 2 uA found no crossing and its error would have ended the
   run before the other powers. Fix: a point that the chain cannot carry at the lowest hold is
   printed as not run, and the grid now starts at 0.05 V.

Light clamp steps not settled
   With 1 ms at 0.1 uA and 200 us at every other step, V_L still moved 0.4 mV and 0.6 mV over
   the last tenth of the 0.1 uA and 0.15 uA steps (clamp_curve, tt, schematic), because the
   housekeeping takes the whole feed at 0.1 uA and the loop's tail near its threshold is slow.
   Fix: 2 ms at 0.1 uA and 0.5 ms at each step up to 0.3 uA, after which no step moves more
   than 0.01 mV.

Light clamp steps at ff_hot still rising
   With 2 ms at 0.1 uA and 0.5 ms at the steps up to 0.3 uA, V_L at ff_hot (clamp_curve,
   schematic) fell to 0.362 V at 0.1 uA, below the housekeeping's own current, and then still
   rose by 8.7 mV and 0.28 mV over the last tenth of the 0.15 uA and 0.2 uA steps, and ss_cold
   rose by 0.58 mV at 0.1 uA. Fix: 4 ms at 0.1 uA and 2 ms at each light step, and the datasheet
   draws a step that still moves by more than 0.1 mV hollow.

Model agreement
---------------

These are scratch runs of the extracted multiplier alone at tt, held or loaded, on a 50 ohm
source or behind the L-match, a DC sweep of one of its diodes, and signoff sim runs of
model_agreement at tt (extracted multiplier, other cells schematic), which first missed by
+247 mV (1.297 V against 1.050 V at 5.116 uA).

Pump drop counted on a sine carrier (attempt 1)
   The model took 4 I_L/(fC) off the chain, 157 mV at 3.9 uA and 100 MHz, but held at 1.06 V on
   a 0.563 V carrier the scratch chain took 3.92 uA at 100 MHz and 4.19 uA at 915 MHz, a gap
   that its lower coupling at 100 MHz (0.914 against 0.920) explains. Its diodes conduct at the
   peaks of their nodes, where the pump capacitors' sawtooth passes through its mean. Fix: the
   fitter's chain and model/field.py count no pump drop.

Field runs damped by the time step (attempts 1 and 2)
   Held at 1.06 V behind the match, the chain took 5.116 uA at 40 points a cycle and 5.295 uA at
   160 (5.299 uA at 320), because Gear damps the match's tank. With the pump fix and 160 points,
   model_agreement at tt gave vl_error_mv = +88.5, and its free runs, at reltol 1e-4, moved by
   tens of nA with the step. Fix: the field runs take 160 points a cycle at reltol 1e-5, and
   model_agreement at tt gave vl_error_mv = +53.8 (1.100 V against 1.046 V at 5.295 uA). The
   benches of rf_run.py still take 40 points a cycle.

Moderate inversion at the field's peak current (open)
   The DC sweep of one extracted diode lies 11 % below its exponential fit at 18 uA and 42 % below
   at 58 uA, and the field's conduction peaks reach about 55 uA against the test sweep's 10 uA,
   so on the DC fit's figures the exponential law gives about 70 mV more V_L there than a cycle
   average over the DC curve, which puts every diode of the scratch runs within 2 mV. A knee current fitted
   as a fourth parameter went to 2.9 uA with nphi_t at 18 mV on the tt sweep, whose points carry
   Newton steps of up to 16 mV, so the model keeps the exponential law and this error.

Test sweep outside the fit rules at ff_hot and ss_cold (open)
   At ff_hot the codes with V_L from 0.35 to 1.2 V run from 5 to 31, a span of 6.2, so the
   fitter refuses the sweep and model_agreement prints no vl_error_mv. A scratch fit of that sweep
   with the span rule relaxed gave nphi_t 65 mV and 709 nA of offset and missed by -162 mV, with
   151 nA left on V_L in test mode there (test_mode_residual). At ss_cold model_agreement found no
   code in the window (vl_test_carrier). Both are the test-mode sizing case
   of design review R7.

Design review of junrect
========================

The plan was reviewed before design work by reviewers who took no part in it, working concrete
cases by hand from the kit's model cards. A second reading of the plan added five more cases
(C1 to C5). A review of the first cut (P1 to P10) and a review of the revised power management
(Q1 to Q5, by a reviewer who got only the requirements and the plan and worked the power-up at
each corner, a 0 dBm step on a running tag, a brown-out with a 0 dBm re-entry and the hand-over)
followed. The test-mode clamp in the test interface and the test sweep were reviewed in the same
way (T1 to T8), by a reviewer who got the requirements, the plan and a description of the change,
and worked the clamp at each corner, field mode, the tester's order of steps, the sweep's window
at each corner and the CPU time of a sweep. Each finding below keeps its failing case, how severe it is, the fix that is now in
the design (or why there is none), and the run that covers it. Rows marked "own row" are the
project's own limits in ``signoff/junrect.toml``. A finding whose covering run is not built yet
has its item on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_cold with wcs capacitors and a match tuned at tt, the loaded Q and the detuning cut
       the chain's voltage, so V_L falls to about 0.6 V at -15 dBm.
     - High
     - The match is a series inductor and a small shunt cap_cmim (61 fF) beside the chain's own
       135 fF, so the cap corners move the resonance by about 3%. The values are fixed at tt and
       used unchanged at every corner. The chain's input capacitance is 0.13 pF (limit 0.5 pF).
     - rf_m15dbm at ss_cold and ff_hot
   * - R2
     - At -15 dBm the chain can push V_L above the kit's device limit without a limiter.
     - High
     - Every RF bench runs the whole circuit with the limiter, and prints the shunt current.
     - rf_m15dbm (shunt_ua), limiter_loop from 0.1 uA
   * - R3
     - A threshold-like VREF moves the reset release and the clamp out of their windows.
     - High
     - Both thresholds compare a divider of equal devices with VREF. VREF is the difference of an
       hv and an lv nMOS gate voltage at the loop current, so it moves -4.5% (ff_hot) to +0.1%
       (ss_cold) from its 0.40 V at tt.
     - por_ramp and rf_0dbm at every corner, reference_startup (vref)
   * - R4
     - A 0 dBm carrier raises V_L past 1.45 V in about 0.6 us, before the reference starts.
     - High
     - A power-up clamp holds the shunt gate from the first edge of V_L. A detector keeps the gate
       low below 0.85 to 1.20 V and above that switches in a pMOS and an nMOS diode mirrored 1:10
       into the shunt, so the held clamp stays under 0.3 uA up to 0.8 V. The amplifier's pull-up
       is held off while RST_N is low, and IB/2 drains a hold node only once RST_N is high, so the
       gate goes to the amplifier after the reference has settled.
     - rf_0dbm_powerup, own row powerup_peak (1.45 V at every corner)
   * - R5
     - A fixed nA detector with a slow gate pole makes the clamp loop ring or oscillate.
     - High
     - The detector integrates the error and the V_L-to-gate capacitor adds the proportional
       path, so the loop is stable over the clamp current range, with at least 55.0 deg at every
       corner (see P5).
     - limiter_loop at 0.1, 0.3, 1, 3, 10, 30 and 100 uA, every corner
   * - R6
     - The mux loads nA nodes, dumps the pad's charge into them, and can make before break.
     - High
     - Only V_L and a VDDT-powered VREF follower reach the mux. ATEST is pulled to VSS while the
       mux is off, and the scan chain accepts a new select only while mux_en is low.
     - mux_dc with ATEST precharged to the last channel
   * - R7
     - The 100 MHz test sweep leaves the sink's range at ss_cold, so the fit has too few points.
     - High
     - The fitter counts its points and fails below 8 or a span under 8. The test sweep gives 8
       points over a factor 8 at tt, none at ss_cold and a span of 6.2 at ff_hot, and no single
       diode width serves every corner (T1), so the case stays open.
     - own rows test_sweep_points, test_sweep_span; model_agreement (pending at ss_cold and ff_hot)
   * - R8
     - The housekeeping current on V_L biases the fit of I_S and nphi_t.
     - Medium
     - The hk_off bit stops the reference, the reset comparator and the limiter's bias. At tt
       8.53 nA is still left on V_L, most of it in the limiter and the POR, and the fitter takes a
       fitted offset current besides the meter's. Supply switches on HKOFF that cut it to 1.57 nA
       moved the POR at a crossing and stalled the -15 dBm solver, and were not kept.
     - own row test_mode_residual (pending); model_agreement
   * - R9
     - The shunt's leakage at ff_hot eats the load budget.
     - High
     - The regulated shunt is a thick-oxide nMOS (10 um, L = 0.5 um), gated by an amplifier whose
       output reaches VSS. The budget is held where it costs load current, with V_L just below the
       clamp (1.15 V). The clamp is also kept above 1.2 V at tt, so that the idle current at 1.2 V
       is not clamp current.
     - quiescent, own row quiescent_ff_hot (500 nA)
   * - R10
     - At 2 uA the whole circuit sits at the clamp, so V_L there measures the limiter.
     - Medium
     - Not built yet. The model chooses a load that keeps V_L below the clamp.
     - model_agreement (pending)
   * - R11
     - A 2 mV drift window over 100 cycles judges the preset, not the circuit.
     - High
     - Each RF bench solves its preset by secant steps on C_L dV_L/dt until the imbalance is
       within 10 nA, then measures the last 100 cycles and prints the residual.
     - own rows rf_*_residual, make preset-check (recorded)
   * - R12
     - The planned settling runs do not fit the CI time.
     - High
     - Secant presets, the model's best code and its two neighbours only, and at most 300,000
       time points in any RF run (the bench fails past that).
     - points and points_per_s of every RF bench
   * - R13
     - 20% efficiency needs V_L of 1.63 V at the sink's largest code.
     - Medium
     - None to the design. The stretch row stays printed and unmet.
     - rf_efficiency
   * - R14
     - The -20 dBm stretch row falls short at ss_cold.
     - Medium
     - None beyond the sizing of R1. The stretch row is printed and gates nothing.
     - rf_m20dbm
   * - R15
     - Unpowered test logic in the field could leave a bit high or a path from V_L into VDDT.
     - None found
     - Every test bit has a pull-down whose gate is driven from V_L, and the field benches leave
       VDDT and the scan pins on them.
     - rf_m15dbm, quiescent
   * - C1
     - A diode-stack clamp moves from about 1.41 V (ss_cold) to 0.98 V (ff_hot).
     - High
     - The clamp compares V_L/3 (six equal pMOS diodes, each in its own well) with VREF. No diode
       stack sets it in regulation. The power-up clamp holds the shunt gate only until reset is
       released (R4), so its corner spread never sets the clamp.
     - rf_0dbm and rf_m15dbm at every corner
   * - C2
     - Mux and sink switches driven from V_L lose their gate drive when V_L is 0.35 V.
     - High
     - The nMOS switch gates are driven at VDDT level. Only the mux's pMOS gates come from
       V_L-powered inverters. sink_dc and mux_dc tie the V_L supply to the swept node.
     - sink_dc, mux_dc
   * - C3
     - With hk_off the clamp threshold current stops, so the shunt loads the fitted sweep.
     - High
     - With hk_off the limiter's amplifier has no bias and the shunt gate is bled to VSS, so the
       shunt draws only leakage in the fit window. The test interface holds a DC clamp of V_L
       against VDDT, powered from VDDT and enabled by HK_BIT, which draws under 1 pA at 1.2 V at
       tt and holds V_L below 1.42 V at 25 uA at every corner.
     - own rows test_mode_clamp, test_mode_residual
   * - C4
     - On a real RF ramp the comparator sees V_L as good before VREF settles.
     - High
     - A second comparator lets the release timer run only while VREF is above 4/17 of V_L, so
       reset holds until the reference has settled, and the tap is 8/17 of V_L so that the
       release stays inside 0.76 to 0.98 V over the corners.
     - por_ramp, which also ramps at 0.2 V/us and 2 V/us, at every corner with 10 mismatch
       samples
   * - C5
     - Model agreement checked on the schematic misses the layout's loss of V_L.
     - Medium
     - Not built yet. Both vl_2ua_m15dbm and model_agreement must run on the extracted
       multiplier in the analog configuration, at every corner.
     - analog configuration and model_agreement (pending)
   * - P1
     - A -15 dBm power-up deadlocks below the reset release: a latched power-up clamp held V_L at
       0.82 V and only reset could drain its hold node.
     - High
     - The limiter holds no state. The protection is a pair of a thick-oxide gate on V_L against a
       thin-oxide gate on 2/3 V_L, twice in series, mirrored into its own shunt, biased from V_L
       itself. It fades only while the loop is in control and never waits for RST_N.
     - own rows powerup_m15dbm_* at every corner, clamp_dc (own rows clamp_light, clamp_full)
   * - P2
     - A 0 dBm carrier on a running tag left V_L at 1.67 V with reset asserted.
     - High
     - The amplifier is never held off by reset. Its output mirrors are 8 times the branch
       current, CF gives the gate a proportional path, and the protection returns above about
       3 VREF plus 50 mV.
     - own rows step_peak and step_rst_high on rf_m15dbm, at every corner
   * - P3
     - The hand-over from the power-up clamp threw V_L to 1.42 V at ss_cold.
     - High
     - Nothing hands over by a switch. The protection's tail fades with RAW, an analog node that a
       comparator of DIV against VREF pulls down while V_L is below the protection's return.
     - own rows powerup_0dbm_* at every corner
   * - P4
     - Reset re-asserted at 0.41 to 0.46 V at ss_cold, in one sample not at all.
     - High
     - Open after nine recorded attempts (Design failures, section "Reference and power-on
       reset"). A separate fall comparator with a replica of the reference's headroom falls at
       0.685 to 0.760 V, but its replica keeps some ff_hot samples from releasing, and its
       nA-biased stages are too slow for V_L falling at 0.1 V/us in the brown-out.
     - own row por_fall (10 samples, every corner), own rows brownout_* (pending)
   * - P5
     - The limiter loop is open at light clamp current at ff_hot, and its bench idealised the loop.
     - High
     - The shunt is a thick-oxide nMOS, and a copy of the hand-over comparator's diode holds the
       faded protection's shunt gate low, so MS carries the whole 0.1 uA. The loop bench takes
       the chain's resistance from the chain's own line at the corner, VREF and IB from the
       reference, runs unloaded at the 0 dBm currents, and computes the margin in a script with a
       known-answer test. Behind 0.4 to 0.8 Mohm the reservoir is an integrator at the crossover,
       so CF is 0.8 pF, which puts the zero below it. The worst margin is 55.0 deg at tt, 61.9 deg
       at ss_cold and 59.7 deg at ff_hot, all at 0.1 uA. Hints on the amplifier's nodes keep its
       operating points from falling back to a pseudo-transient.
     - limiter_phase_margin at every corner, rf_m15dbm_residual
   * - P6
     - The coupling capacitors hung their bottom plates on RF.
     - Medium
     - The coupling capacitors have their top plate on RF. The extracted chain still loads RF with
       0.23 pF, so the match is chosen again for the extracted multiplier.
     - vl_2ua_m15dbm and main_function on the extracted multiplier, every corner
   * - P7
     - The 0 dBm power-up row ended before V_L stopped rising and set CI's wall time.
     - Medium
     - rf_0dbm_powerup is gone. The power-up rows run the housekeeping along the chain's own
       line, and ``make powerup-rf`` is a recorded whole-circuit power-up under RF.
     - own rows powerup_*, doc/records/powerup_rf.txt
   * - P8
     - The preset solver repeated steps, and the state runs started from operating points with
       several solutions.
     - Medium
     - The state run powers the housekeeping up from 0 V along the chain's line, and the solver
       stops when a step moves neither the preset nor the imbalance.
     - own rows rf_*_residual, make preset-check
   * - P9
     - The quiescent and efficiency figures were weaker than their rows.
     - Medium
     - quiescent reads the supply's current. The bench also holds V_L at 1.45 V from a stiff supply
       and prints the supply current less the shunts' channel current (housekeeping_top_na). There
       both clamps conduct 0.7 to 1.0 mA and their drive stages draw 9.3 uA at tt and ff_hot (0.14 uA
       at ss_cold), all of it clamp current. The tag reaches 1.45 V only with power to spare, so
       quiescent_ff_hot stays where V_L is unclamped (1.15 V), and the 1.45 V figure is printed
       beside it.
     - quiescent, quiescent_ff_hot
   * - P10
     - Irregular cells were typed out by scripts.
     - Low
     - The limiter, the POR and the test interface are xschem sources, edited as schematics.
       Scripts type out only the chain, the sink and the mux.
     - rebuilt (the chain, sink and mux only)
   * - Q1
     - A one-pair protection rises a decade per 260 mV, so a clamp of 100 uA at 1.40 V draws 17 uA
       at 1.2 V, 0.1 uA at 0.62 V, and stays on in test mode.
     - High
     - A second pair multiplies the first, the protection fades while the loop is in control, and
       HKOFF turns it off for the test sweep, where the test interface's own DC clamp holds V_L.
     - own rows clamp_light (10 samples), powerup_m20dbm, test_mode_clamp
   * - Q2
     - A protection faded by IB leaves the amplifier alone against a 0 dBm step, and it cannot slew
       (1.49 to 1.58 V in a scratch run, 1.82 to 1.90 V on a brown-out re-entry).
     - High
     - The fade is keyed to a comparator of DIV against VREF, so the protection returns above
       about 3 VREF plus 50 mV, and the output mirrors are 8 times the branch current.
     - own rows step_peak, brownout_reentry_peak
   * - Q3
     - At ss_cold the divider's pA current puts its tap pole below the loop's crossover, so the
       loop has a negative margin at 100 uA.
     - High
     - 150 fF of cap_cmim across each pair of divider diodes.
     - limiter_phase_margin at 100 uA, every corner
   * - Q4
     - A 6/14 tap puts the release up to 1.01 V with the plan's own budget.
     - Medium
     - The tap was not moved to 6/14, see P4.
     - por_release, 10 samples, every corner
   * - Q5
     - At ss_cold the fall sits on the sagging VREF, and the offsets put it below 0.65 V.
     - High
     - See P4.
     - own row por_fall
   * - T1
     - No diode width gives the fitter 8 points over a factor 8 at every corner. The chain's
       current at a fixed V_L spreads 94 to 296 times from ss_cold to ff_hot against the sink's 31
       codes. At ss_cold the 10 Mohm meter outweighs a 24 um chain below 0.35 V, and 8 points need
       about 20 times the width, while at ff_hot the pump's 8/(fC) and 8 nphi_t ln 8 allow about
       the present width at most.
     - High
     - None within the fixed 400 mV carrier, 125 nA steps and 10 Mohm meter. The sweep is met at
       tt (8 points, span 8.0) and stays unmet at ss_cold (no point) and ff_hot (span 6.2).
       ``make test-window`` records the codes in the window at each corner with the width scaled.
     - own rows test_sweep_points, test_sweep_span (pending); doc/records/test_window.txt
   * - T2
     - A transient sweep of the whole IP settles behind the chain's output resistance on 30 pF over
       5 to 67 us a code, about 8 million time points for 13 codes.
     - High
     - Each code runs alone from its own preset. A state run of the IP with the carrier off and
       V_L held does the tester's sequence and measures the IP's draw, the RF run goes on from it
       for 150 cycles, and each point takes one Newton step of its imbalance along the held
       chain's slope. Only the 8 to 12 codes in the window are run.
     - model_agreement (about 5 minutes a corner)
   * - T3
     - With uic, an .ic on a cap_cmim's outer node leaves its inner plate at 0 V, so a preset
       reservoir falls (1.40 to 0.88 V in the reviewer's scratch run).
     - Medium
     - The RF runs take their .ic through the operating point, without uic, and every run checks
       that V_L at its first point equals the preset.
     - rf_run.check_start in every RF and sweep run
   * - T4
     - With the carrier on before VDDT, random update bits can set hk_off while VDDT is still too
       low to bias the test clamp, so V_L can pass 1.45 V at ff_hot.
     - Medium
     - The test procedure holds SCAN_RST_N low while VDDT ramps and applies the carrier only
       after the first word is loaded (datasheet, section Test mode). No VDDT-good detector is
       built.
     - worked by hand, not simulated
   * - T5
     - The span is not defined against the meter's current, so one sweep can pass or fail by it.
     - Medium
     - The span is taken on the programmed sink currents of the points in the window, and the
       fitter counts the meter's current and the offset in the fit itself.
     - tests/test_fitter.py (span_7 case)
   * - T6
     - At ss_cold the clamp balances near 1.22 V (VDDT 1.14 V plus nUt ln 12), about 30 mV above
       the window after a 3 sigma pair offset.
     - Low
     - The clamp's current at 1.2 V is printed at each corner (clamp_1v2_na, under 1 pA at ss_cold
       on the schematic). Mismatch samples of the clamp are not run.
     - test_mode_dc
   * - T7
     - A single-finger sg13_lv pMOS wider than about 10 um gives the wrong current in the kit's
       model.
     - Low
     - The diodes are four fingers of 6 um, and the DC fit is of that device.
     - dtmos_dc
   * - T8
     - Field mode with VDDT at 0: no fault found. The clamp conducts only with VDDT lifted above
       0.3 V.
     - None
     - The test interface's pull-down holds VDDT low in the field.
     - quiescent
   * - G1
     - After a -20 dBm gap, 0 dBm lifts V_L 0.4 V in 0.2 us, and the logic re-arms the timer.
     - High
     - The reset logic runs on V_L through 1 Mohm and 1 pF.
     - carrier_gap (own row)
   * - G2
     - After such a gap the amplifier has pulled the shunt gate low, and 0 dBm takes V_L past
       1.45 V before the shunt carries 55 uA.
     - High
     - CF is 0.8 pF and the shunt 40/0.5 um.
     - own rows carrier_gap_peak_1us, _3us and _6us
   * - G3
     - Settled below its clamp, the shunt gate sits at VSS; 0 dBm then peaks V_L at 1.55 to
       1.58 V.
     - High
     - A follower floors the gate at a half-shunt replica; a switched 0.25 pF on PD lets M8 lift
       it fast.
     - carrier_arrival (own rows)
   * - G4
     - The benches' chain line, at 20 points a cycle, is 12 to 20 % short at -15 and -18 dBm
       at tt; their tags sit below the clamp.
     - Low
     - The hold case loads V_L to 1.15 V; the light row says so.
     - carrier_arrival (own rows)

Design review of junrect
========================

The plan was reviewed before design work by reviewers who took no part in it, working concrete
cases by hand from the kit's model cards. A second reading of the plan added five more cases
(C1 to C5). Each finding below keeps its failing case, how severe it is, the fix that is now in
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
       path, so the loop is stable over the clamp current range. At ff_hot and 0.1 uA the loop
       gain stays below unity, so no margin is defined there (open).
     - limiter_loop at 0.1, 1, 10, 100 and 300 uA, every corner
   * - R6
     - The mux loads nA nodes, dumps the pad's charge into them, and can make before break.
     - High
     - Only V_L and a VDDT-powered VREF follower reach the mux. ATEST is pulled to VSS while the
       mux is off, and the scan chain accepts a new select only while mux_en is low.
     - mux_dc with ATEST precharged to the last channel
   * - R7
     - The 100 MHz test sweep leaves the sink's range at ss_cold, so the fit has too few points.
     - High
     - Not built yet. The test case is a sizing case of the chain, and the fitter must count its
       points and fail below 8.
     - model_agreement (pending)
   * - R8
     - The housekeeping current on V_L biases the fit of I_S and nphi_t.
     - Medium
     - The hk_off bit stops the reference, the reset comparator and the limiter's bias. The
       fitter's offset current is not built yet.
     - test-mode bench (pending)
   * - R9
     - The shunt's leakage at ff_hot eats the load budget.
     - High
     - The shunt is a 3 um nMOS at L = 0.5 um, gated by an amplifier whose output reaches VSS.
       Because the clamp is at 1.25 to 1.29 V, the leakage is measured with V_L held below it
       (1.15 V); at 1.45 V the limiter is regulating. The clamp is also kept above 1.2 V at tt, so
       that the idle current at 1.2 V is not clamp current.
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
       shunt draws only leakage in the fit window. This leaves no DC clamp in test mode, which
       is open, together with a row for the current on V_L across the fit window.
     - test-mode bench (pending)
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

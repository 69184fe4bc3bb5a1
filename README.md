# junrect

junrect is the RF-to-DC front end of a passive 915 MHz sensor tag in IHP SG13G2. An 8-diode
Dickson chain of DTMOS-connected sg13_lv pMOS diodes charges a 20 pF reservoir to V_L, a shunt
limiter holds V_L near 1.24 V, and a power-on reset tells the tag's logic when V_L is usable. In
test mode a tester-powered scan chain switches a 125 nA-step current sink onto V_L and brings V_L
out on an analog pad, so that the rectifier can be characterised without a 915 MHz source.
The user's datasheet with the main curves is [doc/datasheet.rst](doc/datasheet.rst) (`make datasheet`).

```
 50 ohm --[ L-match: 123.5 nH (Q 30) series, 15 fF cap_cmim shunt ]-- RF --+
                              (off-core)                                 |
                                       multiplier: 8 DTMOS diodes, 1 pF pump caps
                                                                         |
   VSS --------------------------------------------------------- VL ---+--- C_L 20 pF
                                                                        +--- limiter: V_L/3 against VREF into a thick-oxide
                                                                        |    shunt, and a protection that needs no reference
                                                                        +--- reference: VREF 0.40 V, 2 x 18 nA
                                                                        +--- por: RST_N, 8/17 of V_L against VREF
                                                                        +--- sink: 5 bits x 125 nA  <-- IREF
                                                                        +--- mux: VL, VREF_BUF ----> ATEST
   VDDT (tester 1.2 V) -- scan chain -- testif (pull-downs, HKOFF, VREF follower, test clamp)
```

## Ports

| Port | Direction | Function |
|---|---|---|
| RF | in | RF after the off-core L-match |
| VL | out | rectified rail, 1.0 to 1.45 V |
| VSS | ground | ground and substrate |
| RST_N | out | low while V_L is below the release threshold |
| VDDT | supply | tester supply, 1.2 V in test mode, open in the field |
| SCAN_CLK, SCAN_IN, SCAN_LOAD, SCAN_RST_N | in | scan chain, VDDT domain |
| SCAN_OUT | out | end of the scan chain |
| IREF | in | 125 nA bench current for the sink |
| ATEST | out | analog test output |

The scan chain (`rtl/scan_chain.sv`) holds sink_code[4:0], mux_sel, mux_en and hk_off. Its
register table and the tester's procedure are in the datasheet (`doc/datasheet.rst`). In the
SPICE netlist the top cell `junrect` holds the chain as a d_cosim instance that runs the RTL in
Icarus (`spice/scan_chain.spice`, with `spice/scan_chain_cosim.sv` mapping its pins onto one input
and one output vector). Its inputs switch at half of VDDT, and its outputs drive the bit nets at
VDDT level through 2 kohm. A deck that places `junrect` compiles the RTL and defines the model
`scan_chain_vvp`. The field-mode benches place `junrect_core` and leave the bit nets to the test
interface's pull-downs, as the unpowered chain does. The efficiency bench, which loads V_L
through the sink at 915 MHz, still drives the bits from the bench (pending).

## Power management

Nothing that limits V_L holds state or waits for RST_N. The limiter has two paths into two
shunts, and the power-on reset only reports.

The regulated loop's levels come from limiter_loop and the gate floor's from quiescent (shunt at
1.15 V), both in the CI run in the Results, except ss_cold's floor (signoff sim of the same cells).
The other levels come from schematic scratch runs of the reference, POR and limiter on 20 pF along
a -15 dBm line at tt, ss_cold and ff_hot, and the reset figures below from the por rows of that
CI run.

| Path | Works | Sets |
|---|---|---|
| Regulated loop | whenever the reference's IB flows | V_L/3 against VREF, 1.17 to 1.25 V over the corners and 0.1 to 100 uA |
| Gate floor | whenever IB flows | keeps the regulated shunt's gate where the shunt draws 12 to 32 nA at 1.15 V |
| Protection | from the first edge of V_L, and again above about 3 VREF plus 50 mV | about 1.4 V at the 0 dBm current |
| Gate hold | while IB is absent | holds the regulated shunt's gate low |

The regulated loop is a pMOS pair biased from IB, with output mirrors of 8 times the branch current
into the gate of a thick-oxide shunt (40/0.5 um). A 0.8 pF cap_cmim from V_L to the gate gives the
loop its proportional path. It puts the loop's zero below the crossover at the lightest clamp
current, where the reservoir behind the chain's 0.4 to 0.8 Mohm is an integrator, and it carries
G with V_L through a carrier gap and a 0 dBm arrival faster than the mirrors' 80 nA can slew it
(about 0.1 V/us).

Below the clamp the amplifier would pull G to VSS, and the shunt then needs 0.6 V more on G to
carry the 0 dBm current, while V_L may rise only about 0.25 V. Two parts close that gap. A source
follower holds G at a replica of four of the shunt's eight fingers biased at 5 nA from the loop's
bias, so the shunt draws 12 to 32 nA there over the corners. The follower's drain is the pair's
tail, so what it gives G comes out of the amplifier's own current, and M4 then sinks no more
than that. And 0.25 pF from the pull-up mirror's gate PD to VSS makes PD lag a fast rise of V_L,
so that M8 drives microamps into G while CF carries it with the rise. A slow rise, and the
carrier's millivolts of ripple, move PD with V_L. The capacitor is switched in by the floor's
bias, because before IB flows the amplifier's output is not valid and a held PD would keep the
shunt on during start-up. Even so, the -15 dBm power-up along the chain's line releases later
than before the floor and CPD: at 146, 207 and 49 us at tt, ss_cold and ff_hot (CI run in the
Results), against 100, 160 and 45 us on the cells of a41fb27 (signoff sim), as Design failures,
section Limiter, explains. HKOFF and the bias detector pull the follower's gate down, so it stays
off wherever MKG or MGD holds G low. The protection needs no reference. Each of its two
stages is a pair of a thick-oxide gate on V_L against a thin-oxide gate on 2/3 V_L, whose
threshold tracks like VREF over process and temperature, and the second stage's tail is the first
stage's output. Its tail current comes from V_L itself and fades while a comparator of V_L/3
against VREF finds V_L below the protection's return, so the protection steps back gradually once
the loop holds V_L. The faded stages still leak about 1 nA into the protection shunt's gate at
ff_hot, which that shunt would multiply into most of a 0.1 uA clamp, so a copy of the comparator's
diode also holds that gate low while the loop is in control. HKOFF turns the protection off for
the test sweep.

The power-on reset compares 8/17 of V_L with VREF, and after release 8/14, so it releases at 0.83
to 0.92 V with at least 178 mV of hysteresis. Release waits for VREF above 4/17 of V_L and for a
timer of about 20 us. The divider, both comparators and the VREF check run from V_L, and the
logic after them, from the comparator's second stage through the timer to RST_N, runs from V_L
through 1 Mohm of rhigh and 1 pF of cap_cmim, so it follows a rise of V_L over about 1 us. A
0 dBm carrier that arrives after a gap lifts V_L by 0.4 to 0.7 V in about 0.2 us and leaves RST_N high
(carrier_gap). RST_N's high level is that filtered supply, which sits below V_L by the logic's
bias current times 1 Mohm. Because the reference sags below a V_L of about 0.9 V at ss_cold,
reset falls again only at 0.43 to 0.47 V there, which misses the 0.65 V row (pending, with the
attempts in doc/failures.rst).

## Test-mode clamp

With hk_off the limiter has no bias and HKOFF turns its protection off, so that nothing but leakage
loads the fitted sweep. A DC clamp in the test interface holds V_L in that mode instead. It is
placed in testif because testif already has VDDT, HK_BIT and the VDDT bias (MPB and the long MNB),
and because the limiter, its ports and the benches that test it alone then stay exactly as they
are. The clamp is powered from VDDT and enabled by HK_BIT, so in the field, where VDDT is pulled
to VSS, and in test mode with hk_off clear, it is off.

A thick-oxide pair compares V_L with VDDT. The device on VDDT is 12 times wider, so the pair
balances about nUt ln 12 (85 mV at tt) above VDDT, and its tail of about 5 uA is a mirror of the
VDDT bias. A mirror of the same bias takes half the tail from the sense side, and only the sense
current above it reaches the thick-oxide shunt, through mirrors of 3 and 12. V_L reaches the
clamp only on a gate, so below the threshold the clamp draws the shunt's leakage alone. Note
that the threshold follows VDDT, which is 1.14 to 1.26 V over the corners. Larger mirror ratios
made the loop oscillate at light clamp current (Design failures, section Test mode).

The figures below are from test_mode_dc in the CI run of commit 440c34c (Results), on the
schematic netlists with estimated wire loads: the housekeeping without the multiplier, VDDT behind 100 ohm, hk_off and
mux_en set, code 0, the meter of 10 Mohm and 10 pF on ATEST, and 125 nA into IREF.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Highest V_L over a DC feed of 0.1 to 25 uA (test_mode_clamp, own row) | <= 1.45 V | 1.337 V | 1.273 V | 1.416 V |
| Current from V_L besides the meter, 0.35 to 1.2 V (test_mode_residual, own row, tt) | +-5 nA | 8.63 nA | 1.87 nA | 154 nA |
| Test clamp's current at 1.2 V | | 0.2 pA | 0.003 pA | 24 pA |

The residual at tt misses its row. A scratch copy of the deck with each block's VL pin behind its
own 0 V source, V_L held at 1.2 V for 1.5 ms at tt, split it as below on the cells of commit
92b05d6, before the POR's filtered supply (8.53 nA then). The split was not run again. Supply switches on HKOFF
in the POR, the limiter and the reference's follower brought it to 1.57 nA, but the POR's let
reset rise early at ff with wcs passives and the limiter's stalled the -15 dBm preset solver at
18 nA of residual, so the cells keep their earlier form (Design failures, section Test mode).

| Block | Cells of 92b05d6 | With the supply switches (not kept) |
|---|---|---|
| limiter | 4.63 nA | 0.48 nA |
| POR | 2.00 nA | 0.10 nA |
| testif (HKOFF into thin-oxide gates) | 0.89 nA | 0.51 nA |
| reference | 0.81 nA | 0.17 nA |
| mux | 0.18 nA | 0.18 nA |

## Test sweep and model agreement

`benches/model_agreement.py` runs the tester's sweep and compares the model with the
transistors, all at the bench's corner:

1. The extracted multiplier on the 100 MHz, 400 mV carrier through 50 ohm, with V_L held at 0.25
   to 1.35 V in 50 mV steps, gives the chain's output current and stage ratios (300 cycles settled,
   100 measured). A DC sweep gives each sink code's current.
2. The chain's current, less the sink's and the meter's, gives each code's V_L. The codes whose
   V_L lies from 0.35 to 1.2 V are run, at most 12 of them spread over log current.
3. For each code a state run of the whole IP, with the carrier off and V_L held there, does the
   tester's sequence: SCAN_RST_N released, the word shifted in on SCAN_CLK at 100 ns with 2 ns
   edges through 50 ohm, SCAN_LOAD across one rising edge, then 300 us for the housekeeping to
   stop and the sink's mirror to settle. The RF run goes on from its last point, with the chain
   holding the word, for 50 cycles and 100 measured.
4. Each point is V_L on ATEST over the last 100 cycles, moved by one Newton step of its imbalance
   along the held chain's slope, because V_L settles on 30 pF behind the chain's output
   resistance over tens of microseconds. The worst step is printed (sweep_step_mv).
5. The fitter (`model/fitter.py`) takes the sweep. The extracted multiplier alone behind the match
   at -15 dBm is then run at the load where its chain's line meets 1.06 V, halfway between 1.0 V
   and 100 mV below the 1.22 V clamp, and the model (`model/field.py` on the fitted I_S and nphi_t)
   is taken at that load.

Where the fitter refuses the sweep, the bench prints the sweep's figures and no model figure, so
the rows of the model find none and fail.

## Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project. Its first lines say that
it is a deliberate test bug.

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/layout_missing_well_tie.patch` | diodes drawn without their n-well ties | DRC (signoff/multiplier.toml) |
| `tests/faults/layout_wide_space.patch` | coupling plates 0.5 um apart | wide_space_violations (signoff/multiplier_rules.toml) |
| `tests/faults/circuit_sink_bank_slip.patch` | four of bit 3's sink switches on B2, so the sweep's codes carry other currents than the fit takes | sink_codes |
| `tests/faults/circuit_mux_gate_label.patch` | the VL channel's pMOS gate on EN_VL | mux_error |
| `tests/faults/logic_guard_update_only.patch` | the mux_sel guard reads the update register's mux_en alone | scan_bench |

## Results

The figures below are from `signoff run` in `.ci/run` on a clean clone of commit 4fb91c1 with an
empty HOME and a read-only copy of the shared folder: exit 0 in 3160 s of wall time on 8 cores,
pytest 228 passed. That is well over the 30-minute aim: rf_m20dbm at tt takes ten solver steps,
because its state runs, which power the tag up along the chain's -20 dBm line, still rise at the
end of their 300 us. The multiplier is the extracted layout in every RF bench (rf_*), in
model_agreement and in the chain's line of the power-up and loop benches, although signoff labels
the rows "on the schematic". Every other cell is a schematic netlist with
estimated wire loads, and the scan chain runs as RTL in Icarus. `signoff/junrect.toml` gave
SIGNOFF OPEN, 43 of 53 items met, with every miss on `signoff/pending` and its reason, and its
three planted faults caught. `signoff/multiplier.toml` (DRC, LVS, extraction) gave SIGNOFF OPEN
with its test-carrier row missed at ss_cold, and `signoff/multiplier_rules.toml` gave SIGNOFF PASS.
The latest clean-clone run, of commit b776724 (documents changed since), gave exit 0 in 2280 s,
still over that aim (rf_m20dbm at tt: ten steps, 1114 s), pytest 228 passed, the same three
verdicts and item counts, and the same values in the 12 table cells compared with its values.csv.
The datasheet repeats the main rows.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| V_L with reset released, -15 dBm, 2 uA (main_function, extracted multiplier) | >= 1 V | 1.236 V | 1.204 V | 1.194 V | met |
| Drift over the last 100 cycles, -15 dBm | +-2 mV | 0.012 mV | 0.022 mV | 0.001 mV | met |
| Residual C_L dV_L/dt, -15 dBm (own row) | +-10 nA | 2.2 nA | 4.5 nA | 0.1 nA | met |
| Residual C_L dV_L/dt, -20 dBm (own row) | +-10 nA | 2.5 nA | -0.8 nA | -2.9 nA | met |
| Residual C_L dV_L/dt, 0 dBm (own row) | +-10 nA | 0.3 nA | 0.6 nA | -4.7 nA | met |
| Efficiency, -15 dBm, best code | >= 10 % | 15.1 % |  |  | met; 20 % stretch missed |
| V_L at 0 dBm, unloaded | <= 1.45 V | 1.248 V | 1.215 V | 1.209 V | met |
| 0 dBm carrier step onto the settled tag, peak (own row) | <= 1.45 V | 1.357 V | 1.328 V | 1.316 V | met |
| RST_N high through the step (own row) | 1 | 1 | 1 | 1 | met |
| RST_N high after a -20 dBm gap of 1, 3 and 6 us and 0 dBm in 20 cycles (carrier_gap_reset, own row) | 1 | 1 | 1 | 1 | met |
| Least RST_N over V_L/2 from the gap on, 1 / 3 / 6 us gap | | 0.510 / 0.405 / 0.250 V | 0.510 / 0.409 / 0.208 V | 0.446 / 0.364 / 0.304 V | the 6 us gap is not judged at tt and ss_cold, where V_L fell to 0.850 and 0.703 V |
| Peak V_L after those gaps, 1 / 3 / 6 us (carrier_gap_peak_*, own rows) | <= 1.45 V | 1.378 / 1.372 / 1.347 V | 1.343 / 1.336 / 1.319 V | 1.347 / 1.359 / 1.322 V | met |
| Peak V_L when 0 dBm arrives on the tag settled at -18 dBm with 2 uA (carrier_arrival_light_peak, own row) | <= 1.45 V | 1.249 V | 1.209 V | 1.366 V | met on the chain's line, which at 20 points a cycle gives less current than the chain at -18 dBm, so at tt and ss_cold the tag was below its clamp at the arrival (0.864 and 0.093 V; 1.183 V at ff_hot) and the row does not show a tag near its clamp there; the hold row does |
| Peak V_L when 0 dBm arrives on the tag held at 1.15 V at -15 dBm (carrier_arrival_hold_peak, own row) | <= 1.45 V | 1.409 V | 1.352 V | 1.401 V | met; at ss_cold V_L was still rising, 1.104 V at the arrival |
| Power-up along the -15 dBm line, 2 uA, V_L at the end (own row) | >= 1 V | 1.237 V | 1.202 V | 1.193 V | met; released at 146, 207 and 49 us |
| Power-up along the 0 dBm line, peak (own row) | <= 1.45 V | 1.248 V | 1.253 V | 1.210 V | met |
| Power-up along the -20 dBm line, 1 uA, released (stretch) | 1 | 0 | 0 | 1 | stretch missed at tt and ss_cold |
| Brown-out, reset fall (own row) | >= 0.65 V | 0.298 V | 0.000 V | 0.522 V | missed at every corner (pending) |
| Reset release, 10 samples | 0.76 to 0.98 V | 0.881 to 0.919 V | 0.829 to 0.921 V | 0.842 to 0.881 V | met |
| Reset hysteresis, 10 samples | >= 80 mV | 227 mV least | 396 mV least | 178 mV least | met |
| Reset fall, 10 samples (own row) | >= 0.65 V | 0.651 to 0.690 V | 0.432 to 0.465 V | 0.664 to 0.684 V | missed at ss_cold (pending) |
| Clamp at 0.1 uA in the shunts, 10 samples (own row) | >= 1.10 V | 1.202 V least | 1.177 V least | 1.145 V least | met |
| Clamp up to 100 uA, 10 samples (own row) | <= 1.45 V | 1.288 V most | 1.265 V most | 1.252 V most | met |
| Limiter phase margin, 0.1 to 100 uA, chain's own line | >= 45 deg | 64.6 deg least | 64.8 deg least | 63.2 deg least | met |
| Reference starts | 1 | 1 | 1 | 1 | met |
| Housekeeping at 1.2 V | <= 300 nA | 183 nA |  |  | met |
| Housekeeping and shunts at 1.15 V (own row) | <= 500 nA |  |  | 379 nA | met |
| Sink code error, 10 samples | +-10 % | -1.8 to 1.0 % | -1.4 to 1.4 % | -3.5 to 0.6 % | met |
| Mux error into 10 Mohm and 10 pF | +-5 mV | -0.26 to -0.09 mV | -0.35 to -0.12 mV | -0.18 to -0.05 mV | met |
| V_L at 1 uA, -20 dBm (stretch) | >= 1 V | 0.945 V | 0.203 V | 1.182 V | stretch missed at tt and ss_cold |
| Test clamp, DC feed to 25 uA, hk_off (own row) | <= 1.45 V | 1.337 V | 1.273 V | 1.416 V | met |
| Current left on V_L with hk_off, 0.35 to 1.2 V (own row, tt) | +-5 nA | 8.79 nA |  |  | missed (pending) |
| Test sweep points in 0.35 to 1.2 V (own row) | >= 8 | 8 | 0 | 12 | missed at ss_cold (pending) |
| Test sweep span of sink current (own row) | >= 8 | 8.0 | 0.0 | 6.2 | missed at ss_cold and ff_hot (pending) |
| Test sweep drift, worst point (own row) | +-2 mV | -0.32 mV | none | 2.75 mV | missed at ss_cold and ff_hot (pending) |
| Model V_L against the extracted multiplier, -15 dBm | +-60 mV | +53.2 mV | none | none | met at tt; no fit at ss_cold and ff_hot (pending) |
| Scan bench failures | 0 | 0 |  |  | met |
| Unknown outputs after reset (Icarus) | 0 | 0 |  |  | met |
| Scan flow setup slack, slow and fast, 5 % derate | >= 0 ns | 78.96 ns |  |  | met |
| Scan flow hold slack | >= 0 ns | 0.199 ns |  |  | met |
| Scan flow route violations | 0 | 0 |  |  | met |

model_agreement at tt fitted I_S = 0.690 nA, nphi_t = 34.4 mV and 31.5 nA of offset to 8 points
(rms 1.2 mV), and the model gave 1.099 V against the extracted multiplier's 1.046 V at 5.295 uA
and -15 dBm. At ss_cold no code falls in the fit window and at ff_hot the window's codes span 6.2,
so the fitter refuses the sweep there and no model figure is printed.

`signoff run signoff/junrect.toml --release` was last run on commit 92b05d6, in the working
checkout, and printed SIGNOFF FAIL (exit 1), because the open rows of `signoff/pending` count as
failures under the release bars. It was not run on 4fb91c1, whose open rows are the same ten
(model_agreement, test_sweep_points, test_sweep_span, test_sweep_settled, model_agreement_settled,
test_mode_residual, por_fall and the three brown-out rows).

The quiescent bench also holds V_L at 1.45 V from a stiff supply. There both shunts conduct 3.4 mA
at tt and 3.6 mA at ff_hot, and the supply current less the shunts' channel current
(housekeeping_top_na) is 9.2 uA at both, all of it the clamps' drive (CI run above). A signoff sim
of the same bench and cells at ss_cold gave 2.9 mA and 0.14 uA. The tag reaches 1.45 V only
with power to spare, so the leakage row is held below the clamp.

`make crossings` (doc/records/crossings.txt, schematic, nominal devices) ran each block's shortest
bench at four crossings, on the cells of commit 272bd3d. The POR releases too early and does not
hold reset from zero at ff, 0 C and 1.0 V (0.483 V, with the reference still starting), and reset
falls at 0.539 V at ss with bcs passives. At ff, 1.2 V and 27 C with wcs passives the housekeeping
draws 339.9 nA at 1.2 V, above the 300 nA that the specification sets at the typical corner,
because 1.2 V lies at that crossing's clamp knee, where the shunt carries 80.6 nA. These misses
are listed on the pending list. The limiter's margin, behind the chain's own line at each
crossing, is 63.1 deg at ff with wcs passives, its least.

## How the RF benches run

Each RF bench is a plain deck run by `benches/rf_run.py BENCH`, which reads the bench's deck,
available power and load from `benches/conditions.toml`. The power-up benches, the efficiency
bench and the model's presets read the same table, so a condition is changed there alone.

The bench first takes the chain's own line at its corner. The multiplier behind the match and the
50 ohm source is run with V_L held at 1.0 and 1.4 V, its stage nodes preset at k/8 of V_L, for
400 cycles at 20 points a cycle. The mean output current over the last 100 cycles at each value
gives a line (volts behind ohms). A state run then powers the whole circuit up from every node at
0 V along that line with the carrier off, so that RST_N and every latch come from the circuit's
own start-up. Its last point starts the RF run, which settles 400 cycles and measures C_L dV_L/dt
and the chain's current over the next 100. From the second run on, the line through the last two
such points drives the next state run. Near balance the state run also takes an extra current
into V_L, moved by secant steps on the imbalance. The solver stops within 5 nA, after 10 steps,
or when a step moves neither the preset, the imbalance nor that extra current, and the run
nearest balance gives the figures. vl_ready is V_L only
where reset was released in the state run and stays released over the measured cycles.

rf_m15dbm then repeats the run nearest balance and switches the carrier to 0 dBm over 20 cycles
at its end, for 2,000 cycles more (step_peak_v, step_rst_n_min_v, step_rst_high). The -15 dBm
figures are taken from the same 100 cycles before the step.

Two recorded runs check the solver and the time step, both at tt on commit 3ee77e7 (schematic
cells, extracted multiplier). `make preset-check` started rf_m15dbm from first lines moved to meet
the load 100 mV above and below the model's preset. The two ended at 1.2395 and 1.2404 V, 0.9 mV
apart (doc/records/preset_check.txt). `make points-per-cycle` found 20 and 40 points a cycle
0.24 mV and 3.5 nA apart in V_L and residual, outside 0.2 mV and 1 nA, so the RF benches keep 40
(doc/records/points_per_cycle.txt).

## Power-up benches

`benches/powerup.py BENCH` takes the chain's line at the bench's power as above and powers
`junrect_housekeeping` up from every node at 0 V through that line, with 20 pF of cap_cmim on VL,
the bench's load, and VDDT and the scan pins open on their pull-downs. That line is taken at 20
points a cycle, where Gear damps the match's tank, so it gives less current than the chain, most at
low power, and these benches' tags run further below their clamps than the circuit's. With V_L held
at 1.0 V at tt it gives 1.99, 4.72 and 56.4 uA at -18, -15 and 0 dBm, where 160 points a cycle under
trap give 2.49, 5.38 and 58.0 uA, so the line's current is 20, 12 and 2.6 % short (scratch runs of
the line deck on the extracted multiplier of 1ba8b12). The run is 300 us long at steps of at most 50
ns, repeated at 20 ns where ngspice stops with timestep too small. The load fades out below 0.1 V,
as the tag's logic draws nothing without a supply. RST_N counts as high while it is more than 0.1 V
above V_L/2.

| Bench | Line | Load | Figures |
|---|---|---|---|
| powerup_m15dbm | -15 dBm | 2 uA | released, release_v, vl_end, drift_mv (last 10 % of the run) |
| powerup_0dbm | 0 dBm | none | vl_peak, released, drift_mv |
| powerup_m20dbm | -20 dBm | 1 uA | released (stretch) |
| brownout | -15 dBm, then 0 dBm | 2 uA | fall_v, reentry_peak_v, released_after |
| carrier_gap | -15 dBm, -20 dBm for 1, 3 and 6 us, then 0 dBm | 2 uA | rst_high, and per gap vl_rise_v, vl_min_v, rst_margin_v, vl_peak_v |
| carrier_arrival | -18 dBm, or -15 dBm held at 1.15 V; then 0 dBm | 2 uA, or the load for 1.15 V; none from the arrival | per case vl_arrival_v, g_arrival_v, settle_drift_mv, vl_peak_v, above_us |

released is 1 where RST_N rose and did not fall again before the end. The brownout bench powers up
along the -15 dBm line for 300 us, then turns the carrier off, so V_L falls under the load. A first
run finds V_L where RST_N falls, and a second run brings the 0 dBm line back where V_L is 0.1 V
below that. Both lines are current sources set by the carrier's envelope times (volts - V_L)/ohms,
because a resistor would drain V_L once its source falls, where the chain's diodes block.

The carrier_gap bench powers up along the -15 dBm line for 300 us, moves to the -20 dBm line for
the gap and then to the 0 dBm line, each change over 20 RF cycles (22 ns), and runs 100 us past
the last one. No line draws current from V_L. Each gap is a run of its own. rst_high is 1 where
reset was released before every gap, RST_N then stayed high to the end in every gap where V_L
stayed above 0.90 V (the highest allowed release less the hysteresis), and at least one gap was
judged that way. Each gap's vl_peak_v, the highest V_L after the 0 dBm line arrives, is held to
1.45 V by its own row (carrier_gap_peak_1us, _3us and _6us).

The carrier_arrival bench settles the tag for 350 us, then drops its load and moves to the 0 dBm
line over 20 RF cycles, and runs 100 us past that. The light case settles at -18 dBm with 2 uA.
The hold case settles at -15 dBm with the load that holds V_L at 1.15 V: the line's current at
1.15 V less what the housekeeping draws with V_L held at 1.15 V for 200 us (mean of the last
50 us, printed as housekeeping_hold_na). Its peaks are held to 1.45 V by own rows
(carrier_arrival_light_peak and _hold_peak); above_us is the time V_L spends above 1.45 V.

## Limiter loop bench

`benches/limiter_loop.py` takes the chain's line at -15 dBm and at 0 dBm as the RF benches do, and
runs `benches/limiter_loop.sp` with the chain as a Norton source behind the line's resistance, in
parallel with the 20 pF reservoir. The reference and the limiter sit on VL, where a 1 GH inductor
breaks the loop for AC while it carries the operating point. For each clamp current the Norton
current is stepped until the shunts carry it (0.1, 0.3, 1 and 3 uA on the -15 dBm line with the
tag's 2 uA, and 10, 30 and 100 uA on the 0 dBm line unloaded), and the return ratio at VL gives
phase_margin_deg and ugf_hz. The bench also prints clamp_v, shunt_ua and both resistances
(chain_m15dbm_kohm, chain_0dbm_kohm).

`make powerup-rf` runs the whole circuit from 0 V under the 915 MHz source at -15 dBm with 2 uA at
tt, ss_cold and ff_hot side by side (bench powerup_rf, which no row asks for). Each run is now
128,100 cycles (140 us) at 20 points a cycle, about 4 million time points and 6 hours, so it is
kept out of the sign-off. It fails where the highest cycle mean of V_L lies in the last 5 % of the
run, and its output is recorded in `doc/records/powerup_rf.txt`, with the figures measured again
by `make powerup-rf-figures` where the measurement changed.

The recorded run is of commit 88c9903, before the POR's carrier-step fix and the limiter's
protection-gate hold, with 73,200 cycles (80 us), the extracted multiplier and schematic
housekeeping. Its figures, measured again with the release judged on cycle means:

| Corner | Reset released | V_L peak | V_L at the end, drift over 100 cycles | Verdict |
|---|---|---|---|---|
| tt | at 75.2 us, V_L 1.238 V | 1.270 V at 58 us | 1.238 V, 0.014 mV | met |
| ss_cold | not within 80 us | 1.249 V at 65 us | 1.204 V, 0.012 mV | failed: the run ended first (the power-up along the chain's line released at 98 us on those cells) |
| ff_hot | at 45.6 us, V_L 1.199 V | 1.200 V at the end | 1.200 V, 0.00003 mV | failed: V_L still rises by microvolts at the clamp, so its peak lies in the last 5 % |

## Multiplier layout

`scripts/layout/multiplier.tcl` draws the multiplier in Magic with the kit's own device
generators, and `make layout` writes `build/layout/multiplier.gds`. The eight DTMOS diodes lie
in a row at a 15 um pitch, each in its own n-well with an n-tap guard ring on its cathode. Each
coupling capacitor is placed above its diode and each storage capacitor below, so the four RF
plates are 30 um apart and a TopMetal2 tree feeds them over equal paths. The four reservoir
plates share one Metal5 sheet at VSS under the storage row. A ring of substrate ties surrounds
the block, with a second row of ties under the diodes.

![Multiplier layout](doc/multiplier_layout.png)

| Port | Layer |
|---|---|
| RF | TopMetal2, top edge |
| VL | TopMetal1, over the reservoir |
| VSS | Metal1, substrate-tie ring |

`signoff/multiplier.toml` holds the layout's DRC, LVS and extraction, and one row on the
extracted multiplier driven alone at 100 MHz and 400 mV. `signoff/multiplier_rules.toml` holds
the project's own measurement of LU.b and the wide-line spacing rules (`scripts/kit_rules.py`),
because a configuration of kind analog takes only benches that simulate its cell.

## Match

The off-core match is chosen for the extracted chain. `make chain-input` drives the extracted
multiplier at tt with V_L held at 1.2 V and records its input capacitance, conductance and
coupling in `doc/records/chain_input.txt`. At the 2.2 uA point the chain loads RF with 0.228 pF
and 17.6 kOhm, and 0.921 of the RF swing reaches each diode (extracted layout). These figures are
in `model/design.py`, and `make sizing` lets the model pick the series inductor and the shunt
cap_cmim that give the chain the highest RF voltage at tt (`doc/records/sizing.txt`). The chain
alone carries more capacitance than a conjugate match wants, so the model resonates it with
123.5 nH and takes the smallest shunt offered (3.2 by 3.2 um, 15 fF). The values are kept at
every corner. The model gives a chain-loaded Q at the RF node (omega C R) of 9.8 to 15.0 over
the corners with V_L held from 1.0 V to the clamp, within the limit of 20.

## Test sweep fit

In test mode the tester drives the RF pad at 100 MHz and 400 mV peak, steps the sink code and
reads V_L on ATEST. `model/fitter.py` fits I_S of one diode, nphi_t and an offset current to that
sweep, and `model/field.py` predicts V_L and ripple at 915 MHz against available power and load
from the fitted figures, with the match of `model/design.py` and the corner's cap_cmim spread.
You run the fit with

    build/venv/bin/python -m model.fitter SWEEP.csv

A sweep file is CSV with the header `code,i_l_a,v_l_v`, one row a point (I_L in A as programmed,
V_L in V as read), and comment lines starting with `#`. The fit counts the meter's 10 Mohm and the
coupling of each diode, and uses only the points with V_L from 0.35 to 1.2 V. It counts no pump
drop, because on the sine carrier every diode conducts at the peak of its node, where the pump
capacitors' sawtooth passes through its mean (Design failures, section Model agreement).
`--pump-capacitance` adds the I/(fC) drop of a chain pumped by a square clock. It exits with status
1 and a message when fewer than 8 points lie in that window, when their I_L spans less than a
factor 8, or when the file is garbled. The options `--vp`, `--frequency`, `--pump-capacitance`,
`--stages`, `--coupling` and `--meter-ohms` describe another chain or tester, and default to the
design's values. It prints these lines:

| Line | Meaning |
|---|---|
| `i_s_a` | I_S of one diode (A) |
| `n_phi_t_v` | nphi_t (V) |
| `offset_a` | current on V_L beyond the sink and the meter (A) |
| `points` | points in the fit window |
| `span` | highest over lowest I_L of those points |
| `rms_mv` | rms residual of V_L (mV) |

The test sweeps in `tests/cases/sweeps/` are written by `make_sweeps.py` beside them, which
solves the diode's cycle-mean balance by quadrature rather than by the model's Bessel form. They
carry the square-clock pump drop of 1 pF at 100 MHz, so their tests give the fitter that chain.

The model_agreement bench runs this fit on the whole circuit's test sweep and compares
`model/field.py` with the extracted multiplier behind the match at -15 dBm, at the load where the
transistors give 1.06 V. Its field runs take 160 points a cycle at reltol 1e-5, because Gear at
40 points a cycle damps the match's tank and the chain's current came out 3.4 % low at tt.

## Using the project

You need the tools of this machine's image (xschem, ngspice with d_cosim and Icarus Verilog,
Magic, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, default
`/opt/orfs/flow`, the IHP SG13G2 PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off
command. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`
with its reason. The Makefile makes its own Python environment in `build/venv` from
`requirements.txt` on first use.

Run the main job, the whole circuit at -15 dBm and tt (about 6 minutes):

    make sim-rf_m15dbm

Run the tests (Python tests, then `signoff run` on every configuration in `signoff/`):

    make test

`.ci/run` installs what is missing (apt and pip), gives xschem its folder in `HOME`, and runs
`make test`.

| Target | What it does |
|---|---|
| `make netlists` | xschem netlists of the leaf cells, with estimated wire loads |
| `make layout` | the multiplier's layout, drawn by Magic |
| `make layout-image` | `doc/multiplier_layout.png` from the layout |
| `make sim-BENCH` | one bench at tt |
| `make test` | Python tests and the whole sign-off |
| `make model-params` | DTMOS diode fit at each corner into `model/dtmos_params.json` |
| `make chain-input` | input capacitance, conductance and coupling of the extracted multiplier, recorded in `doc/records/` |
| `make preset-check` | rf_m15dbm from a first line moved to meet the load 100 mV above and below the model's preset, recorded in `doc/records/` |
| `make points-per-cycle` | rf_m15dbm at tt with 20 and 40 points a cycle, compared in `doc/records/points_per_cycle.txt` |
| `make powerup-rf` | whole circuit from 0 V at -15 dBm at three corners, recorded in `doc/records/powerup_rf.txt` |
| `make crossings` | each block's shortest bench at the corner crossings, recorded in `doc/records/crossings.txt` |
| `make test-window` | sink codes in the test sweep's fit window at each corner, with the diodes' width scaled, recorded in `doc/records/test_window.txt` |
| `make vl-power`, `make clamp-curve`, `make reset-curve` | the datasheet's transistor curves, recorded in `doc/records/` |
| `make datasheet` | the datasheet's pictures in `doc/datasheet/` from those records and the model |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf-cell schematics and symbols (xschem) |
| `scripts/schematics/` | the scripts that type out the regular schematics |
| `spice/` | hand-written top level `junrect` and the L-match include |
| `benches/` | ngspice testbenches and the RF preset solver |
| `rtl/` | scan chain (SystemVerilog) |
| `model/` | closed-form rectifier model, diode and sweep fits, field model, match and presets |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design review, design failures, recorded runs |

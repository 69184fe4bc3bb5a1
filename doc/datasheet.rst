junrect datasheet
=================

junrect is the RF-to-DC front end of a passive 915 MHz sensor tag in IHP SG13G2. An 8-diode
Dickson chain of DTMOS-connected sg13_lv pMOS diodes charges a 20 pF reservoir to V_L. A shunt
limiter holds V_L near its nominal 1.22 V, and a power-on reset (RST_N) tells your tag's logic
when V_L is usable. In test mode a tester-powered scan chain switches a 125 nA-step current sink
onto V_L and brings V_L out on ATEST, so that you can characterise the rectifier without a 915 MHz
source.

::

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
      VDDT (tester 1.2 V) -- scan chain -- testif (pull-downs, HKOFF, VREF follower)

You must place the L-match off the core with the values above. The match was chosen for the
extracted chain at tt and is kept at every corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 18 38

   * - Pin
     - Type
     - Direction
     - Voltage range
     - Function
   * - RF
     - RF
     - in
     - set by the input power
     - 915 MHz carrier after the off-core L-match, or the tester's 100 MHz drive
   * - VL
     - power
     - out
     - 1.0 to 1.45 V
     - rectified rail for the tag
   * - VSS
     - ground
     - in
     - 0 V
     - ground and substrate
   * - RST_N
     - digital, VL domain
     - out
     - 0 to V_L
     - low while V_L is below the release threshold
   * - VDDT
     - power
     - in
     - 1.2 V, or open
     - tester supply of the scan chain and the mux gates
   * - SCAN_CLK, SCAN_IN, SCAN_LOAD, SCAN_RST_N
     - digital, VDDT domain
     - in
     - 0 to VDDT
     - shift clock, data, update strobe and asynchronous reset, each pulled down
   * - SCAN_OUT
     - digital, VDDT domain
     - out
     - 0 to VDDT
     - end of the shift register
   * - IREF
     - analog current
     - in
     - 0 to V_L
     - 125 nA bench current for the sink
   * - ATEST
     - analog
     - out
     - 0 to V_L
     - mux output, pulled to VSS while the mux is disabled

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - V_L span
     - 1.0
     - 1.22
     - 1.45
     - V
   * - Available input power at 915 MHz, 50 ohm source
     - -20
     - -15
     - 0
     - dBm
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - VDDT in test mode
     - 1.14
     - 1.2
     - 1.26
     - V
   * - IREF in test mode
     -
     - 125
     -
     - nA

Normal operation
----------------

In the field you leave VDDT open. The test interface's pull-downs then hold every scan input and
every test bit low, so the sink and the mux are off and the housekeeping runs from V_L. RST_N is
held low from V_L = 0 V, rises once V_L passes the release threshold and a timer of about 20 us
has run, and is asserted again when V_L falls slowly below the fall threshold. A fast rise of V_L,
such as a 0 dBm carrier that arrives after a weak spell, leaves RST_N high, because the reset
logic runs from V_L through a filter of about 1 us. Such a carrier keeps V_L below 1.45 V also
when your tag has run below the clamp for long: the limiter keeps its shunt's gate near the
shunt's onset there, at a cost of 12 to 32 nA at 1.15 V (quiescent bench, schematic, CI run of
commit 4fb91c1 at tt and ff_hot and a signoff sim of the same cells at ss_cold). RST_N's high
level is that filtered supply, 10 mV below V_L at tt and 1.2 V, and 42 mV below at ff_hot and
1.45 V (quiescent bench in the CI run of commit 4fb91c1, schematic). The limiter needs neither
RST_N nor the reference to clamp.

Results
-------

The figures below are from the sign-off in the clean-clone CI run of commit 4fb91c1. The
multiplier is the extracted layout, the other cells are schematic netlists with estimated wire
loads, and rows marked with 10 samples run mismatch. The reset fall (own row, 0.65 V) is met at
tt and ff_hot but not at ss_cold, and the model's agreement with the extracted multiplier at
-15 dBm (+-60 mV) is +53.2 mV at tt, with no fit at ss_cold and ff_hot (README, section Results).

.. list-table::
   :header-rows: 1
   :widths: 26 20 12 8 8 8 18

   * - Parameter
     - Condition
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - V_L with reset released
     - -15 dBm, 2 uA
     - >= 1.0 V
     - 1.236 V
     - 1.204 V
     - 1.194 V
     - whole circuit, extracted multiplier
   * - V_L drift over the last 100 cycles
     - -15 dBm, 2 uA
     - +-2 mV
     - 0.012 mV
     - 0.022 mV
     - 0.001 mV
     - whole circuit, extracted multiplier
   * - Efficiency at the best sink code
     - -15 dBm
     - >= 10 %
     - 15.1 %
     -
     -
     - whole circuit, extracted multiplier
   * - V_L unloaded
     - 0 dBm
     - <= 1.45 V
     - 1.248 V
     - 1.215 V
     - 1.209 V
     - whole circuit, extracted multiplier
   * - Peak V_L in a 0 dBm carrier step
     - settled at -15 dBm
     - <= 1.45 V
     - 1.357 V
     - 1.328 V
     - 1.316 V
     - whole circuit, extracted multiplier
   * - RST_N high when 0 dBm follows a -20 dBm gap of 1, 3 or 6 us
     - settled at -15 dBm, 2 uA
     - high while V_L >= 0.90 V
     - high
     - high
     - high
     - housekeeping on the extracted chain's lines
   * - Peak V_L when 0 dBm follows a -20 dBm gap of 1, 3 or 6 us
     - settled at -15 dBm, 2 uA
     - <= 1.45 V
     - 1.378 V
     - 1.343 V
     - 1.359 V
     - housekeeping on the extracted chain's lines
   * - Peak V_L when 0 dBm arrives on a tag below its clamp
     - settled at -15 dBm, V_L 1.15 V
     - <= 1.45 V
     - 1.409 V
     - 1.352 V
     - 1.401 V
     - housekeeping on the extracted chain's lines
   * - Reset release, 10 samples
     - slow and fast ramps
     - 0.76 to 0.98 V
     - 0.881 to 0.919 V
     - 0.829 to 0.921 V
     - 0.842 to 0.881 V
     - schematic block
   * - Reset hysteresis, 10 samples
     - slow ramp
     - >= 80 mV
     - 227 mV least
     - 396 mV least
     - 178 mV least
     - schematic block
   * - Limiter phase margin
     - 0.1 to 100 uA, chain's own line
     - >= 45 deg
     - 64.6 deg
     - 64.8 deg
     - 63.2 deg
     - schematic block
   * - Housekeeping current
     - V_L 1.2 V
     - <= 300 nA
     - 183 nA
     -
     -
     - schematic block
   * - Sink code error, 10 samples
     - codes 1 to 31, 0.3 to 1.2 V
     - +-10 %
     - -1.8 to 1.0 %
     - -1.4 to 1.4 %
     - -3.5 to 0.6 %
     - schematic block
   * - Mux error
     - 10 Mohm and 10 pF, 0.3 to 1.2 V
     - +-5 mV
     - -0.26 to -0.09 mV
     - -0.35 to -0.12 mV
     - -0.18 to -0.05 mV
     - schematic block
   * - V_L (stretch)
     - -20 dBm, 1 uA
     - >= 1.0 V
     - 0.945 V
     - 0.203 V
     - 1.182 V
     - whole circuit, extracted multiplier
   * - Model V_L less the transistors'
     - -15 dBm, load for 1.06 V
     - +-60 mV
     - +53.2 mV
     - no fit
     - no fit
     - model on the fitted test sweep, against the extracted multiplier
   * - Test sweep points in 0.35 to 1.2 V
     - 100 MHz, 400 mV, hk_off
     - >= 8
     - 8
     - 0
     - 12
     - whole circuit in test mode, extracted multiplier

Test mode
---------

The tester characterises the rectifier through the scan chain, the sink and the mux. You run a
sweep point as follows:

1. Hold SCAN_RST_N low and power VDDT at 1.2 V, with the carrier off.
2. Release SCAN_RST_N. Both registers are then clear, which is normal mode.
3. Shift the 8-bit word in on SCAN_IN, MSB first, one bit on each rising edge of SCAN_CLK with
   SCAN_LOAD low.
4. Hold SCAN_LOAD high across exactly one rising edge of SCAN_CLK. That edge copies the word
   into the update register, and the shift register holds meanwhile.
5. Drive RF at 100 MHz and 400 mV peak through 50 ohm, and feed 125 nA into IREF.
6. Read ATEST into 10 Mohm and 10 pF.
7. Shift and load the next code, and read ATEST again.

For a sweep of V_L the word sets hk_off and mux_en and leaves mux_sel at 0 (VL), so it is the sink
code plus 0xC0. Apply the carrier only after the first word is loaded. While VDDT ramps with the
chain out of reset, random update bits can set hk_off before VDDT biases the test clamp, and at
ff_hot V_L can then pass 1.45 V. Wait 300 us after each update before you read ATEST, because
V_L and the sink's mirror both settle over tens of microseconds. V_L settles on 30 pF behind the
chain's output resistance, and the sink's current settles as IREF charges the gates of every
mirror pair. The test sweep bench of the Results gives the housekeeping and the sink the same
300 us after each update, with V_L held, before its RF run.

A change of the mux channel takes two updates. mux_sel is accepted only by an update that finds
mux_en low and leaves it low, so you first load the new channel with mux_en low and then enable
the mux. From an enabled mux the first update only disables it, whatever it carries for mux_sel.

.. list-table:: Update word
   :header-rows: 1
   :widths: 12 14 10 64

   * - Update bit
     - Output
     - Reset
     - Function
   * - 7
     - hk_off
     - 0
     - stops the reference, POR and detector bias for the sweep
   * - 6
     - mux_en
     - 0
     - closes the mux onto ATEST
   * - 5
     - mux_sel
     - 0
     - mux channel (0 = VL, 1 = VREF_BUF), accepted only by an update that finds mux_en low and
       leaves it low, otherwise kept
   * - 4:0
     - sink_code
     - 0
     - sink current in 125 nA steps

The sweep is fitted with ``build/venv/bin/python -m model.fitter SWEEP.csv``, which gives I_S of
one diode, nphi_t and an offset current from the points with V_L from 0.35 to 1.2 V.

Curves
------

``make datasheet`` draws these pictures from the records in ``doc/records/`` and the model.

.. image:: datasheet/vl_power.png
   :alt: V_L against available power

The lines are the model (``model/field.py``) with the DC fit of the DTMOS diode at tt, for the
multiplier alone with the 10 Mohm meter and no housekeeping, and the points are the extracted
multiplier behind the L-match at tt from ``make vl-power`` (``doc/records/vl_power.txt``, commit
ceba99e). The multiplier has no limiter, so the twelve points above 2 V are dropped, and
the point at -20 dBm and 2 uA was not run, because the chain carries less than 2 uA even at
0.05 V. Where both exist, the model lies about 0.1 V above the transistors (1.074 against
0.975 V at -20 dBm and 1 uA, 1.615 against 1.490 V at -17.5 dBm and 2 uA). The model counts no
pump drop on the sine carrier (README, section Test sweep fit).

.. image:: datasheet/efficiency_code.png
   :alt: Efficiency against the sink code

The line is the model at tt with the same fit, 0.2 uA of housekeeping and V_L held at or below
the clamp's 1.22 V, and the points are the two codes that the efficiency bench ran on the whole
circuit (extracted multiplier, schematic housekeeping) in the clean-clone CI run of commit
dbd575b (``doc/records/efficiency_codes.txt``).

.. image:: datasheet/clamp.png
   :alt: V_L against the feed current

The curves are the schematic limiter and reference on 20 pF with nominal devices, fed by a DC
current stepped from 0.1 to 100 uA after a start at 2 uA, from ``make clamp-curve``
(``doc/records/clamp_curve.txt``, commit d99f616). Below 0.15 uA at tt and 0.3 uA at ff_hot
the housekeeping takes the whole feed, so V_L settles below the clamp where the housekeeping's
current has fallen to the feed. A hollow point still moved by more than 0.1 mV over the last
tenth of its step.

.. image:: datasheet/reset.png
   :alt: RST_N against V_L

The curves are the schematic reference and POR with nominal devices on 20 pF, ramped through
1 kohm in 1 ms to the corner's supply (1.2, 1.0 and 1.45 V) and back, from ``make reset-curve``
(``doc/records/reset_curve.txt``, commit 086bf2a). Reset is released at 0.865 to 0.900 V.
It falls at 0.670 V (tt) and 0.676 V (ff_hot), but at ss_cold only at 0.448 V, below the
specification's 0.65 V, which is an open item.

.. image:: datasheet/layout.png
   :alt: Multiplier layout

The picture is ``doc/multiplier_layout.png``, which ``make layout-image`` draws from the layout
of ``make layout``.

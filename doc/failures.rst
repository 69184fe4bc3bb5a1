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

Limiter
-------

Detector could not pull the gate low
   The first detector (an nMOS-load amplifier driving a 16 um shunt) never reached unity loop
   gain at ff_hot and 0.1 uA. The shunt's 200 nA of leakage exceeded the clamp current and held
   the gate at 0.03 V, which left the amplifier's output device in triode. Fix: output mirrors
   that swing the gate to within 0.15 V of either rail, so a 3 um shunt suffices and leaks five
   times less.

Loop bench below the load
   The Norton current of the loop bench was set below the load, which drove V_L to -0.11 V and
   gave a false figure at 0.1 uA. Fix: the Norton current is solved for the clamp voltage.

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
   The regenerative hysteresis switch on fF-scale nodes stops the transient with "timestep too
   small" at the release edge (por_ramp at tt, quiescent at tt).

Sink, mux and test interface
----------------------------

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

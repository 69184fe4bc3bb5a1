# junrect

junrect is the RF-to-DC front end of a passive 915 MHz sensor tag in IHP SG13G2. An 8-diode
Dickson chain of DTMOS-connected sg13_lv pMOS diodes charges a 20 pF reservoir to V_L, a shunt
limiter holds V_L near 1.22 V, and a power-on reset tells the tag's logic when V_L is usable. In
test mode a tester-powered scan chain switches a 125 nA-step current sink onto V_L and brings V_L
out on an analog pad, so that the rectifier can be characterised without a 915 MHz source.

```
 50 ohm --[ L-match: 153 nH (Q 30) series, 61 fF cap_cmim shunt ]-- RF --+
                              (off-core)                                 |
                                       multiplier: 8 DTMOS diodes, 1 pF pump caps
                                                                         |
   VSS --------------------------------------------------------- VL ---+--- C_L 20 pF
                                                                        +--- limiter: V_L/3 against VREF, 3 um shunt,
                                                                        |    power-up clamp until reset release
                                                                        +--- reference: VREF 0.40 V, 2 x 18 nA
                                                                        +--- por: RST_N, 8/17 of V_L against VREF
                                                                        +--- sink: 5 bits x 125 nA  <-- IREF
                                                                        +--- mux: VL, VREF_BUF ----> ATEST
   VDDT (tester 1.2 V) -- scan chain -- testif (pull-downs, HKOFF, VREF follower)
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

The scan chain (`rtl/scan_chain.sv`) holds sink_code[4:0], mux_sel, mux_en and hk_off. It is not
in the SPICE netlist yet: `junrect` holds its output nets low through the test interface's
pull-downs, which is field mode, and the test-mode benches drive the bits from the bench.

## Results

RESULTS

## Using the project

You need the tools of this machine's image (xschem, ngspice, Icarus Verilog, the IHP SG13G2 PDK
under `$PDK_ROOT`) and `signoff`, the project's sign-off command. Only a run whose last line is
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
| `make sim-BENCH` | one bench at tt |
| `make test` | Python tests and the whole sign-off |
| `make model-params` | DTMOS diode fit at each corner into `model/dtmos_params.json` |
| `make preset-check` | rf_m15dbm from presets 100 mV above and below the model's, recorded in `doc/records/` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf-cell schematics and symbols (xschem) |
| `scripts/schematics/` | the scripts that type out the regular schematics |
| `spice/` | hand-written top level `junrect` and the L-match include |
| `benches/` | ngspice testbenches and the RF preset solver |
| `rtl/` | scan chain (SystemVerilog) |
| `model/` | closed-form rectifier model, diode fit, match and presets |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design review, design failures, recorded runs |

* L-match, off-core
* Values are chosen once at tt by the sizing model (make sizing) and kept at every corner.
* The kit has no inductor model, so the inductor is an L with a series R for Q = 30.

.param match_l=123.5n
.param match_q=30

* Series L from the source, shunt cap_cmim at RF beside the extracted chain's 0.228 pF.
* The chain alone is more capacitance than a conjugate match wants, so the model takes the
* smallest shunt cap offered (15 fF), whose +-10% corners move the node by under 1%.
.subckt lmatch SRC RF VSS
lm SRC loss {match_l}
rm loss RF {2*3.14159265*915e6*match_l/match_q}
xcm RF VSS cap_cmim w=3.2e-6 l=3.2e-6 m=1
.ends lmatch

* L-match, off-core
* Values are chosen once at tt by the sizing model and kept at every corner.
* The kit has no inductor model, so the inductor is an L with a series R for Q = 30.

.param match_l=153n
.param match_q=30

* Series L from the source, shunt cap_cmim at RF beside the chain's own 0.13 pF.
* The cap is kept small (61 fF), so its +-10% corners move the total by about 3%.
.subckt lmatch SRC RF VSS
lm SRC loss {match_l}
rm loss RF {2*3.14159265*915e6*match_l/match_q}
xcm RF VSS cap_cmim w=6.4e-6 l=6.4e-6 m=1
.ends lmatch

.subckt winc_core vdd vss vddl vin vout vcm vc iref tgm gm_sel cap_sel cut

* BIAS AND TUNING CONVERTER
xbias vdd vss iref vc vbt vbg vbnc vbp vbpc ig1 ig2 ig3 ig4 ig5 winc_bias

* LEVEL SHIFTERS
xlgm gm_sel gm_h gm_hn vddl vdd vss winc_lshift
xlcap cap_sel cap_h cap_hn vddl vdd vss winc_lshift
xlcut cut cut_h cut_hn vddl vdd vss winc_lshift

* LADDER
xota1 vdd vss vin n1 o1 cut_hn cut_h ig1 vbt vbg vbnc vbp vbpc winc_ota
xota2 vdd vss n1 vout n2 vdd vss ig2 vbt vbg vbnc vbp vbpc winc_ota
xota3 vdd vss vcm n2 n1 cut_hn cut_h ig3 vbt vbg vbnc vbp vbpc winc_ota
xota4 vdd vss n2 vcm vout vdd vss ig4 vbt vbg vbnc vbp vbpc winc_ota
xota5 vdd vss vcm vout vout vdd vss ig5 vbt vbg vbnc vbp vbpc winc_ota

* TEST GATES
xs1 o1 n1 gm_hn gm_h vdd vss winc_tgate
xs2 o1 tgm gm_h gm_hn vdd vss winc_tgate
* S3 closes while gm_sel or cap_sel is high, so it is two gates in parallel
xs3g tgm n1 gm_h gm_hn vdd vss winc_tgate
xs3c tgm n1 cap_h cap_hn vdd vss winc_tgate

* NODE CAPACITORS
* Each array is its node's total (C1 = C3 = 2.00 pF, C2 = 0.98 pF) less the device, switch and wire
* capacitance that the nodes bench reads with the arrays in place, and C3 also less the 0.10 pF VOUT load.
xc1a n1 vss cap_cmim w=17.30u l=17.30u $ four units of 0.451 pF, 1.806 pF for 0.194 pF of parasitics
xc1b n1 vss cap_cmim w=17.30u l=17.30u
xc1c n1 vss cap_cmim w=17.30u l=17.30u
xc1d n1 vss cap_cmim w=17.30u l=17.30u
xc2a n2 vss cap_cmim w=16.21u l=16.21u $ two units of 0.397 pF, 0.793 pF for 0.187 pF of parasitics
xc2b n2 vss cap_cmim w=16.21u l=16.21u
xc3a vout vss cap_cmim w=16.90u l=16.90u $ four units of 0.431 pF, 1.723 pF for 0.177 pF of parasitics and the 0.1 pF load
xc3b vout vss cap_cmim w=16.90u l=16.90u
xc3c vout vss cap_cmim w=16.90u l=16.90u
xc3d vout vss cap_cmim w=16.90u l=16.90u

* WIRE LOAD ESTIMATES, REMOVED ONCE THE CORE IS EXTRACTED
cw1 n1 vss 20f
cw2 n2 vss 15f
cw3 vout vss 15f
cwo o1 vss 10f
cwt tgm vss 15f
cwv1 n1 vdd 1f
cwv2 n2 vdd 1f
cwv3 vout vdd 1f
.ends winc_core

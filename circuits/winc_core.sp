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
* Each array is its node's total (C1 = C3 = 2.00 pF, C2 = 0.98 pF) less the device, switch and wiring
* capacitance that the nodes bench reads on the extracted core, and C3 also less the 0.10 pF VOUT load.
* Every array is 10 um units with one trim unit, on one pair of plates. The top plate is the node.
xc1_1 n1 vss cap_cmim w=10u l=10u
xc1_2 n1 vss cap_cmim w=10u l=10u
xc1_3 n1 vss cap_cmim w=10u l=10u
xc1_4 n1 vss cap_cmim w=10u l=10u
xc1_5 n1 vss cap_cmim w=10u l=10u
xc1_6 n1 vss cap_cmim w=10u l=10u
xc1_7 n1 vss cap_cmim w=10u l=10u
xc1_8 n1 vss cap_cmim w=10u l=10u
xc1_9 n1 vss cap_cmim w=10u l=10u
xc1_10 n1 vss cap_cmim w=10u l=10u
xc1_11 n1 vss cap_cmim w=10u l=10u
xc1_trim n1 vss cap_cmim w=4.06u l=4.06u
xc2_1 n2 vss cap_cmim w=10u l=10u
xc2_2 n2 vss cap_cmim w=10u l=10u
xc2_3 n2 vss cap_cmim w=10u l=10u
xc2_4 n2 vss cap_cmim w=10u l=10u
xc2_trim n2 vss cap_cmim w=8.29u l=8.29u
xc3_1 vout vss cap_cmim w=10u l=10u
xc3_2 vout vss cap_cmim w=10u l=10u
xc3_3 vout vss cap_cmim w=10u l=10u
xc3_4 vout vss cap_cmim w=10u l=10u
xc3_5 vout vss cap_cmim w=10u l=10u
xc3_6 vout vss cap_cmim w=10u l=10u
xc3_7 vout vss cap_cmim w=10u l=10u
xc3_8 vout vss cap_cmim w=10u l=10u
xc3_9 vout vss cap_cmim w=10u l=10u
xc3_10 vout vss cap_cmim w=10u l=10u
xc3_trim vout vss cap_cmim w=6.58u l=6.58u

* SUPPLY CANCEL
* Each OTA's supply feedthrough at 1 MHz has a part in phase with VDD (bench ota, supply_ns), which the
* fold node capacitor xcf cannot cancel. A small capacitor from VDD onto VOUT cancels it at the edge.
xcs vout vdd cap_cmim w=5.4u l=5.4u
.ends winc_core

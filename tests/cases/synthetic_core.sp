* Behavioural stand-in for winc_core with the same ports
* Gm = 6 uA/V per volt of VC above 1.2 V, so the 2.00 pF C1 tunes at VC = 2.23478 V.
.subckt winc_core vdd vss vddl vin vout vcm vc iref tgm gm_sel cap_sel cut
.param gm_slope=6u vc_on=1.2 c1=2.00p c2=0.98p c3=1.90p g_on=10m g_off=1p

* TRANSCONDUCTANCE AND BIAS CUT
Bgm gm vss v = max(v(vc, vss) - {vc_on}, 0)
Benable enable vss v = 0.5 - 0.5 * tanh((v(cut, vss) - 0.5 * v(vddl, vss)) / 0.02)
Riref iref vss 100k

* LADDER
B1 vss out1 i = {gm_slope} * v(gm) * v(enable) * (v(vin) - v(n1))
B2 vss n2 i = {gm_slope} * v(gm) * (v(n1) - v(vout))
B3 vss n1 i = {gm_slope} * v(gm) * v(enable) * (v(vcm) - v(n2))
B4 vss vout i = {gm_slope} * v(gm) * (v(n2) - v(vcm))
B5 vss vout i = {gm_slope} * v(gm) * (v(vcm) - v(vout))

* NODES
C1 n1 vss {c1}
C2 n2 vss {c2}
C3 vout vss {c3}
R1 n1 vcm 10g
R2 n2 vcm 10g
R3 vout vcm 10g
* A fixed coupling from VDD to N3 gives the supply rejection a finite value.
Csupply vdd vout 2f

* MODE SWITCHES
* Conductances rather than S elements, because ngspice 45 takes every S element as open in AC.
Bs1 s1 vss v = 0.5 * v(vddl, vss) - v(gm_sel, vss)
Bs2 s2 vss v = v(gm_sel, vss) - 0.5 * v(vddl, vss)
Bs3 s3 vss v = max(v(gm_sel, vss), v(cap_sel, vss)) - 0.5 * v(vddl, vss)
Bsw1 out1 n1 i = (v(out1) - v(n1)) * ({g_off} + {g_on} * (0.5 + 0.5 * tanh(v(s1) / 0.02)))
Bsw2 out1 tgm i = (v(out1) - v(tgm)) * ({g_off} + {g_on} * (0.5 + 0.5 * tanh(v(s2) / 0.02)))
Bsw3 tgm n1 i = (v(tgm) - v(n1)) * ({g_off} + {g_on} * (0.5 + 0.5 * tanh(v(s3) / 0.02)))
.ends winc_core

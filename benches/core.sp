winc_core alone in normal mode: DC gain with VIN through 1 kOhm and VOUT loaded with 0.1 pF

.param vcm = {vdd/2}
.param vc_fixed = 1.82

* SUPPLIES, REFERENCES AND MODE LINES
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvcm vcm 0 {vcm}
vvc vc 0 {vc_fixed}
iiref vdd iref 9.3u
vgm gm_sel 0 0
vcap cap_sel 0 0
vcut cut 0 0

* INPUT AND LOAD
vsrc vs 0 dc {vcm} ac 1
rsrc vs vin 1k
xdut vdd 0 vddl vin vout vcm vc iref tgm gm_sel cap_sel cut winc_core
cload vout 0 0.1p

* TGM is left on a small capacitance, as a bonded pad with the tester channel open
ctgm tgm 0 0.3p

.control
set num_threads=1
op
let vout_offset_mv = (v(vout) - v(vcm)) * 1e3
echo "vout_offset_mv = $&vout_offset_mv"
ac lin 1 100 100
let dc_gain_db = db(v(vout))
echo "dc_gain_db = $&dc_gain_db"
.endc
.end

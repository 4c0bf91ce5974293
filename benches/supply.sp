winc supply current in normal mode
.include ../circuits/winc_core.sp

.param vcm={vdd/2}
.param vc_nom=1.820

vvdd vdd 0 pwl(0 0 2u {vdd})
vvddl vddl 0 pwl(0 0 2u {vddl})
vvcm vcm 0 pwl(0 0 2u {vcm})
vvc vc 0 pwl(0 0 2u {vc_nom})
iiref vdd iref pwl(0 0 2u 9.3u)
vsrc vs 0 pwl(0 0 2u {vcm})
rsrc vs vin 1k
vgm gm_sel 0 0
vcap cap_sel 0 0
vcut cut 0 0

xdut vdd 0 vddl vin vout vcm vc iref tgm gm_sel cap_sel cut winc_core
cload vout 0 0.1p

* TGM floats on its pad in normal mode
vio vio 0 pwl(0 0 2u {vdd})
xpad 0 vddl 0 vio pad tgm sg13g2_IOPadAnalog
cchannel pad 0 20p
* the IO cell's resistor bodies sit on the global substrate node
.global sub!
vsub sub! 0 0

.control
set num_threads=1
tran 10n 40u 0 50n
meas tran idd avg i(vvdd) from=30u to=40u
meas tran vout_rest avg v(vout) from=30u to=40u
meas tran vcm_rest avg v(vcm) from=30u to=40u
let idd_ma = -idd*1e3
let vout_offset_mv = (vout_rest - vcm_rest)*1e3
echo "idd_ma = $&idd_ma"
echo "vout_offset_mv = $&vout_offset_mv"
.endc
.end

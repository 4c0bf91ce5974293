winc_ota headroom: saturation margins of the schematic OTA at its tuned VC, inputs and output swept

.param vc_tt = 1.802
.param vcm = {vdd/2}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
iiref vddr iref 9.3u
vvc vc 0 {vc_tt}
ven en vdd 0
venn en_n 0 0

* BIAS
* The four spare tuning currents are sunk at the DC level of the device's own Ig input, which is where
* the other four OTAs hold them in the filter. The sink is quiet in AC, because in the filter each of
* those inputs moves with its own OTA's signal and not with this one's.
xbias vddb 0 iref vc vbt vbg vbnc vbp vbpc ig1 ig2 ig3 ig4 ig5 winc_bias
eig igf 0 ig1 0 1
rig igf igs 1m
cig igs 0 1
vig2 ig2 igs 0
vig3 ig3 igs 0
vig4 ig4 igs 0
vig5 ig5 igs 0

* INPUTS: COMMON MODE, OWN OFFSETS, AND A DIFFERENTIAL SOURCE SPLIT BY TWO GAINS
vcm cm 0 {vcm}
vcmo cmi cm 0
vpo inpo cmi 0
vno inno cmi 0
vd vd 0 0 ac 1
eip inp inpo vd 0 1
ein inn inno vd 0 0

* DEVICE UNDER TEST
xdut vdd 0 inp inn out en en_n ig1 vbt vbg vbnc vbp vbpc winc_ota

* OUTPUT: HELD AT VCM PLUS VSET AT DC, FREE INTO 2 PF AT 1 MHZ
* lhold is raised to 1 GH only for the AC runs. At 1 uH it still holds the output when an operating point
* falls back to ngspice's transient op, which happens at ff_cold with 0.6 V between the inputs.
xcl out 0 cap_cmim w=36.5u l=36.5u
lhold out hold 1u
vset hold cm 0

.control
set num_threads=1

* GM AS THE TESTER READS IT: INP STEPPED BY +-50 MV, INN AT VCM
dc vd -0.05 0.05 0.1
let iout = i(lhold)
let gm_uav = (iout[1] - iout[0]) / 0.1 * 1e6
echo "gm_uav = $&gm_uav"

* TUNING: VC MOVED UNTIL GM IS 6.2 UA/V
* The figures below are taken at the corner's own setting, as the tester leaves the part.
let vcx = @vvc[dc]
let vmax = @vdd[dc] - 0.2
set vmax = "$&vmax"
set va = "$&vcx"
set ga = "$&gm_uav"
let vcx = vcx + 0.1
set vb = "$&vcx"
alter vvc dc=$vb
dc vd -0.05 0.05 0.1
let gmb = (i(lhold)[1] - i(lhold)[0]) / 0.1 * 1e6
set gb = "$&gmb"
repeat 6
  let vn = $vb
  let dv = $vb - $va
  if abs(6.2 - $gb) > 1e-4 & abs(dv) > 1e-6
    let slope = ($gb - $ga) / dv
    if slope < 1
      let slope = 1
    end
    let vn = $vb + (6.2 - $gb) / slope
  end
  if vn > $vmax
    let vn = $vmax
  end
  if vn < 0.5
    let vn = 0.5
  end
  set va = "$vb"
  set ga = "$gb"
  set vb = "$&vn"
  alter vvc dc=$vb
  dc vd -0.05 0.05 0.1
  let gmb = (i(lhold)[1] - i(lhold)[0]) / 0.1 * 1e6
  set gb = "$&gmb"
end
let vc_tuned_v = $vb
let gm_tuned_uav = $gb
echo "vc_tuned_v = $&vc_tuned_v"
echo "gm_tuned_uav = $&gm_tuned_uav"

* HEADROOM: EACH INPUT AND THE OUTPUT AT VCM +-0.2 V, THEN AT VCM +-0.3 V
alter eip gain=0
alter ein gain=0
foreach a 0.2 0.3
  set worst = 10
  foreach sp -1 1
    foreach sn -1 1
      foreach so -1 1
        alter vpo dc=$sp*$a
        alter vno dc=$sn*$a
        alter vset dc=$so*$a
        op
        let m = vector(12)
        let m[0] = abs(@n.xdut.xpa.nsg13_hv_nmos[vds]) - @n.xdut.xpa.nsg13_hv_nmos[vdss]
        let m[1] = abs(@n.xdut.xpb.nsg13_hv_nmos[vds]) - @n.xdut.xpb.nsg13_hv_nmos[vdss]
        let m[2] = abs(@n.xdut.xta.nsg13_hv_nmos[vds]) - @n.xdut.xta.nsg13_hv_nmos[vdss]
        let m[3] = abs(@n.xdut.xtb.nsg13_hv_nmos[vds]) - @n.xdut.xtb.nsg13_hv_nmos[vdss]
        let m[4] = abs(@n.xdut.xga.nsg13_hv_nmos[vds]) - @n.xdut.xga.nsg13_hv_nmos[vdss]
        let m[5] = abs(@n.xdut.xgb.nsg13_hv_nmos[vds]) - @n.xdut.xgb.nsg13_hv_nmos[vdss]
        let m[6] = abs(@n.xdut.xrr.nsg13_hv_nmos[vds]) - @n.xdut.xrr.nsg13_hv_nmos[vdss]
        let m[7] = abs(@n.xdut.xfa.nsg13_hv_pmos[vds]) - @n.xdut.xfa.nsg13_hv_pmos[vdss]
        let m[8] = abs(@n.xdut.xca.nsg13_hv_pmos[vds]) - @n.xdut.xca.nsg13_hv_pmos[vdss]
        let m[9] = abs(@n.xdut.xdb.nsg13_hv_pmos[vds]) - @n.xdut.xdb.nsg13_hv_pmos[vdss]
        let m[10] = abs(@n.xdut.xnc.nsg13_hv_nmos[vds]) - @n.xdut.xnc.nsg13_hv_nmos[vdss]
        let m[11] = abs(@n.xdut.xns.nsg13_hv_nmos[vds]) - @n.xdut.xns.nsg13_hv_nmos[vdss]
        let low = vecmin(m)
        if low < $worst
          set worst = "$&low"
        end
      end
    end
  end
  set margin_$a = "$worst"
end
let headroom_mv = $margin_0.2 * 1000
let saturation_margin_mv = $margin_0.3 * 1000
echo "headroom_mv = $&headroom_mv"
echo "saturation_margin_mv = $&saturation_margin_mv"
.endc

.end

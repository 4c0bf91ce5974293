winc_ota block bench: the drawn OTA on a real bias, loaded with a node capacitance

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
xdut vdd 0 inp inn out en en_n ig1 vbt vbg vbnc vbp vbpc winc_ota_drawn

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

* GM FROM EACH INPUT AT THE TUNED VC
* The ladder's DC gain is -6.02 dB + 40 log10(gm_inp / gm_inn), so the two must match.
alter eip gain=0
alter ein gain=1
dc vd -0.05 0.05 0.1
let gm_inn_uav = (i(lhold)[0] - i(lhold)[1]) / 0.1 * 1e6
alter ein gain=0
alter eip gain=1
let gm_inp_uav = $gb
let gm_ratio_pct = (gm_inp_uav / gm_inn_uav - 1) * 100
echo "gm_inp_uav = $&gm_inp_uav"
echo "gm_inn_uav = $&gm_inn_uav"
echo "gm_ratio_pct = $&gm_ratio_pct"

* SUPPLY CURRENTS AND OFFSET CURRENT AT REST
* ibias_ua includes the five tuning currents.
op
let idd_ua = -i(vdd) * 1e6
let ibias_ua = -i(vddb) * 1e6
let ioffset_na = i(lhold) * 1e9
echo "idd_ua = $&idd_ua"
echo "ibias_ua = $&ibias_ua"
echo "ioffset_na = $&ioffset_na"

* GM AGAINST INPUT COMMON MODE, DIFFERENTIAL +-50 MV SPLIT EVENLY
alter eip gain=0.5
alter ein gain=-0.5
dc vd -0.05 0.05 0.1 vcmo -0.2 0.2 0.1
let iout = i(lhold)
let gcm = vector(5)
let k = 0
while k < 5
  let gcm[k] = (iout[2*k+1] - iout[2*k]) / 0.1
  let k = k + 1
end
let gm_cm_pct = 0
let k = 0
while k < 4
  let change = abs((gcm[k+1] - gcm[k]) / gcm[2]) * 100
  if change > gm_cm_pct
    let gm_cm_pct = change
  end
  let k = k + 1
end
echo "gm_cm_pct = $&gm_cm_pct"

* EXCESS PHASE AT 1 MHZ INTO THE LOAD, FOR EACH WAY THE INPUTS ARE DRIVEN
alter lhold 1e9
alter eip gain=1
alter ein gain=0
ac lin 1 1meg 1meg
let phase_inp_deg = -90 - 180 / pi * cph(v(out))
set lag_inp = "$&phase_inp_deg"
alter eip gain=0
alter ein gain=-1
ac lin 1 1meg 1meg
let phase_inn_deg = -90 - 180 / pi * cph(v(out))
set lag_inn = "$&phase_inn_deg"
alter eip gain=0.5
alter ein gain=-0.5
ac lin 1 1meg 1meg
let phase_sym_deg = -90 - 180 / pi * cph(v(out))
let phase_inp_deg = $lag_inp
let phase_inn_deg = $lag_inn
let phase_deg = phase_inp_deg
if abs(phase_inn_deg) > abs(phase_deg)
  let phase_deg = phase_inn_deg
end
if abs(phase_sym_deg) > abs(phase_deg)
  let phase_deg = phase_sym_deg
end
echo "phase_inp_deg = $&phase_inp_deg"
echo "phase_inn_deg = $&phase_inn_deg"
echo "phase_sym_deg = $&phase_sym_deg"
echo "phase_deg = $&phase_deg"

* SUPPLY FEEDTHROUGH AT 1 MHZ, AS THE CAPACITANCE FROM VDD THAT WOULD PUT THE SAME CURRENT INTO THE LOAD
* The bias and the reference current follow VDD with the device, as they do in the filter.
alter eip gain=0
alter ein gain=0
alter @vdd[acmag]=1
alter @vddb[acmag]=1
alter @vddr[acmag]=1
ac lin 1 1meg 1meg
let supply_ff = real(v(out)) * 2000
let supply_ns = -imag(v(out)) * 2 * pi * 1e6 * 2e-12 * 1e9
echo "supply_ff = $&supply_ff"
echo "supply_ns = $&supply_ns"
alter @vdd[acmag]=0
alter @vddb[acmag]=0
alter @vddr[acmag]=0

* OUTPUT RESISTANCE, OUTPUT MOVED BY +-100 MV
alter lhold 1u
alter eip gain=1
alter ein gain=0
dc vset -0.1 0.1 0.2
let iout = i(lhold)
let rout_mohm = 0.2 / abs(iout[0] - iout[1]) / 1e6
echo "rout_mohm = $&rout_mohm"

.endc

.end

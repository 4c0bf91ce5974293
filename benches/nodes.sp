winc node capacitances of the ladder in normal mode, from the admittance at 100 MHz, VOUT load included
.include ../circuits/winc_core.sp

.param vcm={vdd/2}
.param vc_nom=1.820

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvcm vcm 0 {vcm}
vvc vc 0 {vc_nom}
vlow low 0 0

* One copy of the core per node, each driven by a test current at its node
vsrc1 vs1 0 {vcm}
rsrc1 vs1 vin1 1k
iref1 vdd iref1 9.3u
xcore1 vdd 0 vddl vin1 vout1 vcm vc iref1 tgm1 low low low winc_core
cload1 vout1 0 0.1p
itest1 0 xcore1.n1 dc 0 ac 1

vsrc2 vs2 0 {vcm}
rsrc2 vs2 vin2 1k
iref2 vdd iref2 9.3u
xcore2 vdd 0 vddl vin2 vout2 vcm vc iref2 tgm2 low low low winc_core
cload2 vout2 0 0.1p
itest2 0 xcore2.n2 dc 0 ac 1

vsrc3 vs3 0 {vcm}
rsrc3 vs3 vin3 1k
iref3 vdd iref3 9.3u
xcore3 vdd 0 vddl vin3 vout3 vcm vc iref3 tgm3 low low low winc_core
cload3 vout3 0 0.1p
itest3 0 vout3 dc 0 ac 1

* TGM on its pad, tester channel open
ctgm1 tgm1 0 0.3p
ctgm2 tgm2 0 0.3p
ctgm3 tgm3 0 0.3p

.control
set num_threads=1
ac lin 1 100meg 100meg
let omega = 2*pi*100e6
let c1 = imag(1/v(xcore1.n1))/omega
let c2 = imag(1/v(xcore2.n2))/omega
let c3 = imag(1/v(vout3))/omega
let c1_total_pf = c1*1e12
let c2_total_pf = c2*1e12
let c3_total_pf = c3*1e12
echo "c1_total_pf = $&c1_total_pf"
echo "c2_total_pf = $&c2_total_pf"
echo "c3_total_pf = $&c3_total_pf"
.endc
.end

winc whole circuit with its synthesised mode logic: power-up and mode sequence
.include ../circuits/winc.sp

* On the extracted core the sparse solver stops with "timestep too small" at ss at 85 us, in the Gm monitor
* with VC at the bottom of the grid, and KLU with the 0.01 fF node shunt stops at ff_cold at 65 us, on a
* logic output. KLU with the 0.1 fF shunt of winc.toml runs through both. This deck runs no .noise.
.options klu

.param vcm={vdd/2}
.param vc_nom=1.820
.param vc_low=1.0

* SUPPLIES: VDD first, VDDL 10 us after VDD is up
vvdd vdd 0 pwl(0 0 5u {vdd})
vvddl vddl 0 pwl(0 0 15u 0 17u {vddl})
* The pad ring's supply is up from the start. Ramped with VDD, it stalls ngspice inside the kit's pad
* cell near 0.19 V at ss_hot (timestep too small), whatever the options.
vio vio 0 {vdd}
vvcm vcm 0 pwl(0 0 5u {vcm})
iiref vdd iref pwl(0 0 5u 9.3u)
vvc vc 0 pwl(0 0 5u {vc_nom} 80u {vc_nom} 80.1u {vc_low} 90u {vc_low} 90.1u {vc_nom})

* LOGIC INPUTS, VDDL levels with 1 ns edges
* TEST moves 100 ns after a clock edge, so the synchroniser samples a settled level and
* every corner sees the same sequence.
vclk clk 0 pulse(0 {vddl} 17u 1n 1n 124n 250n)
vrst rst_n 0 pwl(0 0 20u 0 20.001u {vddl})
vtest1 test1 0 pwl(0 0 95.1u 0 95.101u {vddl} 114.1u {vddl} 114.101u 0)
vtest0 test0 0 pwl(0 0 65.1u 0 65.101u {vddl} 95.1u {vddl} 95.101u 0 105.1u 0 105.101u {vddl} 114.1u {vddl} 114.101u 0)

* INPUT through 1 kOhm: 100 kHz and 4 MHz tones from 25 to 55 us, then Gm-monitor steps
vlevel vs1 0 pwl(0 0 5u {vcm} 70u {vcm} 70.1u {vcm-0.05} 75u {vcm-0.05} 75.1u {vcm+0.05} 80u {vcm+0.05} 80.1u {vcm}
+ 85u {vcm} 85.1u {vcm-0.05} 87.5u {vcm-0.05} 87.6u {vcm+0.05} 90u {vcm+0.05} 90.1u {vcm})
btone vs vs1 v = (time > 25u && time < 55u) ? 0.05*sin(6.283185307e5*(time-25u)) + 0.05*sin(2.513274123e7*(time-25u)) : 0
rsrc vs vin 1k

* DUT
xdut vdd 0 vddl vin vout vcm vc iref tgm test1 test0 clk rst_n winc
cload vout 0 0.1p

* TGM PAD AND TESTER CHANNEL: force VCM through a relay, or force 1 uA
xpad 0 vddl 0 vio pad tgm sg13g2_IOPadAnalog
cchannel pad 0 20p
* the IO cell's resistor bodies sit on the global substrate node
.global sub!
vsub sub! 0 0
vforce fv 0 pwl(0 0 5u {vcm})
vammeter fv fvm 0
srelay pad fvm relay 0 tester_relay
vrelay relay 0 pwl(0 1 98u 1 98.001u 0 104u 0 104.001u 1 108u 1 108.001u 0 113u 0 113.001u 1)
iforce 0 pad pwl(0 0 98u 0 98.001u 1u 104u 1u 104.001u 0 108u 0 108.001u 1u 113u 1u 113.001u 0)
.model tester_relay sw vt=0.5 vh=0.1 ron=50 roff=1e13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save vdd vddl vin vout tgm pad i(vammeter) i(vvdd) xdut.xcore.gm_h xdut.xcore.gm_hn xdut.xcore.cap_h xdut.xcore.cut_h xdut.gm_sel xdut.cap_sel xdut.cut
tran 5n 136u 0 10n
wrdata system.dat v(vdd) v(vddl) v(vin) v(vout) v(tgm) v(pad) i(vammeter) i(vvdd) v(xdut.xcore.gm_h) v(xdut.xcore.gm_hn) v(xdut.xcore.cap_h) v(xdut.xcore.cut_h) v(xdut.gm_sel) v(xdut.cap_sel) v(xdut.cut)
.endc
.end

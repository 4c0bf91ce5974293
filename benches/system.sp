* winc whole circuit with its synthesised mode logic: the stimulus of the three runs of
* benches/system.py, which sets three parameters for each. up=1 starts the run at the operating point
* with every supply up and the part in reset; up=0 powers it up from zero. tones=1 plays the tones.
* shift moves the mode sequence earlier, so that a run that starts powered up reaches it at once.
*
*   power-up       up=0 tones=0 shift=0
*   mode sequence  up=1 tones=0 shift=21u
*   tones          up=1 tones=1 shift=0

* On the extracted core the sparse solver stops with "timestep too small" at ss in the Gm monitor
* with VC at the bottom of the grid, and KLU with the 0.01 fF node shunt stops at ff_cold on a
* logic output. KLU with the 0.1 fF shunt of winc.toml runs through both. This deck runs no .noise.
* The current tolerance is ngspice's own 1 pA, tighter than the 100 pA of winc.toml: the logic and
* the level shifters hold their states on currents below 100 pA, and with 100 pA ngspice stopped
* with "timestep too small" at a clock edge of the mode sequence at ss and ff_cold.
.options klu
.options abstol=1e-12

.param vcm={vdd/2}
.param vc_nom=1.820
.param vc_low=1.0
.param reset_release={20u - 19u * up}
.param first_burst={17u + 100u * up}

* SUPPLIES: VDD first, VDDL 10 us after VDD is up
vvdd vdd 0 pwl(0 {up * vdd} 5u {vdd})
vvddl vddl 0 pwl(0 {up * vddl} 15u {up * vddl} 17u {vddl})
* The pad ring's supply is up from the start. Ramped with VDD, it stalls ngspice inside the kit's pad
* cell near 0.19 V at ss_hot (timestep too small), whatever the options.
vio vio 0 {vdd}
vvcm vcm 0 pwl(0 {up * vcm} 5u {vcm})
iiref vdd iref pwl(0 {up * 9.3u} 5u 9.3u)
vvc vc 0 pwl(0 {up * vc_nom} 5u {vc_nom} {39u-shift} {vc_nom} {39.1u-shift} {vc_low} {49u-shift} {vc_low} {49.1u-shift} {vc_nom})

* LOGIC INPUTS, VDDL levels with 1 ns edges
* The clock runs in bursts of six cycles: once VDDL is up, in reset, and from 100 ns after each TEST
* change, so the synchroniser samples a settled level and every corner sees the same sequence. The
* logic applies a change on the fifth rising edge (two synchroniser stages, then two break cycles),
* and the sixth shows that it holds. The clock is held still in between, because each of its edges
* costs the transient about 35 time points. The runs that start powered up move the first burst
* past their end, and the power-up run and the tone run end before the second.
vclk0 clk clk1 pulse(0 {vddl} {first_burst} 1n 1n 124n 250n 6)
vclk1 clk1 clk2 pulse(0 {vddl} {24.2u-shift} 1n 1n 124n 250n 6)
vclk2 clk2 clk3 pulse(0 {vddl} {54.2u-shift} 1n 1n 124n 250n 6)
vclk3 clk3 clk4 pulse(0 {vddl} {64.2u-shift} 1n 1n 124n 250n 6)
vclk4 clk4 0 pulse(0 {vddl} {73.2u-shift} 1n 1n 124n 250n 6)
vrst rst_n 0 pwl(0 0 {reset_release} 0 {reset_release + 1n} {vddl})
vtest1 test1 0 pwl(0 0 {54.1u-shift} 0 {54.101u-shift} {vddl} {73.1u-shift} {vddl} {73.101u-shift} 0)
vtest0 test0 0 pwl(0 0 {24.1u-shift} 0 {24.101u-shift} {vddl} {54.1u-shift} {vddl} {54.101u-shift} 0 {64.1u-shift} 0 {64.101u-shift} {vddl} {73.1u-shift} {vddl} {73.101u-shift} 0)

* INPUT through 1 kOhm: Gm-monitor steps, or 100 kHz and 4 MHz tones from 3 us in the tone run
vlevel vs1 0 pwl(0 {up * vcm} 5u {vcm} {29u-shift} {vcm} {29.1u-shift} {vcm-0.05} {34u-shift} {vcm-0.05} {34.1u-shift} {vcm+0.05} {39u-shift} {vcm+0.05} {39.1u-shift} {vcm}
+ {44u-shift} {vcm} {44.1u-shift} {vcm-0.05} {46.5u-shift} {vcm-0.05} {46.6u-shift} {vcm+0.05} {49u-shift} {vcm+0.05} {49.1u-shift} {vcm})
btone vs vs1 v = (time > 3u) ? tones * (0.05*sin(6.283185307e5*(time-3u)) + 0.05*sin(2.513274123e7*(time-3u))) : 0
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
vforce fv 0 pwl(0 {up * vcm} 5u {vcm})
vammeter fv fvm 0
srelay pad fvm relay 0 tester_relay
vrelay relay 0 pwl(0 1 {57u-shift} 1 {57.001u-shift} 0 {63u-shift} 0 {63.001u-shift} 1 {67u-shift} 1 {67.001u-shift} 0 {72u-shift} 0 {72.001u-shift} 1)
iforce 0 pad pwl(0 0 {57u-shift} 0 {57.001u-shift} 1u {63u-shift} 1u {63.001u-shift} 0 {67u-shift} 0 {67.001u-shift} 1u {72u-shift} 1u {72.001u-shift} 0)
.model tester_relay sw vt=0.5 vh=0.1 ron=50 roff=1e13

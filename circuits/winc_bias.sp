.subckt winc_bias vdd vss iref vc vbt vbg vbnc vbp vbpc ig1 ig2 ig3 ig4 ig5

* REFERENCE
* IREF itself biases every tail and sink. A line fed only by the external current stays quiet when VDD
* moves, while a PMOS-fed copy would carry supply ripple into all of them at once.
xpass iref vdd vbt vss sg13_hv_nmos w=1u l=0.6u $ joins the pin to the tail line, about 30 mV drop at 9.3 uA
xir vbt vbt sir vss sg13_hv_nmos w=40u l=12u ng=2 $ same as the OTA's tail
xsir sir vdd vss vss sg13_hv_nmos w=20u l=0.6u $ tail switch replica, same current density

* FOLD CASCODE GATE AND PMOS REFERENCE
xtcc vbpc vbnc tcc vss sg13_hv_nmos w=10u l=1u $ cascode, keeps vbpc off the tail line through xtc's Cgd
xtc tcc vbt stc vss sg13_hv_nmos w=20u l=12u $ one tail finger, 4.65 uA
xstc stc vdd vss vss sg13_hv_nmos w=10u l=0.6u $ tail switch replica, half size
* The cascode's gate hangs on vbnc, which this reference itself sets, so with no current here the bias can
* rest at zero. A small tail copy that bypasses the cascode always runs the reference.
xsu vbpc vbt vss vss sg13_hv_nmos w=1u l=12u $ start-up, about 5 % of the reference
xpcd vbpc vbpc vbq vdd sg13_hv_pmos w=5u l=0.5u $ half the OTA's fold cascode, same current density
xpdd vbq vbq vdd vdd sg13_hv_pmos w=10u l=1u $ half the OTA's dummy fold, so fa sits one dummy diode below VDD

* SINK CASCODE GATE
xpnc pnc vbq vdd vdd sg13_hv_pmos w=10u l=1u $ 4.65 uA copy of the reference
xpncc vbnc vbpc pnc vdd sg13_hv_pmos w=10u l=0.5u $ cascoded like the reference
* Two wide diodes in series rather than one long one: the same level at a fifth of the impedance, so
* the Cgd of the cascodes and switches on vbnc hardly move it when VDD does.
xnn1 vbnc vbnc nn1 vss sg13_hv_nmos w=10u l=1u $ upper diode, vbnc about 1.54 V, leaves about 0.75 V across the sink
xnn2 nn1 nn1 vss vss sg13_hv_nmos w=10u l=1u $ lower diode, same size

* FOLD GATE
* The fold diode sinks a tail copy and a sink copy, so the OTA's fold source delivers exactly what its tail
* and sink draw. The branch is doubled at the OTA's current density because its mismatch is common to
* all five OTAs and adds up in the filter's output offset. The copies share one cascode on the quiet
* vbnc line, because any capacitance from vbp to VSS lets vbp lag VDD and moves every fold source.
xpfs1 pfs vss vdd vdd sg13_hv_pmos w=100u l=0.5u $ fold switch replica, one for each fold source
xpfs2 pfs vss vdd vdd sg13_hv_pmos w=100u l=0.5u
xpfd1 pfx vbp pfs vdd sg13_hv_pmos w=30u l=12u ng=2 $ two fold sources, 37.2 uA
xpfd2 pfx vbp pfs vdd sg13_hv_pmos w=30u l=12u ng=2
xpfc vbp vbpc pfx vdd sg13_hv_pmos w=40u l=0.5u ng=4 $ four fold cascodes, same density as the OTA's
xnfk vbp vbnc nfp vss sg13_hv_nmos w=20u l=1u ng=4 $ cascode of all four copies, narrow with shared drains for little junction on vbp
xnft1 nfp vbt nft vss sg13_hv_nmos w=40u l=12u ng=2 $ two tail copies
xnft2 nfp vbt nft vss sg13_hv_nmos w=40u l=12u ng=2
xnfts1 nft vdd vss vss sg13_hv_nmos w=20u l=0.6u $ tail switch replicas
xnfts2 nft vdd vss vss sg13_hv_nmos w=20u l=0.6u
xnfd1 nfp vbt nfs vss sg13_hv_nmos w=40u l=12u ng=2 $ two sink copies
xnfd2 nfp vbt nfs vss sg13_hv_nmos w=40u l=12u ng=2
xnfs1 nfs vdd vss vss sg13_hv_nmos w=20u l=0.6u $ sink switch replicas
xnfs2 nfs vdd vss vss sg13_hv_nmos w=20u l=0.6u

* TUNING CONVERTER
* The Ig sources feed the triode gate, which sits up to 2.6 V at the top of the grid on a 3.0 V supply.
* L = 2.7 um keeps their Vdsat under that compliance, so Gm still rises with VC at VDD - 0.2 V. W stays at
* 10 um because the drain junction loads the bootstrapped gate and moves the OTA's excess phase.
xvc vpg vc vss vss sg13_hv_nmos w=1u l=18.4u $ long L sets the Gm scale, so the slow, hot part tunes well inside the grid; saturated up to VC = VDD - 0.2 V
xpga vpg vpg vdd vdd sg13_hv_pmos w=10u l=2.7u $ two copies in parallel, so Ig is half the converter current
xpgc vpg vpg vdd vdd sg13_hv_pmos w=10u l=2.7u
xpg1 ig1 vpg vdd vdd sg13_hv_pmos w=10u l=2.7u $ Ig to OTA 1
xpg2 ig2 vpg vdd vdd sg13_hv_pmos w=10u l=2.7u $ Ig to OTA 2
xpg3 ig3 vpg vdd vdd sg13_hv_pmos w=10u l=2.7u $ Ig to OTA 3
xpg4 ig4 vpg vdd vdd sg13_hv_pmos w=10u l=2.7u $ Ig to OTA 4
xpg5 ig5 vpg vdd vdd sg13_hv_pmos w=10u l=2.7u $ Ig to OTA 5
xpgb pgb vpg vdd vdd sg13_hv_pmos w=10u l=2.7u $ Ig into the half-Ig reference
* The Ig sources run close to their compliance at the slow, hot corner, so their current moves with VDD.
* The copy that sets the Ig/2 sinks passes an Ig switch and one triode replica unit first, which puts
* its drain at the level of the OTAs' Ig inputs, so the sinks follow Ig when VDD moves.
xgsr pgb vss grr vdd sg13_hv_pmos w=2u l=0.5u $ as the OTA's Ig switch
xgr1 grr grr vbg vss sg13_hv_nmos w=1.5u l=7.5u $ one replica unit
xngd1 vbg vbg ngs vss sg13_hv_nmos w=4u l=8u $ twice the OTA's Ig/2 sink
xngd2 vbg vbg ngs vss sg13_hv_nmos w=4u l=8u
xngs1 ngs vdd vss vss sg13_hv_nmos w=5u l=0.6u $ its switch replicas
xngs2 ngs vdd vss vss sg13_hv_nmos w=5u l=0.6u
.ends

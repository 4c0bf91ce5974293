.subckt winc_lshift in out out_n vddl vdd vss

* INPUT COMPLEMENT, VDDL DOMAIN
xmnl in_n in vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives only the 4 um gate of xmn2, a few fF
xmpl in_n in vddl vddl sg13_lv_pmos w=1u l=0.13u $ twice the NMOS width for about equal edges

* LATCH
xmn1 latch_n in vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ under 0.3 V overdrive at ss, -20 C, 1.08 V, so wide enough to beat xmp1 down to VDDL = 0.8 V at 3.6 V
xmn2 latch in_n vss vss sg13_hv_nmos w=4u l=0.45u ng=2 $ matches xmn1
xmp1 latch_n latch vdd vdd sg13_hv_pmos w=0.3u l=2u $ weak so the input pair wins with full gate drive on the PMOS, still about 4 ns to pull up the latch
xmp2 latch latch_n vdd vdd sg13_hv_pmos w=0.3u l=2u $ matches xmp1

* DEFAULT WHILE VDDL IS OFF
* vddl_off sits near VDD without VDDL and holds the latch low through xmnr, whatever the input.
* The MIM capacitor makes it follow a fast VDD ramp before the slow pull-up path can.
xmpk knee knee vdd vdd sg13_hv_pmos w=0.3u l=10u $ diode drop of about 0.8 V cuts the pull-up overdrive, so the static current stays in the tens of nA
xmpd vddl_off vddl knee vdd sg13_hv_pmos w=0.3u l=40u $ long channel sets the static current, under 0.1 uA with VDDL up at every corner
xmnd vddl_off vddl vss vss sg13_hv_nmos w=1u l=1u $ pulls vddl_off below threshold against xmpd at VDDL = 1.08 V, ss, -20 C
xmnr latch vddl_off vss vss sg13_hv_nmos w=0.3u l=0.6u $ shortest L for a 3.6 V gate, overpowers xmp2 even with the input held high
xcd vdd vddl_off cap_cmim w=4u l=4u $ 24 fF, roughly ten times the rest of the node, so vddl_off tracks a VDD ramp

* OUTPUT DRIVERS
* Both outputs are taken from latch, so the default holds out low even with the input high.
xmnb out_n latch vss vss sg13_hv_nmos w=1u l=0.6u $ about 1 ns into 50 fF and three gate loads
xmpb out_n latch vdd vdd sg13_hv_pmos w=2u l=0.5u $ twice the NMOS width for the lower hole mobility
xmnm mid latch vss vss sg13_hv_nmos w=0.3u l=0.6u $ minimum inverter, drives only the out stage
xmpm mid latch vdd vdd sg13_hv_pmos w=0.6u l=0.5u $ twice the NMOS width
xmno out mid vss vss sg13_hv_nmos w=1u l=0.6u $ same drive as out_n
xmpo out mid vdd vdd sg13_hv_pmos w=2u l=0.5u $ same drive as out_n
.ends winc_lshift

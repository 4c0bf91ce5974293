.subckt winc_ota vdd vss inp inn out en en_n ig vbt vbg vbnc vbp vbpc

* INPUT PAIR
* Side A folds into the output and so inverts, which is why its gate is inn.
xpa da inn sa vss sg13_hv_nmos w=20u l=1.5u $ moderate inversion for headroom, gm about 20 x Gm
xpb db inp sb vss sg13_hv_nmos w=20u l=1.5u $ matches xpa

* PAIR CASCODES
* The fold nodes follow VDD, and through the pair's Cgd they put about 7 fF of supply coupling on each
* input node of the filter. The cascodes hold the pair drains at the triode gate level instead, which
* follows the input common mode and not VDD.
xka fa ng da vss sg13_hv_nmos w=40u l=0.6u ng=2 $ weak inversion for a low Vgs, so xpa stays saturated at VCM +-0.3 V
xkb fb ng db vss sg13_hv_nmos w=40u l=0.6u ng=2 $ matches xka

* DEGENERATION AND GATE BOOTSTRAP
* The replica holds the triode gate a fixed overdrive above the midpoint, so Gm follows Ig and not the
* input common mode. Ig enters the midpoint and leaves through xga and xgb, half on each side.
xra sa ng mid vss sg13_hv_nmos w=1.5u l=7.5u $ one unit, sets Gm with the overdrive; L raises the gate, and with it the pair cascodes, for headroom
xrb sb ng mid vss sg13_hv_nmos w=1.5u l=7.5u $ one unit
xrr ng ng rr vss sg13_hv_nmos w=1.5u l=7.5u $ two units in series, half the triode W/L, so the overdrive is about 0.75 V
xrs rr ng mid vss sg13_hv_nmos w=1.5u l=7.5u $ second replica unit
xig ng en_n ig vdd sg13_hv_pmos w=2u l=0.5u $ Ig cut; Ig reaches about 8 uA at the top of the VC grid

* TAILS
xta sa vbt ta vss sg13_hv_nmos w=40u l=12u ng=2 $ 9.3 uA, 480 um2 for matching, Vdsat 0.23 V for ss headroom
xtb sb vbt tb vss sg13_hv_nmos w=40u l=12u ng=2 $ matches xta
xsa ta en vss vss sg13_hv_nmos w=20u l=0.6u $ cut switch, replicated in the bias; wide so its Ron hardly moves with VDD
xsb tb en vss vss sg13_hv_nmos w=20u l=0.6u $ cut switch, as xsa
xga sa vbg ga vss sg13_hv_nmos w=4u l=8u $ Ig/2, so the pair current stays 9.3 uA at every VC
xgb sb vbg gb vss sg13_hv_nmos w=4u l=8u $ Ig/2
xsga ga en vss vss sg13_hv_nmos w=5u l=0.6u $ cut switch, Ig/2 density, as xsa
xsgb gb en vss vss sg13_hv_nmos w=5u l=0.6u $ cut switch, as xsga

* PHASE TRIM
* Current from the side A source capacitance passes through xpa to the output and leads by wC*R when inn
* moves. xcn returns the same current from inn, and xcp cancels the lag left when inp moves. Both feed
* the sink cascode source because the fold node follows VDD and would turn them into supply coupling.
* They also return what the triode gate, which follows the input common mode, couples into the fold node
* through xka.
xcn nc inn cap_cmim w=6.225u l=6.225u $ about 58 fF, set on the drawn OTA to centre the excess phase from inn over the corners
xcp nc inp cap_cmim w=5.45u l=5.45u $ about 45 fF, set on the drawn OTA to centre the excess phase from inp over the corners

* SUPPLY CANCEL
* The fold node follows VDD, so a capacitor from it to VSS takes a current from the output when VDD moves.
* It cancels what xca's drain junction and Cgd put on the output, and the current that every fold source
* draws when the long vbp line lags VDD at 1 MHz.
xcf fa vss cap_cmim w=3.8u l=3.8u $ about 22 fF, sized with xcs in winc_core on the extracted filter's supply response at 1 MHz

* FOLD
xfa fa vbp pa vdd sg13_hv_pmos w=30u l=12u ng=2 $ 18.6 uA, 360 um2 for matching
xpsa pa en_n vdd vdd sg13_hv_pmos w=100u l=0.5u $ cut switch, wide so its drop hardly moves with VDD
xca out gpc fa vdd sg13_hv_pmos w=10u l=0.5u ng=2 $ cascode, weak inversion; narrow with a shared drain to keep Cgd and the well junction off out
xdb fb fb vdd vdd sg13_hv_pmos w=20u l=1u $ dummy fold, puts fb at the level of fa

* SINK
xnc out gnc nc vss sg13_hv_nmos w=10u l=1u $ cascode, sets Rout with xca
xns nc vbt ns vss sg13_hv_nmos w=40u l=12u ng=2 $ 9.3 uA, same as the tail so both sit on the quiet IREF line
xss ns en vss vss sg13_hv_nmos w=20u l=0.6u $ cut switch, as xsa

* CUT
* Both cascodes are switched off by their gates so that neither the fold node nor the sink node loads the
* floating output during the capacitance monitor.
xgpn gpc en vbpc vss sg13_hv_nmos w=2u l=0.6u $ gate switch, no DC current
xgpp gpc en_n vbpc vdd sg13_hv_pmos w=2u l=0.5u $ gate switch
xgpu gpc en vdd vdd sg13_hv_pmos w=1u l=0.5u $ fold cascode off
* The NMOS alone passes vbnc, about 1.5 V. A PMOS here would put its well junctions from VDD on vbnc.
xgnn gnc en vbnc vss sg13_hv_nmos w=0.5u l=0.6u $ gate switch, no DC current; narrow as its gate sits at VDD
xgnd gnc en_n vss vss sg13_hv_nmos w=1u l=0.6u $ sink cascode off
xfu fa en vdd vdd sg13_hv_pmos w=1u l=0.5u $ holds the fold node
xhd da en vdd vdd sg13_hv_pmos w=1u l=0.5u $ holds the pair drain, as before the cascodes
xhe db en vdd vdd sg13_hv_pmos w=1u l=0.5u $ holds the other pair drain
xnd nc en_n vss vss sg13_hv_nmos w=1u l=0.6u $ holds the sink node
xgd ng en_n vss vss sg13_hv_nmos w=1u l=0.6u $ triode and replica off
.ends

.include winc_core.sp
.include ../build/ctrl/winc_ctrl.spice

.subckt winc vdd vss vddl vin vout vcm vc iref tgm test1 test0 clk rst_n
xcore vdd vss vddl vin vout vcm vc iref tgm gm_sel cap_sel cut winc_core
xctrl clk rst_n test1 test0 gm_sel cap_sel cut vddl vss winc_ctrl
.ends winc

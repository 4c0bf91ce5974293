yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp
file mkdir build/ctrl

# READ AND ELABORATE
read_liberty -lib $liberty
read_slang rtl/winc_ctrl.sv
hierarchy -check -top winc_ctrl
synth -top winc_ctrl -flatten

# MAP TO KIT CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -mapped
stat -liberty $liberty

write_verilog -noattr -noexpr -nohex -nodec build/ctrl/winc_ctrl.v

# yosys -c flow/synth.tcl: the controller on sg13g2_stdcell, written as Verilog for the SPICE converter
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth

read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/phonoramp_ctrl.sv rtl/phonoramp_clock_gate.sv
hierarchy -check -top phonoramp_ctrl
synth -top phonoramp_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $out/phonoramp_ctrl.v

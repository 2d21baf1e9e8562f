yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/arbwake_blanking.sv
synth -flatten -top arbwake_blanking
dfflibmap -liberty $liberty
abc -liberty $liberty
splitnets -ports
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean
check -assert
stat -liberty $liberty

write_verilog -noattr build/netlist/arbwake_blanking.v

yosys -import

set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_slang rtl/arbwake_blanking.sv
synth -flatten -top arbwake_blanking
design -save generic

# kit cells, for the layout flow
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

# plain gates and one flip-flop type, for the xspice netlist that the chain simulates
design -load generic
dfflegalize -cell {$_DFF_PN0_} 01
abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT
splitnets -ports
opt_clean -purge
check -assert
stat
write_json build/netlist/arbwake_blanking.json

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty -lib $liberty
read_verilog -sv rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten

dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

check -assert
tee -o build/sequencer.stat stat -liberty $liberty
write_verilog -noattr -noexpr build/sequencer.v

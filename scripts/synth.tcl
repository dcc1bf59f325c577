yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SEQUENCER_NETLIST)

read_liberty -lib $liberty
read_slang $root/rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
setundef -zero
splitnets -ports
stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr $out

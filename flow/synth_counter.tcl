# synth_counter.tcl: the counter mapped to sg13g2_stdcell
yosys -import
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build/rtl
read_slang rtl/counter.sv --top counter
hierarchy -check -top counter
synth -top counter -flatten
dfflibmap -liberty $lib -dont_use sg13g2_dfrbp_2
abc -liberty $lib -dont_use sg13g2_sighold -dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $lib
write_json build/rtl/counter_syn.json
write_verilog -noattr build/rtl/counter_syn.v

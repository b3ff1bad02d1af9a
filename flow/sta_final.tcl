# sta_final.tcl: final slack at each corner
set res $::env(RESULTS)
set libs [dict create \
    slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db $res/6_final.odb
define_corners slow fast
dict for {corner lib} $libs { read_liberty -corner $corner $lib }
read_sdc $res/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef
foreach corner {slow fast} {
    set s [worst_slack -corner $corner -max]
    set h [worst_slack -corner $corner -min]
    puts [format "sta %s setup %.3f hold %.3f" $corner $s $h]
}

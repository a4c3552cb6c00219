# one liberty corner at a time, so that no clock latency mixes two corners
read_liberty $::env(DEC_LIB)
read_db $::env(DEC_ODB)
read_sdc $::env(DEC_SDC)
read_spef $::env(DEC_SPEF)
set_propagated_clock [all_clocks]

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
    puts stderr "error: no constrained path at $::env(DEC_LIB)"
    exit 1
}
puts [format "dec_timing: %s setup %.3f ns hold %.3f ns" [file tail $::env(DEC_LIB)] $setup $hold]
puts [format "dec_timing_worst %.4f" [expr { min($setup, $hold) }]]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# cells and core area, from the routed block
set block [ord::get_db_block]
set cells 0
set logic 0
foreach inst [$block getInsts] {
    incr cells
    set master [[$inst getMaster] getName]
    if { ![regexp {__(tapvpwrvgnd|fill|decap|diode)} $master] } { incr logic }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
set area [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]
puts [format "dec_timing: %d instances, %d without tap, fill, decap and diode cells, core %.0f um2" $cells $logic $area]

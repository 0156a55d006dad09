read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)

# parasitics of this corner's interconnect
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RC_RULES)
write_spef $::env(TIMING_SPEF)
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# a load that the SDC sets is timed only once the SPEF is read again
read_spef $::env(TIMING_SPEF)

# unannotated drivers, where only a pin left unconnected is expected
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [lrange [split $annotation \n] 1 end] {
    set name [string trim $line]
    if {![string match */* $name]} continue
    if {[[get_pins $name] net] ne "NULL"} {
        puts "unannotated net at $name"
        incr unannotated
    }
}

# size
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]

sta::with_output_to_variable constraints { check_setup -verbose }
sta::with_output_to_variable electrical { report_check_types -max_slew -max_capacitance -max_fanout -violators }

puts "figure unannotated_nets $unannotated"
puts "figure cells $cells"
puts "figure flops [llength [all_registers]]"
puts "figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]"
puts "figure constraint_warnings [llength [regexp -all -inline -line {\S.*} $constraints]]"
puts "figure electrical_violations [regexp -all {VIOLATED} $electrical]"
puts $constraints

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_checks -from [get_ports rst_n] -path_delay min_max -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

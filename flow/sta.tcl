# inputs
foreach name {ODB SDC LIBERTY RC_RULES CORNER SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}
foreach name {ODB SDC LIBERTY RC_RULES} {
    if {![file readable $::env($name)]} {
        puts stderr "sta: cannot read $::env($name)"
        exit 1
    }
}
set corner $::env(CORNER)

# one corner, extracted with its own rules
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# unrouted nets: signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    }
}

puts "setup_slack_${corner}_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.3f [sta::worst_slack -min]]"
puts "unrouted_nets = $unrouted"

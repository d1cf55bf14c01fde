# timing of the routed block with one Liberty corner loaded
set corner $::env(FLOW_CORNER)
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

proc figure {name value} {
    if {![string is double -strict $value]} { error "no value for $name" }
    puts [format "%s = %.4f" $name $value]
}

if {$corner eq "typ"} {
    report_power
    set total [lindex [sta::design_power [sta::cmd_scene]] 3]
    figure logic_power_uw [expr {$total * 1e6}]

    set block [ord::get_db_block]
    set micron [[ord::get_db_tech] getDbUnitsPerMicron]
    set core [$block getCoreArea]
    figure core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]

    # cell area for the log, without fill
    set cells 0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[string match sg13g2_fill_* [$master getName]]} continue
        set cells [expr {$cells + double([$master getWidth]) * [$master getHeight]}]
    }
    puts [format "cell area %.1f um2" [expr {$cells / $micron / $micron}]]
} else {
    figure setup_slack_${corner}_ns [worst_slack -max]
    figure hold_slack_${corner}_ns [worst_slack -min]
}

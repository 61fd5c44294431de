# Timing of the routed sar5_ctrl at one corner, for the flow bench (flow/bench.py).
# openroad -no_init -exit flow/sta.tcl, with in the environment:
#   SAR5_ODB    the routed design (ORFS's 6_final.odb)
#   SAR5_LIB    the one Liberty file of the corner (no other corner is loaded)
#   SAR5_RCX    OpenRCX rules of the corner (the kit's max rules for slow, min for fast)
#   SAR5_CUTS   ohms per cut, "mcon 23.0 via 15.0 ...", from the kit's techlef of the corner
#               (the platform's technology LEF gives the cuts no resistance)
#   SAR5_SDC    flow/sar5_ctrl.sdc, read after the tree as in the flow's post-CTS step
#   SAR5_SPEF   where to write the corner's extraction
#   SAR5_REPORT where to write the worst paths
#   SAR5_ANTENNA 1 to run check_antennas on the routed design as well
# Prints "sta: NAME VALUE" lines for the bench ("sta: unconstrained ..." for each item that the
# timer finds unconstrained), and "sta: done" last; exits 1 on any error.

proc sar5_sta {} {
    foreach name {SAR5_ODB SAR5_LIB SAR5_RCX SAR5_CUTS SAR5_SDC SAR5_SPEF SAR5_REPORT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} { error "$name is not set" }
    }
    foreach name {SAR5_ODB SAR5_LIB SAR5_RCX SAR5_SDC} {
        if {![file readable $::env($name)]} { error "$name: cannot read $::env($name)" }
    }

    read_liberty $::env(SAR5_LIB)
    read_db $::env(SAR5_ODB)

    # Routed parasitics of this corner: the cuts' resistance, then OpenRCX with the corner's rules.
    set tech [ord::get_db_tech]
    foreach {layer ohms} $::env(SAR5_CUTS) {
        set found [$tech findLayer $layer]
        if {$found eq "NULL"} { error "no layer $layer in the technology" }
        $found setResistance $ohms
    }
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(SAR5_RCX)
    write_spef $::env(SAR5_SPEF)
    read_spef $::env(SAR5_SPEF)

    # The SDC as after the clock tree: its port budgets count from the built tree's mean arrival.
    set ::clock_tree_built 1
    source $::env(SAR5_SDC)
    foreach clock [all_clocks] { set_propagated_clock $clock }
    sta::set_recovery_removal_checks_enabled 1
    sta::set_gated_clk_checks_enabled 1
    # The SDC's loads came after the parasitics: read them again so that every net is reduced anew.
    read_spef $::env(SAR5_SPEF)

    # What check_setup reports, item by item: inputs without a delay, outputs without one,
    # unclocked registers, unconstrained endpoints, loops, generated clocks not reached.
    # A forwarded clock's own port (cmp_clk) is a clock, not data, and has no delay to miss.
    set forwarded {}
    foreach clock [all_clocks] {
        if {[$clock is_generated]} { foreach pin [get_property $clock sources] { lappend forwarded [get_full_name $pin] } }
    }
    foreach {kind flags} {input_delay {1 0 0 0 0 0 0} output_delay {0 1 0 0 0 0 0} unclocked {0 0 0 1 0 0 0}
                          endpoints {0 0 0 0 1 0 0} loops {0 0 0 0 0 1 0} generated_clocks {0 0 0 0 0 0 1}} {
        foreach finding [sta::check_timing_cmd {*}$flags] {
            foreach item [lrange $finding 1 end] {
                if {$kind in {output_delay endpoints} && $item in $forwarded} continue
                puts "sta: unconstrained $kind $item"
            }
        }
    }

    set setup [worst_slack -max]
    set hold [worst_slack -min]
    foreach {name value} [list setup $setup hold $hold] {
        if {![string is double -strict $value] || abs($value) >= 1e6} {
            error "no constrained $name path (worst slack $value)"
        }
    }

    set report [open $::env(SAR5_REPORT) w]
    close $report
    report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4 >> $::env(SAR5_REPORT)
    report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 4 >> $::env(SAR5_REPORT)
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(SAR5_REPORT)

    puts [format "sta: setup_slack_ns %.4f" $setup]
    puts [format "sta: hold_slack_ns %.4f" $hold]

    if {[info exists ::env(SAR5_ANTENNA)] && $::env(SAR5_ANTENNA) eq "1"} {
        # Prints "Found N net violations." (ANT-0002) and "Found N pin violations." (ANT-0001),
        # which the bench reads.
        check_antennas -verbose
    }
    puts "sta: done"
}

if {[catch sar5_sta message]} {
    puts "sta: error: $message"
    exit 1
}

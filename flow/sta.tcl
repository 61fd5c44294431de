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
# timer finds unconstrained): the worst setup and hold slacks, the clock gate's enable checks
# ("sta: gate_setup_slack_ns X (N paths)", gate_hold likewise) and the setup and hold needed at
# the SoC's input pins ("sta: pin NAME setup_ns X (N paths) hold_ns Y (M paths)"), and
# "sta: done" last; exits 1 on any error.

# The worst slack of timing paths `ends`, each of which must end in a check of `role`; `what`
# names them in an error. No path is an error too: a check that finds nothing is no figure.
proc sar5_worst_slack {ends role what} {
    set worst {}
    foreach end $ends {
        if {[$end check_role] ne $role} { error "$what: a path ends in a [$end check_role] check, not $role" }
        set slack [sta::time_sta_ui [$end slack]]
        if {$worst eq {} || $slack < $worst} { set worst $slack }
    }
    if {$worst eq {}} { error "$what: no $role path" }
    return $worst
}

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

    # The clock gate's enable: the kit cell's own setup_rising and hold_rising arcs on GATE
    # against CLK (OpenSTA's "clock gating-check end-point"), in the report by name and
    # printed; they are among the worst slacks above too. Missing either stops the bench.
    set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__*dlclkp_*"]
    if {[llength $gates] != 1} { error "expected one kit clock gate, found [llength $gates]" }
    set enable [get_pins -of_objects $gates -filter "name == GATE"]
    set report [open $::env(SAR5_REPORT) a]
    puts $report "\n# The clock gate [get_full_name $gates] ([get_property $gates ref_name]): its enable's setup and hold checks\n"
    close $report
    foreach {side role} {max setup min hold} {
        set ends [find_timing_paths -to $enable -path_delay $side -group_path_count 100 -endpoint_path_count 100]
        set worst [sar5_worst_slack $ends $role "the clock gate's enable [get_full_name $enable]"]
        report_checks -to $enable -path_delay $side -fields {slew cap input_pins} -digits 4 >> $::env(SAR5_REPORT)
        puts [format "sta: gate_%s_slack_ns %.4f (%d paths)" $role $worst [llength $ends]]
    }

    # The SoC's inputs at their pins, for the datasheet: the setup and hold (recovery and
    # removal for rst_n) that each needs against clk's rising edge at the clk pin. Their input
    # delays become 0 against clk's edge at its pin (no reference pin), and rst_n's and sleep's
    # exceptions are dropped, so that every path from them is timed against the clock: setup
    # against the next rising edge (needed: the period less the slack), hold at the same edge
    # (needed: minus the slack). With the SDC's drivers, loads, 5% derate and uncertainty. The
    # worst paths go to the report. This comes after the figures above, which it does not touch.
    set period [get_property [get_clocks clk] period]
    set_input_delay 0.0 -clock clk [get_ports {rst_n sleep tmode tcode[*]}]
    unset_path_exceptions -from [get_ports {rst_n sleep}]
    set report [open $::env(SAR5_REPORT) a]
    puts $report "\n# The SoC's inputs with 0 input delay against clk at its pin: setup and hold needed at each\n"
    close $report
    foreach {name ports roles} {tmode tmode {setup hold} tcode tcode[*] {setup hold}
                                sleep sleep {setup hold} rst_n rst_n {recovery removal}} {
        set needed {}
        foreach side {max min} role $roles {
            set ends [find_timing_paths -from [get_ports $ports] -path_delay $side -group_path_count 100 -endpoint_path_count 100]
            set worst [sar5_worst_slack $ends $role "$name's pins"]
            report_checks -from [get_ports $ports] -path_delay $side -fields {slew cap input_pins} -digits 4 >> $::env(SAR5_REPORT)
            lappend needed [expr {$side eq "max" ? $period - $worst : -$worst}] [llength $ends]
        }
        puts [format "sta: pin %s setup_ns %.4f (%d paths) hold_ns %.4f (%d paths)" $name {*}$needed]
    }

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

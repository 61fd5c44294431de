# sar5_ctrl: timing constraints, in ns and pF (the kit's Liberty units).
# The flow reads this file from floorplan on, and again after the clock tree (post_cts.tcl);
# the flow bench's timing (sta.tcl) reads it with one corner loaded at a time.
#
# The controller sits between the analog core of the macro (trk_top, trk_in, s, cmp_clk out;
# cmp in) and the SoC (clk, rst_n, sleep, tmode, tcode in; d, eoc, tcmp out).
# Port budgets count from the clock's mean arrival at the registers: signoff's sdc.tcl
# (at_mean_arrival) turns "-clock clk" into "-clock clk -reference_pin <a register's clock
# pin>" once the tree is built, so the tree's insertion delay does not eat into them.
source /opt/signoff/sdc.tcl

# ---- clocks
# 19.2 MHz from the SoC, 50% duty: eight clocks a conversion at 2.4 MS/s (Architecture, section 2).
set T 52.083
create_clock -name clk -period $T -waveform [list 0 [expr {$T / 2}]] [get_ports clk]
# Margin for the reference clock's jitter and for the flow's wire estimates against the
# routed extraction.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1, instantiated in the RTL) takes
# clk and gives gclk, the clock of all 29 flops. Its enable GATE (go | ~(sleep & slp_s1 &
# slp_s2 & rst_s2): the flops' part launched at gclk's rise, sleep's and rst_n's bounded below
# with no clock relation) passes its latch while CLK is low and must be
# stable from before CLK rises until after: the cell's Liberty has these as its own
# setup_rising and hold_rising arcs on GATE against CLK, which OpenSTA times against the
# rise of clk at the cell's CLK pin and reports as a "clock gating-check end-point"
# (flow/sta.tcl reports them by name, and fails when either is missing). No
# set_clock_gating_check is given: in OpenSTA it sets margins of the gating checks inferred
# at plain logic gates and leaves this cell's library checks as they are (tried: a 5 ns
# margin on the cell or on clk moved neither slack). clk passes the cell's CLK -> GCLK arc
# (positive unate), so gclk is clk itself, later by the cell's delay.

# cmp_clk = en & ~gclk, the comparator's clock (1 = evaluate), leaves through its own port:
# the clock forwarded to the comparator is a generated clock on that port, clk inverted and
# not divided, its latency the path clk -> clock gate -> gate -> port (en only gates it, so
# -combinational).
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational -invert [get_ports cmp_clk]

# The gate of en and gclk. Synthesis maps it to a kit gate with an inverted input (nor2b in
# the runs made here), on which OpenSTA inferred no clock-gating check even with gated-clock
# checks on. Its two checks are therefore data checks between its pins, found by structure:
# the one cell ahead of cmp_clk with one clock input and one other input, whose clock input
# sees clk upright (anything else stops the flow here). The kit clock gate ahead of it has
# a clock input and one other input too; it is the flops' gate and is left out by its cell.
proc sar5_cmp_clk_gate {} {
    set found {}
    foreach cell [get_fanin -to [get_ports cmp_clk] -flat -only_cells] {
        if {[string match {sky130_fd_sc_hd__*dlclkp_*} [get_property $cell ref_name]]} continue
        set clocked {}
        set other {}
        foreach pin [get_pins -of_objects $cell] {
            if {[get_property $pin direction] ne "input"} continue
            if {[sta::is_clock $pin]} { lappend clocked $pin } else { lappend other $pin }
        }
        if {[llength $clocked] == 1 && [llength $other] == 1} { lappend found [concat $clocked $other] }
    }
    if {[llength $found] != 1} { error "expected one gate of clk and en ahead of cmp_clk, found [llength $found]" }
    set vertex [lindex [[lindex $found 0 0] vertices] 0]
    while {1} {
        set edges {}
        set iter [$vertex in_edge_iterator]
        # a pin's checks on itself (the clock gate's min_pulse_width on CLK) drive nothing
        while {[$iter has_next]} {
            set edge [$iter next]
            if {[$edge from] ne $vertex} { lappend edges $edge }
        }
        $iter finish
        if {![llength $edges]} break
        if {[llength $edges] != 1} { error "[get_full_name [$vertex pin]] has [llength $edges] drivers" }
        set edge [lindex $edges 0]
        # The sense with constants propagated; the kit clock gate's CLK -> GCLK has none (its
        # function reads the latch's state), so there the Liberty's own sense counts.
        set sense [$edge sim_timing_sense]
        if {$sense eq "unknown"} { set sense [$edge sense] }
        if {[$edge role] ne "wire" && $sense ne "positive_unate"} {
            error "the gate ahead of cmp_clk sees clk through [get_full_name [$edge to_pin]], not upright"
        }
        set vertex [$edge from]
    }
    if {[get_full_name [$vertex pin]] ne "clk"} { error "the gate ahead of cmp_clk is not clocked from the port clk" }
    return [lindex $found 0]
}
lassign [sar5_cmp_clk_gate] gate_clk gate_en
# The gate passes en while gclk is low. en is launched at gclk's rise: it must settle before
# gclk falls at the gate (setup) and must not move before that rise of gclk has reached the
# gate (hold), or cmp_clk glitches or is cut short; 0.1 ns margin each. OpenSTA pairs a
# data check's launch with the clock edge before it: the two multicycles move the setup
# check to the fall after the launch and the hold check to the launching rise itself.
set_data_check -fall_from $gate_clk -to $gate_en -setup 0.1
set_data_check -rise_from $gate_clk -to $gate_en -hold 0.1
set_multicycle_path -setup 1 -through $gate_en
set_multicycle_path -hold -1 -through $gate_en

# ---- drivers and loads (before the port budgets, which read the clock's arrival)
# The macro's clock enters through a kit clkbuf_2 and cmp through a kit buf_1 (the
# macro's interface buffers, Architecture section 3); a drive-2 kit buffer stands for the
# SoC's drivers of rst_n, sleep, tmode and tcode.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n sleep tmode tcode[*]}]
# Every output drives one interface buffer of the macro (a kit buf_2, 1.7 fF at its input)
# and some 20 um of wire to it: 5 fF.
set_load 0.005 [all_outputs]

# ---- on-chip variation: 5% on every cell and net delay, early and late (Specification,
# section 2: no negative slack at slow and fast corners with a 5% derate).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set at_clk [at_mean_arrival clk]

# ---- outputs to the analog core
# s[4:0] and trk_in: rising-edge registers. The comparison that they set up starts at clk's
# fall; the bit drivers need 20 ns of the 26 ns half clock to settle the bottom plates within
# 0.02 LSB (Architecture, section 4, driver settling), and trk_in's fall in c2 enables them.
# So the core needs them 20 ns before the falling edge, i.e. within 6 ns of the rising one.
# They may change as early as they like: the comparator is in reset while clk is high and
# its SR latch holds the decision, so the minimum is 0 (no core input samples on an edge).
set_output_delay {*}$at_clk -clock_fall -max 20.0 [get_ports {s[*] trk_in}]
set_output_delay {*}$at_clk -clock_fall -min 0.0 [get_ports {s[*] trk_in}]
# trk_top: the falling-edge register. Its fall in c1 is the sampling instant and must come
# well before trk_in's fall at the next rising edge (bottom-plate sampling, Architecture
# section 2); its rise in c7 starts the top plate's tracking. The same 6 ns as above, after
# the falling edge: 20 ns before the next rising edge. Minimum 0 as above.
set_output_delay {*}$at_clk -max 20.0 [get_ports trk_top]
set_output_delay {*}$at_clk -min 0.0 [get_ports trk_top]

# ---- input from the analog core
# cmp: the comparator's decision through its SR latch. Evaluation starts when cmp_clk rises
# (clk's fall); the decision comes at most 10 ns later (Architecture, section 4, decision
# time at 0.05 LSB overdrive) and is captured at the next rising edge of clk, when cmp_clk
# falls and the latch holds. It changes no sooner than 1 ns after cmp_clk rises (Design
# review, review of the first landing: decisions 1.5 to 3.0 ns after cmp_clk rises).
set_input_delay -clock cmp_clk -max 10.0 [get_ports cmp]
set_input_delay -clock cmp_clk -min 1.0 [get_ports cmp]

# ---- outputs to the SoC
# d[4:0], eoc, tcmp: rising-edge registers, valid while eoc is high (all of c7). The SoC
# samples them at a rising edge of clk; half the period is left to its wiring and setup,
# and its hold requirement at the macro's pins is taken as 0.
set_output_delay {*}$at_clk -max [expr {$T / 2}] [get_ports {d[*] eoc tcmp}]
set_output_delay {*}$at_clk -min 0.0 [get_ports {d[*] eoc tcmp}]

# ---- asynchronous and static inputs from the SoC
# rst_n clears (and presets) the four synchroniser flops at once; its release and sleep pass
# two-flop synchronisers, and a change inside an edge's recovery or setup window costs at
# most one clock (the start rule in the controller's header). sleep also reaches the clock
# gate's enable, and rst_n through the reset synchroniser's clear (the header's Clock gate:
# a fall there at a rising edge may cost that edge, which changes no state). They have no
# clock relation: the paths to the first flops and to the gate keep a bound of 5 ns (about a
# tenth of the period) instead, and no hold or removal check applies. The zero input delay only gives each input a clock
# for the timer; set_max_delay -ignore_clock_latency replaces its requirement.
set_input_delay 0.0 -clock clk [get_ports {rst_n sleep}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {rst_n sleep}]
set_false_path -hold -from [get_ports {rst_n sleep}]
# tmode and tcode: settings that the controller latches at the rising edge that starts c0,
# with no synchroniser. The SoC drives them from its own registers on clk's rise: they are
# valid half a period after it at the latest and hold at least until it. The flow bench
# prints the setup and hold that the routed design needs at these pins (and at rst_n and
# sleep) against clk's rising edge at its pin, at each corner: the datasheet's figures.
set_input_delay {*}$at_clk -max [expr {$T / 2}] [get_ports {tmode tcode[*]}]
set_input_delay {*}$at_clk -min 0.0 [get_ports {tmode tcode[*]}]

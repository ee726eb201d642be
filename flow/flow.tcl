# ORFS sources this file in two stages, and the timing bench runs it in OpenSTA. ORFS keeps MAKE_TRACKS
# only in the floorplan stage and POST_CTS_TCL only in the clock tree stage.

if {[info exists ::env(TIMING_CORNER)]} {
    # CORNER TIMING
    # One corner at a time, as sign-off judges it
    set results $::env(FLOW_RESULTS)
    read_liberty $::env(TIMING_LIBERTY)
    read_verilog $results/6_final.v
    link_design sequencer
    read_spef $results/6_final.spef
    set ::clock_tree_built 1
    source $::env(SEQUENCER_SDC)
    set_propagated_clock [all_clocks]
    puts "setup_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
    puts "hold_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
    report_checks -path_delay min_max -digits 3
} elseif {[info exists ::env(MAKE_TRACKS)]} {
    # FLOORPLAN
    # The platform's tracks miss the cells' grid
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
    }
    make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
    make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
} elseif {![info exists ::handshake_kept]} {
    # BEFORE THE CLOCK TREE
    # clk reaches the handshake through plain gates, so the tree step would clone its strobe and latch
    # inverters as clock inverters. The cells that race an analog handshake keep the drive and the
    # loads that the logic and SPICE benches checked; the tree's own sinks cannot be held so.
    set ::handshake_kept 1
    foreach pattern {*_latch_* *_pass_* *_mark_* g_strobe* g_decision* *_open_gate dec_*_delay clear_gate reset_gate *_idle_gate} {
        set_dont_touch [get_cells -quiet $pattern]
    }
} else {
    # CLOCK TREE
    # Port budgets follow the built tree, so timing is repaired once the SDC is read again
    set ::clock_tree_built 1
    source $::env(SEQUENCER_SDC)
    repair_timing_helper
    detailed_placement
}

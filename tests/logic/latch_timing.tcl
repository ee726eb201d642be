read_liberty $::env(TIMING_LIBERTY)
read_verilog build/rtl/sequencer_synth.v
link_design sequencer

set_load 0.015 [all_outputs]
set_input_transition 0.1 [all_inputs]
set pulse $::env(TIMING_PULSE)
set worst 1e9

proc report_text {command} {
    sta::redirect_string_begin
    uplevel 1 $command
    return [sta::redirect_string_end]
}

# Delay of one arc for the input edge given as rise or fall, or the worst value of a timing check
proc arc {from to edge {limit max} {label Delay}} {
    set text [report_text [list report_dcalc -from [get_pins $from] -to [get_pins $to] -$limit -digits 3]]
    set values [regexp -all -inline "$label = (\[-0-9.e\]+)" $text]
    if {[llength $values] != 4} {
        error "no $label from $from to $to"
    }
    if {$edge eq "worst"} {
        return [expr {max([lindex $values 1], [lindex $values 3])}]
    }
    return [lindex $values [expr {$edge eq "rise" ? 1 : 3}]]
}

# MARK LATCHES
# The set pulse is the valid pulse less the skew of the busy buffer, and it must outlast the loop.
# The mark must also rise after the idle inverter has fallen, or the next token would be set
# while valid is still high.
puts [format "%-24s %9s %9s %9s %9s" latch set_pulse loop margin idle_lead]
foreach {latch busy idle} {sign_mark ra_busy_gate ra_idle_gate
                           g_stage2_token8_mark s2_busy_gate s2_idle_gate
                           g_stage2_token9_mark s2_busy_gate s2_idle_gate
                           g_stage2_token10_mark s2_busy_gate s2_idle_gate} {
    set set_pulse [expr {$pulse - [arc $busy/A $busy/X rise] + [arc $busy/A $busy/X fall]}]
    set set_delay [arc ${latch}_set_gate/A1 ${latch}_set_gate/Y rise]
    set loop [expr {$set_delay + [arc ${latch}_clear_gate/A ${latch}_clear_gate/Y fall]}]
    set mark_rise [expr {[arc $busy/A $busy/X rise] + $loop}]
    set idle_lead [expr {$mark_rise - [arc $idle/A $idle/Y rise]}]
    puts [format "%-24s %9.3f %9.3f %9.3f %9.3f" $latch $set_pulse $loop [expr {$set_pulse - $loop}] $idle_lead]
    set worst [expr {min($worst, $set_pulse - $loop, $idle_lead)}]
}

# CODE LATCH HOLD
# out_done closes the code latches through capture_gate. The earliest change of their data comes
# from the same edge through the clear_n gate, the reset of a register and the code logic. The
# SDF carries no reset arcs, so this margin is taken from the Liberty here.
set registers [get_cells -filter "ref_name == sg13g2_dfrbpq_1"]
set outputs {}
foreach register $registers {
    lappend outputs [get_pins [get_full_name $register]/Q]
}
set text [report_text [list report_checks -unconstrained -path_delay min -from $outputs \
                                          -to [get_pins g_dout*_hold/D] -digits 3]]
if {![regexp {([-0-9.]+)\s+data arrival time} $text -> code_delay]} {
    error "no path from the registers to the code latches"
}

set clear_driver [get_cells -of_objects [get_pins -of_objects [get_nets clear_n] -filter "direction == output"]]
set clear_input {}
foreach pin [get_pins -of_objects [get_nets drdy] -filter "direction == input"] {
    if {[get_full_name [get_cells -of_objects $pin]] eq [get_full_name $clear_driver]} {
        set clear_input [get_full_name $pin]
    }
}
if {$clear_input eq ""} {
    error "clear_n is not driven by a gate on out_done"
}
set clear_delay [arc $clear_input [get_full_name $clear_driver]/Y rise min]

# The reset arc of a register has the falling edge only.
set reset_delay 1e9
foreach register $registers {
    set name [get_full_name $register]
    set text [report_text [list report_dcalc -from [get_pins $name/RESET_B] -to [get_pins $name/Q] -min -digits 3]]
    if {![regexp {RESET_B v -> Q v.*?Delay = ([-0-9.e]+)} $text -> delay]} {
        error "no reset arc in $name"
    }
    set reset_delay [expr {min($reset_delay, $delay)}]
}

set close_delay [arc capture_gate/A capture_gate/Y rise max]
set hold [arc g_dout0_hold/GATE g_dout0_hold/D worst max Check]
set data_delay [expr {$clear_delay + $reset_delay + $code_delay}]
set worst [expr {min($worst, $data_delay - $close_delay - $hold)}]
puts ""
puts [format "%-24s %9s %9s %9s %9s" "code latches" data close hold margin]
puts [format "%-24s %9.3f %9.3f %9.3f %9.3f" out_done $data_delay $close_delay $hold \
          [expr {$data_delay - $close_delay - $hold}]]
if {$worst < 0} {
    puts "Error: a latch margin is negative"
}
exit

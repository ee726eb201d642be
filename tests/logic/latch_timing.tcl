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

# Delay of one arc for the input edge given as rise or fall, or the worst value of a timing check.
# A cell with conditional arcs, such as the clear gate, gives one value for each, and the one on
# the side of the limit is taken.
proc arc {from to edge {limit max} {label Delay}} {
    set text [report_text [list report_dcalc -from [get_pins $from] -to [get_pins $to] -$limit -digits 3]]
    set values {rise {} fall {}}
    set input ""
    foreach line [split $text "\n"] {
        if {[regexp {^\S+ ([v^]) -> \S+ [v^]} $line -> mark]} {
            set input [expr {$mark eq "^" ? "rise" : "fall"}]
        } elseif {$input ne "" && [regexp "^$label = (\[-0-9.e\]+)" $line -> value]} {
            dict lappend values $input $value
        }
    }
    set found [expr {$edge eq "worst" ? [concat {*}[dict values $values]] : [dict get $values $edge]}]
    if {[llength $found] == 0} {
        error "no $label from $from to $to"
    }
    return [tcl::mathfunc::[expr {$limit eq "min" && $edge ne "worst" ? "min" : "max"}] {*}$found]
}

# STROBES
# Delay from the valid input to the strobe of a step for the edge given, through its NAND gate and
# its inverter
proc strobe_delay {step edge} {
    set open [expr {$step < 7 ? "g_stage1_strobe${step}_open_gate" :
                    $step == 7 ? "sign_open_gate" : "g_stage2_strobe${step}_open_gate"}]
    set inverter g_strobe${step}_strobe_gate
    set back [expr {$edge eq "rise" ? "fall" : "rise"}]
    return [expr {[arc $open/A $open/Y $edge] + [arc $inverter/A $inverter/Y $back]}]
}

proc loop_delay {latch} {
    return [expr {[arc ${latch}_set_gate/A1 ${latch}_set_gate/Y rise] + [arc ${latch}_clear_gate/A ${latch}_clear_gate/Y fall]}]
}

# MARK LATCHES
# A mark is set by the strobe of its step, and the strobe must outlast the loop. The mark must also
# rise after the idle inverter has fallen, or the next token would be set while valid is still high.
puts [format "%-28s %9s %9s %9s %9s" latch set_pulse loop margin idle_lead]
foreach {latch step idle} {sign_mark 7 ra_idle_gate
                           g_stage2_token8_mark 8 s2_idle_gate
                           g_stage2_token9_mark 9 s2_idle_gate
                           g_stage2_token10_mark 10 s2_idle_gate} {
    set set_pulse [expr {$pulse + [strobe_delay $step fall] - [strobe_delay $step rise]}]
    set loop [expr {[arc ${latch}_set_gate/A ${latch}_set_gate/Y rise] + [arc ${latch}_clear_gate/A ${latch}_clear_gate/Y fall]}]
    set idle_lead [expr {[strobe_delay $step rise] + $loop - [arc $idle/A $idle/Y rise]}]
    puts [format "%-28s %9.3f %9.3f %9.3f %9.3f" $latch $set_pulse $loop [expr {$set_pulse - $loop}] $idle_lead]
    set worst [expr {min($worst, $set_pulse - $loop, $idle_lead)}]
}

# DECISION LATCHES
# The valid and its decision rise and fall together. A latch is set while the strobe and the
# buffered decision are both high, and that set pulse must outlast the loop. The zero side
# must be held off by the decision before its strobe rises, and by the buffered decision
# until its strobe has fallen.
set latches {}
for {set i 0} {$i < 7} {incr i} {
    lappend latches g_decision${i}_pair_one_latch $i dec_ra_delay
}
lappend latches sign_latch 7 dec_ra_delay
foreach {name step buffer} {a1 8 dec_a_delay b1 8 dec_b_delay i1 8 dec_i_delay a2 9 dec_a_delay
                            a3 10 dec_a_delay b3 10 dec_b_delay i3 10 dec_i_delay} {
    lappend latches ${name}_latch $step $buffer
}

puts ""
puts [format "%-28s %9s %9s %9s" "decision latch" set_pulse loop margin]
foreach {latch step buffer} $latches {
    set start [expr {max([strobe_delay $step rise], [arc $buffer/A $buffer/X rise])}]
    set end [expr {min([strobe_delay $step fall], [arc $buffer/A $buffer/X fall])}]
    set set_pulse [expr {$pulse + $end - $start}]
    set loop [loop_delay $latch]
    puts [format "%-28s %9.3f %9.3f %9.3f" $latch $set_pulse $loop [expr {$set_pulse - $loop}]]
    set worst [expr {min($worst, $set_pulse - $loop)}]
}

puts ""
puts [format "%-28s %9s %9s %9s %9s %9s" "zero latch" set_pulse loop margin lead lag]
for {set i 0} {$i < 7} {incr i} {
    set latch g_decision${i}_pair_zero_latch
    set zero g_decision${i}_pair_zero_gate
    set set_pulse [expr {$pulse + [strobe_delay $i fall] - [strobe_delay $i rise]}]
    set loop [loop_delay $latch]
    set lead [expr {[strobe_delay $i rise] - [arc $zero/A $zero/Y rise]}]
    set lag [expr {[arc dec_ra_delay/A dec_ra_delay/X fall] + [arc $zero/B $zero/Y fall] - [strobe_delay $i fall]}]
    puts [format "%-28s %9.3f %9.3f %9.3f %9.3f %9.3f" $latch $set_pulse $loop [expr {$set_pulse - $loop}] $lead $lag]
    set worst [expr {min($worst, $set_pulse - $loop, $lead, $lag)}]
}

# CODE LATCH HOLD
# out_done closes the code latches through capture_gate. The earliest change of their data comes
# from the same edge through the clear gate, the loop of a decision latch and the code logic.
# An inner pin is no startpoint, so each path is taken through the falling output of a latch.
set code_delay 1e9
foreach pin [get_pins *_latch_output_gate/Y] {
    set name [get_full_name $pin]
    set text [report_text [list report_checks -unconstrained -path_delay min -fall_through $pin \
                                              -to [get_pins g_dout*_hold/D] -digits 3]]
    if {[regexp "(\[-0-9.\]+) v $name " $text -> start] && [regexp {([-0-9.]+)\s+data arrival time} $text -> end]} {
        set code_delay [expr {min($code_delay, $end - $start)}]
    }
}
if {$code_delay > 1e8} {
    error "no path from the decision latches to the code latches"
}

set clear_delay [arc clear_gate/A2 clear_gate/X rise min]

# The clear opens the loop at the clear gate, and the output falls once the set gate has risen.
set reset_delay 1e9
foreach pin [get_pins *_latch_output_gate/Y] {
    set latch [string range [get_full_name $pin] 0 end-[string length _output_gate/Y]]
    set delay [expr {[arc ${latch}_clear_gate/B ${latch}_clear_gate/Y rise min] \
                     + [arc ${latch}_set_gate/B1 ${latch}_set_gate/Y fall min] \
                     + [arc ${latch}_output_gate/A ${latch}_output_gate/Y rise min]}]
    set reset_delay [expr {min($reset_delay, $delay)}]
}

set close_delay [arc capture_gate/A capture_gate/Y rise max]
set hold [arc g_dout0_hold/GATE g_dout0_hold/D worst max Check]
set data_delay [expr {$clear_delay + $reset_delay + $code_delay}]
set worst [expr {min($worst, $data_delay - $close_delay - $hold)}]
puts ""
puts [format "%-28s %9s %9s %9s %9s" "code latches" data close hold margin]
puts [format "%-28s %9.3f %9.3f %9.3f %9.3f" out_done $data_delay $close_delay $hold \
          [expr {$data_delay - $close_delay - $hold}]]
if {$worst < 0} {
    puts "Error: a latch margin is negative"
}
exit

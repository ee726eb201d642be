read_liberty $::env(SDF_LIBERTY)
read_verilog build/rtl/sequencer_synth.v
link_design sequencer

# Output load of about five gate inputs and a short wire
set_load 0.015 [all_outputs]
write_sdf -include_typ -no_timestamp -no_version $::env(SDF_FILE)
exit

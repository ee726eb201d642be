yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/rtl

# READ
read_liberty -lib $liberty
read_slang rtl/set_latch.sv rtl/sequencer.sv --top sequencer
hierarchy -check -top sequencer

# MAP
synth -top sequencer -flatten
yosys rename -hide w:*.*
opt_clean -purge

# Icarus reads a dot in an SDF instance name as a level of hierarchy.
yosys cd sequencer
foreach cell [tee -q -s result.string select -list c:*.* c:$* %d] {
    set name [lindex [split $cell /] end]
    yosys rename $name [string map {. _ [ "" ] ""} $name]
}
yosys cd ..

dfflibmap -liberty $liberty
opt -purge

# Area mapping, since the netlist's cost in ngspice is its device count
abc -liberty $liberty -dont_use sg13g2_dlygate* -dont_use sg13g2_sighold -dont_use sg13g2_antennanp \
    -script {+strash;dc2;dch,-f;amap}
opt -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Buffers go only where two ports share a net. Nets are split to scalars, because Icarus
# finds no SDF interconnect on one bit of a partly driven vector.
insbuf -buf sg13g2_buf_1 A X x:*
splitnets
yosys rename -enumerate -pattern u%
check -assert

# WRITE
tee -o $out/sequencer_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/sequencer_synth.v
write_json $out/sequencer.json

#!/bin/bash
set -u

build=build/logic
bench=tests/logic
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p $build

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# One Icarus run, with its FAIL lines on stderr
simulate() {
    local name=$1
    shift
    iverilog -g2012 -o $build/$name.vvp "$@" > $build/$name.compile.log 2>&1 \
        || { grep -v "sorry\|warning" $build/$name.compile.log >&2; fail "iverilog could not build the $name bench"; }
    vvp -n $build/$name.vvp > $build/$name.log 2>&1 || fail "vvp stopped in the $name bench"
    grep "^FAIL" $build/$name.log >&2
    grep -q "^bench complete$" $build/$name.log || fail "the $name bench did not complete"
}

for tool in iverilog vvp; do
    command -v $tool > /dev/null || fail "$tool is not installed"
done
for file in rtl/sequencer.sv rtl/set_latch.sv build/rtl/sequencer_synth.v build/rtl/sequencer_typ.sdf \
            build/rtl/sequencer_fast.sdf build/rtl/sequencer_slow.sdf \
            $models/sg13g2_stdcell.v $models/sg13g2_udp.v; do
    [ -s $file ] || fail "$file is missing"
done

# Gate level, one run a corner
# SDF delays are needed because the kit's models have none, and out_done's clock and reset
# release would otherwise race within one time step. Each corner gets the valid pulse that
# async_clock gives there, the typical run a shorter one for margin, and the slow run the
# longer settling delay that its thresholds need.
gates() {
    local corner=$1 pulse=$2 settle=$3 sdf=${SDF:-build/rtl/sequencer_$1.sdf}
    simulate gates_$corner -gspecify -ginterconnect -DSDF_FILE=\"$sdf\" \
        -Psequencer_tb.PULSE=$pulse -Psequencer_tb.SETTLE=$settle \
        $bench/sequencer_reference.sv $bench/sequencer_tb.sv $bench/sdf_annotation.sv \
        build/rtl/sequencer_synth.v $models/sg13g2_stdcell.v $models/sg13g2_udp.v
    grep -q "SDF ERROR" $build/gates_$corner.log && fail "$sdf could not be read"
}

# FIGURES
figures() {
    local runs=$#
    awk -v runs=$runs '$1 == "failures" && NF == 2 { failures += $2; seen++ }
         $1 == "unknown_outputs" && NF == 2 { unknown += $2 }
         END {
             if (seen != runs) exit 1
             printf "failures = %d\nunknown_outputs = %d\n", failures, unknown
         }' "$@" || fail "a run printed no figures"
}

# MARGIN
# The part of the sequencer that the mixed view runs in Icarus has delays from Liberty at other
# temperatures, zero arcs on latch feedback inputs and a coarse time grid. With every delay of that part
# scaled by 0.66 and by 1.52, and each of its zero arcs given its cell's largest delay, the bench must
# still pass at the slow and fast Liberty.
if [ "${1:-}" = margin ]; then
    logs=()
    [ -s build/rtl/sequencer_logic.v ] || fail "build/rtl/sequencer_logic.v is missing"
    for run in "slow 0.73 1.5" "fast 0.30 1.0"; do
        set -- $run
        for scale in 0.66 1.52; do
            python3 scripts/sdf_edit.py build/rtl/sequencer_$1.sdf $build/margin_$1_$scale.sdf --scale $scale --fill-zero \
                --only build/rtl/sequencer_logic.v \
                || fail "the $1 SDF could not be scaled"
            SDF=$build/margin_$1_$scale.sdf gates margin_$1_$scale $2 $3
            logs+=($build/gates_margin_$1_$scale.log)
        done
    done
    figures "${logs[@]}"
    exit 0
fi

# RTL
simulate rtl $bench/sequencer_reference.sv $bench/sequencer_tb.sv rtl/set_latch.sv rtl/sequencer.sv \
    $models/sg13g2_stdcell.v $models/sg13g2_udp.v

gates typ 0.25 1.0
gates fast 0.30 1.0
gates slow 0.73 1.5

figures $build/rtl.log $build/gates_typ.log $build/gates_fast.log $build/gates_slow.log

#!/bin/sh
set -u

folder=${SIGNOFF_DIR:-build/logic}
sources="rtl/csmixer_model.sv rtl/wake_seq.sv rtl/clock_gate.sv"

# Arguments reach both runs as plusargs, such as +params=FILE for another
# parameter file of the model.
plusargs="$*"

build() {
    rm -f "$folder/$1.vvp" "$folder/$1.log"
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$folder/$1.vvp" "tests/$1.sv" $sources \
            > "$folder/$1.build.log" 2>&1; then
        cat "$folder/$1.build.log" >&2
        echo "logic: $1 does not build" >&2
        return 1
    fi
}

# BENCH STATUS FIGURE
report() {
    if [ "$2" -ne 0 ]; then
        tail -n 20 "$folder/$1.log" >&2
        echo "logic: $1 stopped with exit status $2" >&2
        return 1
    fi
    grep -E '^(FAIL|UNKNOWN) ' "$folder/$1.log" >&2

    value=$(tail -n 1 "$folder/$1.log" | sed -n "s/^$3 = \([0-9][0-9]*\)\$/\1/p")
    if [ -z "$value" ]; then
        echo "logic: $1 ended without its line '$3 = N'" >&2
        return 1
    fi
    echo "$3 = $value"
}

mkdir -p "$folder" || exit 1
build csmixer_logic_tb || exit 1
build wake_seq_reset_tb || exit 1

# The runs share nothing, so the short reset test runs beside the long bench.
# vvp starts in the project's root, where the model finds its parameter file.
vvp -n "$folder/wake_seq_reset_tb.vvp" $plusargs > "$folder/wake_seq_reset_tb.log" 2>&1 &
reset_pid=$!
vvp -n "$folder/csmixer_logic_tb.vvp" $plusargs > "$folder/csmixer_logic_tb.log" 2>&1
logic_status=$?
wait $reset_pid
reset_status=$?

status=0
report csmixer_logic_tb "$logic_status" failures || status=1
report wake_seq_reset_tb "$reset_status" unknown_outputs || status=1
exit $status

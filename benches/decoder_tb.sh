#!/bin/sh
# decoder testbench and reset test in icarus, run from the project root
set -u

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d /tmp/decoder_tb.XXXXXX) || exit 1
fi
cd "$work" || exit 1

# the bench comes first, so the decoder takes its timescale
run() {
    name=$1
    figure=$2
    if ! iverilog -g2012 -o "$name.vvp" "$root/benches/$name.sv" "$root/rtl/decoder.sv" \
        "$root/model/dac_model.sv" > "$name.compile.log" 2>&1; then
        cat "$name.compile.log" >&2
        echo "$name: compile failed" >&2
        return 1
    fi
    if ! vvp -n "$name.vvp" > "$name.log" 2>&1; then
        tail -n 20 "$name.log" >&2
        echo "$name: simulation failed" >&2
        return 1
    fi
    grep -v "^$figure = \|\$finish called" "$name.log" >&2
    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$name.log")
    if [ "$lines" -ne 1 ]; then
        echo "$name: $lines lines of $figure in $work/$name.log, one expected" >&2
        return 1
    fi
    grep "^$figure = " "$name.log"
}

status=0
run decoder_tb failures || status=1
run decoder_reset_tb unknown_outputs || status=1
exit $status

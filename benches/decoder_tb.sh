#!/bin/sh
# decoder testbench and reset test in icarus, on the rtl and on the gate netlist, run from the project root
set -u

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d /tmp/decoder_tb.XXXXXX) || exit 1
fi
cd "$work" || exit 1

cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=$root/build/decoder.json

# the gate netlist that the transistor benches use, written out as verilog
if [ ! -f "$netlist" ]; then
    echo "decoder_tb: $netlist is missing, make netlist writes it" >&2
    exit 1
fi
if [ "$root/rtl/decoder.sv" -nt "$netlist" ]; then
    echo "note: $netlist is older than rtl/decoder.sv, so the gate runs check an older design" >&2
fi
for library in primitives.v sky130_fd_sc_hd.v; do
    if [ ! -f "$cells/$library" ]; then
        echo "decoder_tb: no cell models at $cells/$library" >&2
        exit 1
    fi
done
if ! yosys -q -p "read_json $netlist; write_verilog -noattr decoder_gates.v" > gates.log 2>&1; then
    cat gates.log >&2
    echo "decoder_tb: yosys could not write the gate netlist" >&2
    exit 1
fi

# the bench comes first, so the decoder takes its timescale, and the cell models come last,
# because they leave default_nettype none behind. The gates are the kit's functional models,
# with the flops' unit delay of 1 ns.
compile() {
    name=$1
    view=$2
    if [ "$view" = rtl ]; then
        design="$root/rtl/decoder.sv"
    else
        design="-DFUNCTIONAL -DUNIT_DELAY=#1 decoder_gates.v $cells/primitives.v $cells/sky130_fd_sc_hd.v"
    fi
    if ! iverilog -g2012 -o "${name}_$view.vvp" "$root/benches/$name.sv" "$root/model/dac_model.sv" \
        $design > "${name}_$view.compile.log" 2>&1; then
        cat "${name}_$view.compile.log" >&2
        echo "$name on the $view: compile failed" >&2
        return 1
    fi
}

# one figure of a finished run, which must appear exactly once
figure() {
    log=$1
    name=$2
    lines=$(grep -c "^$name = [0-9][0-9]*\$" "$log")
    if [ "$lines" -ne 1 ]; then
        echo "$lines lines of $name in $work/$log, one expected" >&2
        return 1
    fi
    sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log"
}

failures=0
unknown_outputs=0
status=0

# run LOG BENCH VIEW [PLUSARG], adding its figures to the totals
run() {
    log=$1
    name=$2
    view=$3
    shift 3
    if ! vvp -n "${name}_$view.vvp" "$@" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "$log: simulation failed" >&2
        return 1
    fi
    grep -v "^failures = \|^unknown_outputs = \|\$finish called" "$log" | sed "s|^|$log: |" >&2
    count=$(figure "$log" failures) || return 1
    failures=$((failures + count))
    echo "$log: failures = $count" >&2
    if [ "$name" = decoder_reset_tb ]; then
        count=$(figure "$log" unknown_outputs) || return 1
        unknown_outputs=$((unknown_outputs + count))
        echo "$log: unknown_outputs = $count" >&2
    fi
}

for view in rtl gates; do
    compile decoder_tb $view || status=1
    compile decoder_reset_tb $view || status=1
done
if [ $status -ne 0 ]; then
    exit 1
fi

for view in rtl gates; do
    run "decoder_tb_$view.log" decoder_tb $view || status=1
    for level in 0 1; do
        run "decoder_reset_tb_${view}_pd$level.log" decoder_reset_tb $view "+pd=$level" || status=1
    done
done
if [ $status -ne 0 ]; then
    exit 1
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"

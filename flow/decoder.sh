#!/bin/sh
# stock openroad flow on the decoder, run from the project root
set -u

root=$(cd "$(dirname "$0")/.." && pwd) || exit 1
work=${SIGNOFF_DIR:-}
if [ -z "$work" ]; then
    work=$(mktemp -d /tmp/decoder_flow.XXXXXX) || exit 1
fi
work=$(cd "$work" && pwd) || exit 1

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "decoder_flow: FLOW_HOME does not name the flow's folder" >&2
    exit 1
fi
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp

stem=sky130hd/decoder/base
orfs=$work/orfs

# the flow writes a scratch file into its working folder, so it runs in the run folder
cd "$work" || exit 1
rm -rf "$orfs"

flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 "$@"
}

if ! flow finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "decoder_flow: flow failed, see $work/flow.log" >&2
    exit 1
fi
if ! flow vars > vars.log 2>&1; then
    cat vars.log >&2
    echo "decoder_flow: no variables written" >&2
    exit 1
fi

# timing of the routed design at both corners, and its antenna check
if ! DECODER_VARS=$orfs/objects/$stem/vars.tcl openroad -no_init -exit -threads 2 \
    "$root/flow/decoder_sta.tcl" > sta.log 2>&1; then
    tail -n 20 sta.log >&2
    echo "decoder_flow: timing session failed, see $work/sta.log" >&2
    exit 1
fi

python3 "$root/flow/decoder_figures.py" sta.log "$orfs/logs/$stem/5_2_route.json"

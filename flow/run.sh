#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# abc hangs when TMPDIR is long
export TMPDIR=/tmp
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

flow_file() {
    local value
    value=$("${orfs[@]}" -s "print-$1" 2>/dev/null | sed -n "s/^$1: //p") || true
    if [[ -z $value || ! -f $value ]]; then
        echo "flow: $1 names no file" >&2
        exit 1
    fi
    echo "$value"
}

# the platform's DRC deck asks for four threads
deck=$(flow_file KLAYOUT_DRC_FILE)
sed 's/^threads([0-9]*)/threads(1)/' "$deck" >drc_one_thread.lydrc
grep -q '^threads(1)$' drc_one_thread.lydrc || { echo "flow: no thread setting in $deck" >&2; exit 1; }
orfs+=(KLAYOUT_DRC_FILE="$work/drc_one_thread.lydrc")

if ! timeout 600 "${orfs[@]}" finish drc >flow.log 2>&1; then
    tail -n 40 flow.log
    echo "flow: the OpenROAD flow failed, log in $work/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/seq/base
for corner in slow fast; do
    liberty=$(flow_file "${corner^^}_LIB_FILES")
    if ! SEQ_STA_CORNER=$corner SEQ_STA_LIB=$liberty SEQ_STA_ODB=$results/6_final.odb \
        SEQ_STA_SPEF=$results/6_final.spef SEQ_STA_SDC=$root/flow/constraint.sdc \
        timeout 120 openroad -exit -no_init "$root/flow/sta.tcl" >"sta_$corner.log" 2>&1; then
        tail -n 20 "sta_$corner.log"
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

python3 "$root/flow/report.py" "$work"

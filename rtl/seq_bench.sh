#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
sources=()
for source in ${SEQ_SOURCES:-rtl/seq.sv}; do
    case $source in
        /*) sources+=("$source") ;;
        *) sources+=("$root/$source") ;;
    esac
done

if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR
    mkdir -p "$work"
else
    work=$(mktemp -d)
    trap 'rm -rf "$work"' EXIT
fi

iverilog -g2012 -Wall -Wno-timescale -o "$work/tb_seq.vvp" "$root/rtl/tb_seq.sv" "${sources[@]}"

# vvp exits 0 after most run-time errors, so the log must end with both figures and $finish
status=0
timeout 300 vvp -n "$work/tb_seq.vvp" >"$work/tb_seq.log" 2>&1 || status=$?
cat "$work/tb_seq.log"
if (( status != 0 )); then
    echo "seq_bench: vvp exited with $status" >&2
    exit 1
fi
grep -q '\$finish called' "$work/tb_seq.log" || { echo "seq_bench: simulation did not reach \$finish" >&2; exit 1; }
for figure in failures x_after_reset; do
    count=$(grep -cE "^$figure = [0-9]+$" "$work/tb_seq.log" || true)
    if (( count != 1 )); then
        echo "seq_bench: $figure printed $count times" >&2
        exit 1
    fi
done

#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh   kos_digital through the kit's OpenROAD flow
# ------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
cores=${NUM_CORES:-1}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

# ------------------------------------------------------------------
# Flow from a clean work folder
# ------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"

/usr/bin/time -f "%e %U %S" -o "$work/time.txt" \
    make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$cores" \
        finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}

results=$work/results/ihp-sg13g2/kos_digital/base
for view in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    test -s "$results/$view" || { echo "run.sh: $results/$view is missing" >&2; exit 1; }
done

awk '{ printf "flow wall %.0f s, CPU %.0f s\n", $1, $2 + $3 }' "$work/time.txt"

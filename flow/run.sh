#!/bin/sh
# lna_ctrl place and route

set -eu

if [ $# -ne 1 ]; then
    echo "usage: sh flow/run.sh WORK_DIR" >&2
    exit 2
fi
for name in FLOW_HOME PDK_ROOT; do
    eval "value=\${$name:-}"
    if [ -z "$value" ]; then
        echo "run.sh: $name is not set" >&2
        exit 1
    fi
done

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
config="$root/flow/lna_ctrl/config.mk"
log="$work/flow.log"

# Start from an empty work folder, so that make reruns every step
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
: > "$log"

# Keep abc's temporary paths short, because it hangs on long ones
export TMPDIR=/tmp

start=$(date +%s)
cd "$work"
for stage in synth floorplan place cts route finish; do
    echo "run.sh: $stage"
    if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" \
            NUM_CORES=2 "$stage" >> "$log" 2>&1; then
        tail -n 30 "$log" >&2
        echo "run.sh: $stage failed after $(( $(date +%s) - start )) s, see $log" >&2
        exit 1
    fi
done
echo "run.sh: done in $(( $(date +%s) - start )) s, results in $work/results"

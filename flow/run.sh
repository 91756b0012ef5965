#!/usr/bin/env bash
# the logic through the kit's stock OpenROAD flow, then OpenSTA one corner at a time on the routed result
set -euo pipefail

flow_dir="$(cd "$(dirname "$0")" && pwd)"
project_dir="$(dirname "$flow_dir")"
# under signoff the flow works in the run's own folder
default_work="$project_dir/build/flow/work"
[ -n "${SIGNOFF_DIR:-}" ] && default_work="$SIGNOFF_DIR/work"
work="$(mkdir -p "${1:-$default_work}" && cd "${1:-$default_work}" && pwd)"

export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export WORK_HOME="$work"
# The flow takes NUM_CORES threads from the caller, or else the processors that this process may use, at most 4 so
# that a small CI machine is not oversubscribed. signoff sets OMP_NUM_THREADS=1 for every tool it runs, which nproc
# would follow, so it is left out of the count.
if [ -z "${NUM_CORES:-}" ]; then
    available="$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)"
    NUM_CORES=$(( available < 4 ? available : 4 ))
fi
[[ "$NUM_CORES" =~ ^[1-9][0-9]*$ ]] || { echo "flow: NUM_CORES must be a positive count, not '$NUM_CORES'" >&2; exit 1; }
export NUM_CORES
export OMP_NUM_THREADS="$NUM_CORES"
export OPENROAD_EXE="$(command -v openroad)"
export OPENSTA_EXE="$(command -v sta)"
export YOSYS_EXE="$(command -v yosys)"
export PYTHON_EXE="${PYTHON_EXE:-$(command -v python3)}"

for file in "$FLOW_HOME/Makefile" "$OPENROAD_EXE" "$YOSYS_EXE"; do
    [ -e "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done

# every run starts from an empty work folder, because the flow's make rules do not see new rtl files
rm -rf "$work"/{logs,objects,reports,results} "$work"/timing.*.log "$work"/figures.*.txt
cd "$work"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed, log in $work/flow.log" >&2
    exit 1
}

results="$work/results/ihp-sg13g2/gull_radix/base"
reports="$work/reports/ihp-sg13g2/gull_radix/base"
platform="$FLOW_HOME/platforms/ihp-sg13g2"

# sign-off timing, slow and fast apart
for corner in slow fast; do
    case $corner in
        slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    FLOW_CORNER=$corner FLOW_LIBERTY="$liberty" FLOW_RESULTS="$results" FLOW_FIGURES="$work/figures.$corner.txt" \
        GULL_RADIX_SDC="$flow_dir/gull_radix.sdc" \
        "$OPENROAD_EXE" -no_init -threads "$NUM_CORES" -exit "$flow_dir/timing.tcl" > "$work/timing.$corner.log" 2>&1 || {
        tail -n 20 "$work/timing.$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    }
done

cd "$project_dir"
python3 -m gullradix.flowbench --timing "$work/figures.slow.txt" "$work/figures.fast.txt" --drc "$reports/5_route_drc.rpt"

# cpu of the flow's and timing's child processes, for the run's cpu table
times > "$work/cpu.txt"
awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, kernel, /[ms]/)
    printf "cpu_s = %.0f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
}' "$work/cpu.txt"

#!/usr/bin/env bash
# The logic through the kit's stock OpenROAD flow, then OpenSTA one corner at a time on the routed result.
#   flow/run.sh [WORK]            route into WORK (build/flow/work), then time it
#   flow/run.sh --routed [WORK]   time the route already in WORK, as the sign-off bench does
#   flow/run.sh --current [WORK]  print the results folder of the route in WORK, for the power bench
# A route holds WORK.lock for its whole run and stamps its sources at the end, so a reader waits on the lock and
# refuses a route of other sources.
set -euo pipefail

flow_dir="$(cd "$(dirname "$0")" && pwd)"
project_dir="$(dirname "$flow_dir")"

mode=route
case "${1:-}" in
    --routed) mode=time; shift ;;
    --current) mode=current; shift ;;
esac
work="$(mkdir -p "${1:-$project_dir/build/flow/work}" && cd "${1:-$project_dir/build/flow/work}" && pwd)"
lock="$work.lock"
stamp="$work/sources.sha256"

# what the route reads: the rtl and the flow's configuration, constraints and scripts
sources() {
    (cd "$project_dir" && find rtl flow -type f ! -name run.sh ! -name timing.tcl | LC_ALL=C sort | xargs sha256sum)
}

# seconds of user and system time of the child processes, from the second line of bash's times
child_seconds() {
    awk 'NR == 2 {
        split($1, user, /[ms]/); split($2, kernel, /[ms]/)
        printf "%.0f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
    }' "$1"
}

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

results="$work/results/ihp-sg13g2/gull_radix/base"
reports="$work/reports/ihp-sg13g2/gull_radix/base"
platform="$FLOW_HOME/platforms/ihp-sg13g2"

if [ "$mode" = route ]; then
    # .ci/run takes the lock itself before it starts the route in the background, and says so in FLOW_LOCK_HELD
    if [ -z "${FLOW_LOCK_HELD:-}" ]; then
        exec 9>>"$lock"
        flock -x 9
    fi

    # every route starts from an empty work folder, because the flow's make rules do not see new rtl files
    rm -rf "$work"/{logs,objects,reports,results} "$work"/timing.*.log "$work"/figures.*.txt "$stamp" "$work"/route_*.txt
    cd "$work"
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" > "$work/flow.log" 2>&1 || {
        tail -n 40 "$work/flow.log" >&2
        echo "flow: the OpenROAD flow failed, log in $work/flow.log" >&2
        exit 1
    }
    # cpu of the route's child processes, which a later timing run adds to its own; times must run in this shell,
    # not in a pipeline's subshell, to see them
    times > "$work/route_times.txt"
    child_seconds "$work/route_times.txt" > "$work/route_cpu.txt"
    sources > "$stamp"
    timing_dir="$work"
    earlier_cpu=0
else
    # waits while a route of this folder runs
    exec 9>>"$lock"
    flock -s 9
    [ -f "$stamp" ] || { echo "flow: no finished route in $work; run make flow" >&2; exit 1; }
    sources | cmp -s - "$stamp" || {
        echo "flow: the route in $work is of other sources than rtl/ and flow/ now; run make flow" >&2
        exit 1
    }
    if [ "$mode" = current ]; then
        echo "$results"
        exit 0
    fi
    timing_dir="${SIGNOFF_DIR:-$work}"
    earlier_cpu="$(cat "$work/route_cpu.txt")"
    [[ "$earlier_cpu" =~ ^[0-9]+$ ]] || { echo "flow: unreadable route cpu '$earlier_cpu' in $work" >&2; exit 1; }
fi

# sign-off timing, slow and fast apart
for corner in slow fast; do
    case $corner in
        slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
    esac
    FLOW_CORNER=$corner FLOW_LIBERTY="$liberty" FLOW_RESULTS="$results" FLOW_FIGURES="$timing_dir/figures.$corner.txt" \
        GULL_RADIX_SDC="$flow_dir/gull_radix.sdc" \
        "$OPENROAD_EXE" -no_init -threads "$NUM_CORES" -exit "$flow_dir/timing.tcl" > "$timing_dir/timing.$corner.log" 2>&1 || {
        tail -n 20 "$timing_dir/timing.$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    }
done

cd "$project_dir"
python3 -m gullradix.flowbench --timing "$timing_dir/figures.slow.txt" "$timing_dir/figures.fast.txt" \
    --drc "$reports/5_route_drc.rpt"

# cpu of this run's child processes, and of the route when it ran earlier, for the run's cpu table
times > "$timing_dir/times.txt"
echo "cpu_s = $(( earlier_cpu + $(child_seconds "$timing_dir/times.txt") ))"

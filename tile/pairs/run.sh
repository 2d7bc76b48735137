#!/usr/bin/env bash
# ============================================================================
# run.sh : place and route the pairs block, then report
# ============================================================================
set -euo pipefail

usage="usage: tile/pairs/run.sh [--lef-revision REVISION] [--report PATH] [--finish]"
command="tile/pairs/run.sh${*:+ $*}"
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
lef_revision=
report=$here/route_report.txt
target=route
finish=
while (( $# )); do
    case $1 in
        --lef-revision) lef_revision=${2:?$usage}; shift 2 ;;
        --report)       report=${2:?$usage};       shift 2 ;;
        --finish)       target=finish; finish=1;   shift ;;
        *)              echo "$usage" >&2; exit 2 ;;
    esac
done

repository=$(cd "$here/../.." && pwd)
work=$repository/build/pairs
flow_home=${FLOW_HOME:-/opt/orfs/flow}
python=$repository/build/venv/bin/python
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

cores=2
seed=42
cells=(CFGLATCH_X1 CFGDFF_X1 MUX4C_X1 TBUFC_X2)
results=$work/results/ihp-sg13g2/pairs/base
logs=$work/logs/ihp-sg13g2/pairs/base
reports=$work/reports/ihp-sg13g2/pairs/base

# ----------------------------------------------------------------------------
# library LEF
# ----------------------------------------------------------------------------

# The LEFs are copied under build/ first, so the flow and the report read the
# same views even while lef/ is being edited. A named revision is taken from
# git instead of the working tree.
lef_dir=$work/lef
rm -rf "$lef_dir"
mkdir -p "$lef_dir"
if [[ -n $lef_revision ]]; then
    commit=$(git -C "$repository" rev-parse --short "$lef_revision^{commit}")
    lef_source="lef/ at commit $commit"
    for cell in "${cells[@]}"; do
        git -C "$repository" show "$commit:lef/$cell.lef" > "$lef_dir/$cell.lef"
    done
else
    lef_source="lef/ in the working tree"
    for cell in "${cells[@]}"; do
        cp "$repository/lef/$cell.lef" "$lef_dir/"
    done
fi
lefs=("${cells[@]/#/$lef_dir/}")
lefs=("${lefs[@]/%/.lef}")

# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------

# pairs.v must match the group table, no pin may face a pin of its own net
# across a shared edge in the LEF being routed, and no two groups may touch.
"$python" -B "$here/netlist.py" --check --lef "${lefs[@]}"

# ----------------------------------------------------------------------------
# flow
# ----------------------------------------------------------------------------

# Earlier results are removed, because make does not see edits to the hook
# scripts and would keep a stale placement.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"

start=$(date +%s)
make -C "$work" -f "$flow_home/Makefile" \
    DESIGN_CONFIG="$here/config.mk" \
    PAIRS_CELLS="${cells[*]}" \
    PAIRS_LEF_DIR="$lef_dir" \
    NUM_CORES=$cores \
    OR_SEED=$seed \
    "$target" 2>&1 | tee "$work/run.log"
seconds=$(( $(date +%s) - start ))

# ----------------------------------------------------------------------------
# checks and report
# ----------------------------------------------------------------------------

# A failing check or report must not stop the script before the report is
# printed, so both statuses are kept and the first failure is returned.
check_status=0
PAIRS_ODB=$results/5_route.odb \
PAIRS_INSTANCES=$work/instances.txt \
    openroad -no_init -exit "$here/check_pairs.tcl" \
    | sed -n '/^group /,$p' > "$work/pairs_check.txt" \
    || check_status=$?

mkdir -p "$(dirname "$report")"
report_status=0
"$python" -B "$here/route_report.py" \
    --log        "$logs/5_2_route.log" \
    --drc        "$reports/5_route_drc.rpt" \
    --check      "$work/pairs_check.txt" \
    --instances  "$work/instances.txt" \
    --lef        "${lefs[@]}" \
    --lef-source "$lef_source" \
    --seconds    "$seconds" \
    --cores      "$cores" \
    --seed       "$seed" \
    --command    "$command" \
    ${finish:+--finish} \
    --output     "$report" \
    || report_status=$?

cat "$report"
if (( check_status )); then
    echo "run.sh: check_pairs.tcl failed with status $check_status" >&2
    exit "$check_status"
fi
exit "$report_status"

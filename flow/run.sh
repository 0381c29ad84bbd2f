#!/usr/bin/env bash
# ============================================================================
# run.sh  Stock ORFS flow of rotsa_seq, slow and fast corners
# ============================================================================
# Usage: flow/run.sh RUN_FOLDER
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 RUN_FOLDER" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "error: $tool is not installed" >&2
    exit 1
  fi
done

# Every folder of the run stays in the run folder, and so does the tools'
# home. Their temporary files go to a short folder of their own: with TERM
# unset or dumb, Yosys's abc hangs on a TMPDIR as long as signoff's run
# folders give (over 45 characters).
case "$work/" in
  "$FLOW_HOME"/*) echo "error: run folder $work is inside FLOW_HOME" >&2; exit 1 ;;
esac
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/home" "$work/tmp"
mkdir -p "$work/home"
temporary=$(mktemp -d /tmp/rotsa.XXXXXX)
trap 'rm -rf "$temporary"' EXIT

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

if ! (cd "$work" && HOME="$work/home" TMPDIR="$temporary" make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1); then
  echo "error: the flow failed, see $work/flow.log" >&2
  tail -n 20 "$work/flow.log" >&2
  exit 1
fi

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

PYTHONPATH="$root/python" python3 -m rotsa.flow_figures "$work"

# CPU time of the flow's processes, for the per-bench table (times runs in
# this shell, since a pipe or a substitution would fork and report zero)
times > "$temporary/times"
awk 'NR == 2 { split($1, user, "m"); split($2, kernel, "m");
               printf "cpu: %.1f s\n", user[1]*60 + user[2] + kernel[1]*60 + kernel[2] }' \
  "$temporary/times" >&2

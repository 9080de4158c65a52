#!/usr/bin/env bash
# Brings one committed library to the state histories: a check of its kept constraint tables, an audit into lib/
# of the constraint types that hold a table the check left out, and a re-proof of the whole library, whose failed
# types are audited again. Usage: flow/reaudit.sh CORNER CELL [JOBS]; flow/reaudit.sh --types FILE prints the
# --constraints list of the tables that the audit whose stderr is FILE left out.
set -u

# The --constraints entries of the constraint tables that an audit's log (its stderr) leaves out. Parts other
# than constraint tables can't be audited again by type, so a log that leaves any out fails, as does a cell
# that left parts out without saying which.
types_of() {
  local log=$1 summary parsed
  [ -r "$log" ] || { echo "reaudit: no log $log" >&2; return 1; }
  grep -q '^overdrive-audit: [^ ]* at [^ ]* has [0-9]* parts left out' "$log" || return 0
  summary=$(grep '^overdrive-audit: [^ ]* at [^ ]* left out [0-9]* constraint tables, to audit again with' "$log")
  parsed=$(sed -nE 's/^overdrive-audit: [^ ]+ at [^ ]+ left out ([0-9]+) constraint tables, to audit again with --constraints ([^ ]+), and ([0-9]+) other parts$/\1 \2 \3/p' <<< "$summary")
  [ -n "$parsed" ] && [ "$(wc -l <<< "$parsed")" -eq 1 ] ||
    { echo "reaudit: $log leaves parts out without one line that names their types" >&2; return 1; }
  set -- $parsed
  [ "$3" -eq 0 ] || { echo "reaudit: $log leaves $3 parts out that are not constraint tables" >&2; return 1; }
  [ "$1" -gt 0 ] || { echo "reaudit: $log names no constraint table to audit again" >&2; return 1; }
  echo "$2"
}

if [ "${1:-}" = "--types" ]; then
  [ $# -eq 2 ] && [ -r "$2" ] || { echo "reaudit: --types needs one readable file" >&2; exit 2; }
  types=$(types_of "$2") || exit 2
  echo "$types"
  exit 0
fi

[ $# -ge 2 ] && [ $# -le 3 ] || { echo "usage: flow/reaudit.sh CORNER CELL [JOBS]" >&2; exit 2; }
corner=$1
cell=$2
jobs=${3:-$(nproc)}
binary=${BINARY:-build/cmake/overdrive-audit}
[ -x "$binary" ] || { echo "reaudit: no program at $binary (make build)" >&2; exit 2; }
[ -f "lib/$corner/$cell.lib" ] || { echo "reaudit: no committed library lib/$corner/$cell.lib" >&2; exit 2; }

# one run folder per cell, all sharing build/cache
run=build/runs/${corner}_$cell
mkdir -p "$run" build/cache
[ -e "$run/cache" ] || ln -s ../../cache "$run/cache"
summary=$run/summary.txt
: > "$summary"

# one audit; its log, gate report, runs, CPU and wall time are kept under the step's name
step() {
  local name=$1 start code
  shift
  echo "reaudit: $cell at $corner, $name"
  start=$(date +%s)
  "$binary" audit --corner "$corner" --cells "$cell" "$@" --build "$run" --jobs "$jobs" > "$run/$name.out" 2> "$run/$name.log"
  code=$?
  [ -f "$run/reports/constraint_gate_$corner.md" ] && mv "$run/reports/constraint_gate_$corner.md" "$run/$name.md"
  awk -v step="$name" -v code=$code -v wall=$(($(date +%s) - start)) '
    /runs simulated, .* taken from the cache$/ {runs = $2; cached = $5}
    /the workers took/ {cpu = $5}
    END {printf "%s status %d, %s runs simulated, %s from the cache, %s s of CPU, %d s wall\n", step, code, runs, cached, cpu, wall}
  ' "$run/$name.log" >> "$summary"
  tail -n 1 "$summary"
  if [ $code -ge 2 ]; then
    echo "reaudit: the $name of $cell ended with status $code (see $run/$name.log)" >&2
    exit $code
  fi
  return $code
}

step check --keep-constraints --keep-from lib --out "$run/check"
code=$?
moved=$(types_of "$run/check.log") || exit 2
[ $code -eq 0 ] || [ -n "$moved" ] || { echo "reaudit: the check of $cell failed with no table to audit (see $run/check.log)" >&2; exit 2; }
sections=()
if [ -n "$moved" ]; then
  step audit --constraints "$moved" --keep-from lib --out lib ||
    { echo "reaudit: the audit of $cell left tables out; they stand listed in $run/audit.log" >&2; exit 1; }
  sections+=("audit:The audit of the tables that moved under the state histories (the rest kept after their verdict pairs)")
fi

step reprove --reprove --keep-from lib --out "$run/reprove"
code=$?
failed=$(types_of "$run/reprove.log") || exit 2
[ $code -eq 0 ] || [ -n "$failed" ] || { echo "reaudit: the re-proof of $cell failed with no table to audit (see $run/reprove.log)" >&2; exit 2; }
sections+=("reprove:The re-proof of every table of that library: a search at each index point and verdict pairs at each gate point")
status=0
if [ -n "$failed" ]; then
  step audit_again --constraints "$failed" --keep-from lib --out lib || status=1
  sections+=("audit_again:The audit of the tables that the re-proof failed, the rest kept after their verdict pairs")
fi

# the gate reports of the steps that wrote or proved the library, in the order they ran; a library that no
# step wrote keeps the report of the audit that made it
report=doc/constraint_gate_${corner}_$cell.md
if [ ${#sections[@]} -eq 1 ]; then
  echo "reaudit: $cell at $corner passed its check and re-proof, so lib/ and $report are left as they were"
  cat "$summary"
  exit 0
fi
{
  echo "# Constraint gates of $cell at $corner"
  echo
  echo "The gate reports of the runs that made this library, in the order they ran, each as the run wrote it."
  for section in "${sections[@]}"; do
    echo
    echo "## ${section#*:}"
    echo
    tail -n +2 "$run/${section%%:*}.md"
  done
} > "$report"
echo "reaudit: wrote $report; the steps' runs are in $summary"
cat "$summary"
exit $status

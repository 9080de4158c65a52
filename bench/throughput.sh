#!/usr/bin/env bash
# Throughput of one constraint table from an empty cache: sg13g2_dlhq_1 at tt_1p20V_25C with only its hold_falling
# rise_constraint built afresh, on 2 workers pinned to 2 cores and on one worker per core. Not a timed test: it
# prints what it measured and fails only when the two libraries differ or a run fails.
set -euo pipefail
cd "$(dirname "$0")/.."

binary=${1:-build/cmake/overdrive-audit}
work=${2:-build/bench}
cores=$(nproc)
[ -x "$binary" ] || { echo "bench: no $binary; run make build first" >&2; exit 2; }
for tool in taskset /usr/bin/time; do
  command -v "$tool" > /dev/null || { echo "bench: $tool is missing" >&2; exit 2; }
done
(( cores >= 2 )) || { echo "bench: needs at least 2 cores, this machine has $cores" >&2; exit 2; }

run() {
  local name=$1 jobs=$2 mask=$3
  local folder=$work/$name
  rm -rf "$folder"
  mkdir -p "$folder"
  local start end
  start=$(date +%s.%N)
  taskset -c "$mask" /usr/bin/time -f '%U %S' -o "$folder/cpu" \
    "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dlhq_1 --constraints hold_falling/rise --keep-from lib \
    --out "$folder/lib" --build "$folder/build" --jobs "$jobs" > "$folder/report.md" 2> "$folder/audit.log" ||
    { echo "bench: the audit on $jobs workers failed; see $folder/audit.log" >&2; exit 1; }
  end=$(date +%s.%N)
  local runs mean workers user kernel
  read -r user kernel < "$folder/cpu"
  runs=$(sed -n 's/^overdrive-audit: \([0-9]*\) runs simulated, 0 taken from the cache$/\1/p' "$folder/audit.log")
  [ -n "$runs" ] || { echo "bench: $folder/audit.log has no run count, or some runs came from a cache" >&2; exit 1; }
  # the workers' own count of their CPU must lie within the process tree's, which holds the parent's too, and
  # above half of it
  workers=$(sed -n 's/^overdrive-audit: the workers took \([0-9.e+]*\) s of CPU.*$/\1/p' "$folder/audit.log")
  [ -n "$workers" ] || { echo "bench: $folder/audit.log has no CPU of the workers" >&2; exit 1; }
  awk -v workers="$workers" -v total="$(awk -v u="$user" -v k="$kernel" 'BEGIN { print u + k }')" \
      'BEGIN { exit !(workers <= total && workers >= 0.5 * total) }' ||
    { echo "bench: the workers counted $workers s of CPU, against $user s user and $kernel s system for all" >&2; exit 1; }
  # the mean of the hold row of the gate report, where only the fresh table has searches
  mean=$(awk -F'|' '$2 == " hold " { split($6, parts, ","); gsub(/ /, "", parts[1]); print parts[1] }' "$folder/report.md")
  [ -n "$mean" ] || { echo "bench: $folder/report.md has no hold row" >&2; exit 1; }
  awk -v name="$name" -v jobs="$jobs" -v cores="$4" -v wall="$(awk -v from="$start" -v to="$end" 'BEGIN { print to - from }')" -v user="$user" -v kernel="$kernel" \
      -v runs="$runs" -v mean="$mean" 'BEGIN {
    cpu = user + kernel
    printf "| %s | %d | %d | %.1f | %.1f | %.2f (%.0f %%) | %d | %.3f | %s |\n", name, jobs, cores, wall, cpu, cpu / wall,
           100 * cpu / wall / cores, runs, cpu / runs, mean
  }'
}

echo "| Case | Workers | Cores | Wall (s) | CPU (s) | Busy cores | Runs | CPU a run (s) | Runs a search |"
echo "|---|---|---|---|---|---|---|---|---|"
run two 2 0,1 2
run all "$cores" "0-$((cores - 1))" "$cores"

# the libraries must be the same apart from the command line that made them
if ! diff <(grep -v 'Command: ' "$work/two/lib/tt_1p20V_25C/sg13g2_dlhq_1.lib") \
          <(grep -v 'Command: ' "$work/all/lib/tt_1p20V_25C/sg13g2_dlhq_1.lib") > "$work/libraries.diff"; then
  echo "bench: the libraries differ; see $work/libraries.diff" >&2
  exit 1
fi
echo
echo "The libraries of 2 and $cores workers are identical apart from their command line."

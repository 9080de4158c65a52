#!/usr/bin/env bash
# flow/reaudit.sh takes the constraint types to audit again from the line an audit prints of the tables it left
# out, and fails on a log that leaves out other parts or does not say which types
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
types() { bash "$root/flow/reaudit.sh" --types "$1"; }
misses="overdrive-audit: miss: sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint left out: the kept table no longer reproduces at 2 of its index points
overdrive-audit: miss: sg13g2_sdfbbp_1 min_pulse_width of CLK high left out: re-proved against the committed table, 1 point misses
overdrive-audit: sg13g2_sdfbbp_1 at ff_1p32V_m40C has 2 parts left out (listed above as misses)"
summary="overdrive-audit: sg13g2_sdfbbp_1 at ff_1p32V_m40C left out 2 constraint tables, to audit again with --constraints min_pulse_width/rise,setup_rising/rise"
fails() {
  printf '%s\n' "$2" > "$work/bad.log"
  if types "$work/bad.log" > "$work/out.txt" 2>&1; then echo "FAIL: $1 passed"; cat "$work/out.txt"; exit 1; fi
  grep -q '^reaudit: ' "$work/out.txt" || { echo "FAIL: no error for $1"; cat "$work/out.txt"; exit 1; }
}

# the types of the tables left out
printf '%s\n%s\n' "$misses" "$summary, and 0 other parts" > "$work/check.log"
got=$(types "$work/check.log") || { echo "FAIL: the log of a check did not parse"; exit 1; }
[ "$got" = "min_pulse_width/rise,setup_rising/rise" ] || { echo "FAIL: types $got"; exit 1; }

# nothing left out, no type
echo "overdrive-audit: 19323 runs simulated, 64 taken from the cache" > "$work/clean.log"
got=$(types "$work/clean.log") || { echo "FAIL: a log with nothing left out did not parse"; exit 1; }
[ -z "$got" ] || { echo "FAIL: a log with nothing left out gave types $got"; exit 1; }

fails "a part other than a constraint table" "$misses
$summary, and 1 other parts"
fails "a log that leaves parts out and names no type" "$misses"
fails "a line cut short" "$misses
$summary, and 0 oth"
fails "two lines of types" "$misses
$summary, and 0 other parts
$summary, and 0 other parts"
fails "no constraint table among the parts" "overdrive-audit: sg13g2_sdfbbp_1 at ff_1p32V_m40C has 1 parts left out (listed above as misses)
overdrive-audit: sg13g2_sdfbbp_1 at ff_1p32V_m40C left out 0 constraint tables, to audit again with --constraints (none), and 0 other parts"
if types "$work/none.log" 2> /dev/null; then echo "FAIL: a missing log passed"; exit 1; fi
echo "ok   the re-audit takes its types from the audit's line of tables left out and fails on one it cannot read"

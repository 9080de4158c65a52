#!/usr/bin/env bash
# A committed constraint table moved by more than its band at one grid point must fail the re-proof that CI runs,
# with a message naming the table and the point. Run after make sample, whose cache serves every run but the
# moved point's.
set -u
binary=$(realpath "$1")
build=${2:-build}
root=$(cd "$(dirname "$0")/.." && pwd)
corner=tt_1p20V_25C
cell=sg13g2_dfrbp_2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# move hold_rising rise_constraint at its fifth index point on both axes by twice its band
mkdir -p "$work/committed/$corner"
python3 - "$root/lib/$corner/$cell.lib" "$work/committed/$corner/$cell.lib" >"$work/moved" <<'EOF' || { echo "FAIL: could not move a value"; exit 1; }
import re, sys
text = open(sys.argv[1]).read()
found = re.search(r'timing_type : hold_rising;\s*rise_constraint \([^)]*\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \(([^;]*)\);', text)
if not found:
    sys.exit("no hold_rising rise_constraint table")
first = [float(v) for v in found.group(1).split(",")]
second = [float(v) for v in found.group(2).split(",")]
rows = re.findall(r'"([^"]*)"', found.group(3))
row, column = 4, 4
values = [float(v) for v in rows[row].split(",")]
band = max(0.05 * abs(values[column]), 0.002)
values[column] += 2 * band
rows[row] = ", ".join("%g" % v for v in values)
block = found.group(3)
start = found.start(3)
moved = re.sub(r'"[^"]*"', lambda m, it=iter(rows): '"' + next(it) + '"', block)
open(sys.argv[2], "w").write(text[:start] + moved + text[found.end(3):])
print("%.4g %.4g" % (first[row] * 1000, second[column] * 1000))
EOF
read -r constrained related <"$work/moved"

"$binary" audit --corner "$corner" --cells "$cell" --constraints hold_rising/rise --reprove --keep-from "$work/committed" \
  --out "$work/out" --build "$build" --root "$root" >"$work/stdout" 2>"$work/stderr"
status=$?
want="$cell hold_rising D to CLK, rise_constraint left out: re-proved against the committed table"
point="at grid point constrained slew $constrained ps, related slew $related ps"
if [ "$status" -ne 1 ]; then
  echo "FAIL: exit status $status, not 1"; cat "$work/stderr"; exit 1
elif ! grep -qF "$want" "$work/stderr" || ! grep -F "$want" "$work/stderr" | grep -qF "$point"; then
  echo "FAIL: no line naming the table and $point in:"; cat "$work/stderr"; exit 1
fi
# the line that flow/reaudit.sh takes the types to audit again from
types="$cell at $corner left out 1 constraint tables, to audit again with --constraints hold_rising/rise, and 0 other parts"
grep -qF "$types" "$work/stderr" || { echo "FAIL: no line naming the type to audit again in:"; cat "$work/stderr"; exit 1; }
grep -F "$want" "$work/stderr"
echo "ok   a committed table moved at $constrained ps, $related ps fails its re-proof"

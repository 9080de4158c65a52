#!/usr/bin/env bash
# An audit killed part way and started again must write the libraries that an uninterrupted run wrote, byte for
# byte. Run after make sample: the sample is run again in a copy of the project whose cache lacks every entry under
# the 16 of its 256 folders whose names begin with 0, killed once 20 of those runs are back, and started again.
set -u
binary=$(realpath "$1")
build=$(realpath "${2:-build}")
root=$(cd "$(dirname "$0")/.." && pwd)
corner=tt_1p20V_25C
work=$(mktemp -d)
pid=0
trap '[ "$pid" -gt 0 ] && kill -9 -- -"$pid" 2>/dev/null; rm -rf "$work"' EXIT

[ -d "$build/cache" ] || { echo "FAIL: no cache under $build; run make sample first"; exit 1; }
for cell in sg13g2_dfrbp_2 sg13g2_dlhq_1; do
  [ -f "$build/lib/$corner/$cell.lib" ] || { echo "FAIL: make sample wrote no $build/lib/$corner/$cell.lib"; exit 1; }
done

# the project's inputs, and the sample's cache without folders 00 to 0f
project="$work/project"
mkdir -p "$project/build/cache"
cp -r "$root/cells" "$root/decks" "$root/grids" "$root/ci" "$root/lib" "$project/"
for folder in "$build"/cache/*/; do
  name=$(basename "$folder")
  [ "${name:0:1}" = 0 ] || cp -r "$folder" "$project/build/cache/$name"
done
seeded=$(find "$project/build/cache" -type f | wc -l)
missing=$(find "$build"/cache/0? -type f | wc -l)
[ "$missing" -gt 40 ] || { echo "FAIL: folders 00 to 0f of the cache hold only $missing entries"; exit 1; }

# the sample's own command, killed with its workers once 20 runs have come back
cd "$project" || exit 1
setsid "$binary" audit --sample ci/sample.toml --out build/lib --keep-from lib >"$work/first.log" 2>&1 &
pid=$!
while kill -0 "$pid" 2>/dev/null; do
  [ "$(find build/cache -type f | wc -l)" -ge $((seeded + 20)) ] && break
  sleep 0.2
done
if ! kill -0 "$pid" 2>/dev/null; then
  echo "FAIL: the first run ended before it was killed"; cat "$work/first.log"; exit 1
fi
kill -9 -- -"$pid"
wait "$pid" 2>/dev/null
killed_at=$(find build/cache -type f | wc -l)
[ -z "$(find build/lib -name '*.lib' 2>/dev/null)" ] || { echo "FAIL: the killed run wrote a library"; exit 1; }

# started again, it must finish and match
"$binary" audit --sample ci/sample.toml --out build/lib --keep-from lib >"$work/second.log" 2>&1 || {
  echo "FAIL: the resumed run failed"; tail -20 "$work/second.log"; exit 1
}
for cell in sg13g2_dfrbp_2 sg13g2_dlhq_1; do
  cmp -s "build/lib/$corner/$cell.lib" "$build/lib/$corner/$cell.lib" || {
    echo "FAIL: the resumed $cell.lib differs from the sample's"
    diff "build/lib/$corner/$cell.lib" "$build/lib/$corner/$cell.lib" | head -10
    exit 1
  }
done
echo "ok   killed after $((killed_at - seeded)) of $missing missing runs, resumed, and both libraries are byte-identical to the sample's"

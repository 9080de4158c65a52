#!/usr/bin/env bash
# Bad inputs to overdrive-audit: each must end with a clear error naming it, a non-zero exit and nothing written
set -u
binary=$1
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

expect_error() {
  local name=$1 pattern=$2
  shift 2
  local out="$work/$name"
  mkdir -p "$out/lib"
  "$@" --out "$out/lib" --build "$out/build" --jobs 1 >"$out/log" 2>&1
  local status=$?
  if [ "$status" -eq 0 ]; then
    echo "FAIL $name: exit status 0"; failures=$((failures + 1))
  elif ! grep -q -- "$pattern" "$out/log"; then
    echo "FAIL $name: no '$pattern' in:"; cat "$out/log"; failures=$((failures + 1))
  elif [ -n "$(find "$out/lib" -type f)" ]; then
    echo "FAIL $name: wrote $(find "$out/lib" -type f)"; failures=$((failures + 1))
  else
    echo "ok   $name: $(tail -n 1 "$out/log")"
  fi
}

expect_error nokit "unknown kit nokit" \
  "$binary" audit --kit nokit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --root "$root"
expect_error unknown_cell "unknown cell sg13g2_nosuchcell_1" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_nosuchcell_1 --root "$root"
expect_error unknown_corner "unknown corner tt_9p99V_25C" \
  "$binary" audit --corner tt_9p99V_25C --cells sg13g2_dfrbp_2 --root "$root"

# a project copy whose cell description is garbled
mkdir -p "$work/garbled"
cp -r "$root/cells" "$root/decks" "$root/grids" "$work/garbled/"
printf 'name = "sg13g2_dfrbp_2"\ninputs = ["CLK"\n' >"$work/garbled/cells/sg13g2_dfrbp_2.toml"
expect_error garbled_cell "sg13g2_dfrbp_2.toml" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --root "$work/garbled"

# a kit folder that lacks its cell netlist
mkdir -p "$work/pdk/ihp-sg13g2/libs.tech/ngspice"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/pdk/ihp-sg13g2/libs.tech/ngspice/"
expect_error missing_kit_file "sg13g2_stdcell.spice" \
  env PDK_ROOT="$work/pdk" "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --root "$root"

[ "$failures" -eq 0 ] || { echo "$failures bad-input cases failed"; exit 1; }

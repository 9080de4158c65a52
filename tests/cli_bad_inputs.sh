#!/usr/bin/env bash
# Bad inputs to overdrive-audit: each must end with a clear error naming it, a non-zero exit and nothing written
set -u
binary=$(realpath "$1")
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

# Command-line mistakes, run from an empty folder. Each pattern before -- must match the one error line.
expect_usage_error() {
  local name=$1
  shift
  local patterns=()
  while [ "$1" != "--" ]; do patterns+=("$1"); shift; done
  shift
  local folder="$work/$name"
  mkdir -p "$folder/run"
  (cd "$folder/run" && "$@" >"$folder/stdout" 2>"$folder/stderr")
  local status=$? line
  line=$(head -n 1 "$folder/stderr")
  if [ "$status" -ne 2 ]; then
    echo "FAIL $name: exit status $status, not 2"; cat "$folder/stderr"; failures=$((failures + 1)); return
  fi
  if [ "$(wc -l <"$folder/stderr")" -ne 1 ] || [[ $line != "overdrive-audit: error: "* ]]; then
    echo "FAIL $name: not one error line:"; cat "$folder/stderr"; failures=$((failures + 1)); return
  fi
  for pattern in "${patterns[@]}"; do
    if ! grep -q -- "$pattern" <<<"$line"; then
      echo "FAIL $name: no '$pattern' in: $line"; failures=$((failures + 1)); return
    fi
  done
  if [ -n "$(find "$folder/run" -mindepth 1)" ]; then
    echo "FAIL $name: wrote $(find "$folder/run" -mindepth 1)"; failures=$((failures + 1))
  else
    echo "ok   $name: $line"
  fi
}

expect_usage_error unknown_option "--no-such-option" -- "$binary" --no-such-option
expect_usage_error unknown_subcommand "frob" -- "$binary" frob
expect_usage_error no_subcommand "subcommand" -- "$binary"
expect_usage_error jobs_not_a_number "--jobs" "\<x\>" -- "$binary" audit --jobs x
expect_usage_error jobs_zero "--jobs" "\<0\>" -- "$binary" audit --jobs 0
expect_usage_error audit_unknown_option "--no-such-option" -- "$binary" audit --no-such-option --corner tt_1p20V_25C
expect_usage_error merge_without_name "--name" -- "$binary" merge --out merged.lib a.lib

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

# constraint types that no Liberty timing_type names, and a partial rebuild with no library to keep the rest from
expect_error unknown_constraint_type "unknown constraint type setup_sideways" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --constraints setup_sideways --root "$root"
mkdir -p "$work/empty"
expect_error nothing_to_keep "does not exist, and only some constraint tables" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --constraints hold_rising --keep-from "$work/empty" --root "$root"

# a re-proof with no library to prove or one in other units, and a sample whose re-proof flag is garbled
expect_error reprove_without_library "does not exist, and it is the library to prove again" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --reprove --keep-from "$work/empty" --root "$root"
mkdir -p "$work/femtofarads/tt_1p20V_25C"
sed 's/capacitive_load_unit (1,pf);/capacitive_load_unit (1,ff);/' "$root/lib/tt_1p20V_25C/sg13g2_dfrbp_2.lib" \
  >"$work/femtofarads/tt_1p20V_25C/sg13g2_dfrbp_2.lib"
expect_error reprove_other_load_unit "another capacitive_load_unit" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --reprove --keep-from "$work/femtofarads" --root "$root"
printf '[[fragment]]\ncorner = "tt_1p20V_25C"\ncells = ["sg13g2_dfrbp_2"]\nconstraints = ["hold_rising/rise"]\nreprove = "yes"\n' >"$work/garbled_reprove.toml"
expect_error sample_reprove_garbled "reprove must be true or false" \
  "$binary" audit --sample "$work/garbled_reprove.toml" --root "$root"

# every constraint table kept, with no library to keep them from or with tables named as well
expect_error keep_constraints_without_library "does not exist, and every constraint table is to be kept from it" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --keep-constraints --keep-from "$work/empty" --root "$root"
expect_error keep_constraints_and_some "takes no --constraints" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --keep-constraints --constraints hold_rising --root "$root"

# a corner with no stated pin slew, a slow-ramp pin the cell lacks, and a garbled slow-ramp entry
for case in no_pin_slew unknown_slow_pin garbled_slow_pin; do
  mkdir -p "$work/$case"
  cp -r "$root/cells" "$root/decks" "$root/grids" "$work/$case/"
done
sed -i '/^pin_slew_ps = 40$/d' "$work/no_pin_slew/grids/corners.toml"
sed -i 's/^pin_slew_ps = 40$/pin_slew_ps = 40\nslow_ramp_pins = ["sg13g2_dfrbp_2\/GATE"]/' "$work/unknown_slow_pin/grids/corners.toml"
sed -i 's/^pin_slew_ps = 40$/pin_slew_ps = 40\nslow_ramp_pins = ["sg13g2_dfrbp_2"]/' "$work/garbled_slow_pin/grids/corners.toml"
expect_error no_pin_slew "corner tt_1p20V_25C states no pin_slew_ps" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --root "$work/no_pin_slew"
expect_error unknown_slow_pin "names sg13g2_dfrbp_2/GATE, which has no capacitance bench" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --root "$work/unknown_slow_pin"
expect_error garbled_slow_pin "slow_ramp_pins must be a list of" \
  "$binary" audit --corner tt_1p20V_25C --cells sg13g2_dfrbp_2 --root "$work/garbled_slow_pin"

# the timed paths: no library given, a wrong kit, an unknown corner and a library that is not there
expect_usage_error paths_without_library "--library" -- "$binary" paths --corner tt_1p20V_25C
# a command that must fail with status 2 and a message, whatever it writes
expect_status_2() {
  local name=$1 pattern=$2
  shift 2
  local out="$work/$name"
  mkdir -p "$out"
  "$@" >"$out/log" 2>&1
  local status=$?
  if [ "$status" -ne 2 ]; then
    echo "FAIL $name: exit status $status, not 2"; cat "$out/log"; failures=$((failures + 1))
  elif ! grep -q -- "$pattern" "$out/log"; then
    echo "FAIL $name: no '$pattern' in:"; cat "$out/log"; failures=$((failures + 1))
  else
    echo "ok   $name: $(tail -n 1 "$out/log")"
  fi
}
paths_args=(--build "$work/paths_build" --root "$root" --bench "$root/tests/cases/paths/bench.toml")
expect_status_2 paths_nokit "unknown kit nokit" \
  "$binary" paths --kit nokit --corner tt_1p20V_25C --library "$root/lib/tt_1p20V_25C/sg13g2_dfrbp_2.lib" "${paths_args[@]}"
expect_status_2 paths_unknown_corner "unknown corner tt_9p99V_25C" \
  "$binary" paths --corner tt_9p99V_25C --library "$root/lib/tt_1p20V_25C/sg13g2_dfrbp_2.lib" "${paths_args[@]}"
expect_status_2 paths_missing_library "missing library $work/none.lib" \
  "$binary" paths --corner tt_1p20V_25C --library "$work/none.lib" "${paths_args[@]}"

# the findings: a wrong kit, no libraries of a kit corner, and a corner whose shipped Liberty is missing
expect_status_2 findings_nokit "unknown kit nokit" \
  "$binary" findings --kit nokit --libs "$root/lib" --root "$root" --out "$work/findings"
expect_status_2 findings_no_libraries "no kit corner has libraries under $work/empty" \
  "$binary" findings --libs "$work/empty" --root "$root" --out "$work/findings"
mkdir -p "$work/no_kit_table"
cp -r "$root/grids" "$root/gnuplot" "$work/no_kit_table/"
sed -i 's/kit_tables = "sg13g2_stdcell_typ_1p20V_25C.lib"/kit_tables = "sg13g2_stdcell_none.lib"/' "$work/no_kit_table/grids/corners.toml"
expect_status_2 findings_missing_shipped_liberty "has no Liberty .*sg13g2_stdcell_none.lib" \
  "$binary" findings --libs "$root/lib" --root "$work/no_kit_table" --out "$work/findings"

[ "$failures" -eq 0 ] || { echo "$failures bad-input cases failed"; exit 1; }

#!/usr/bin/env bash
# make paths leaves out a corner that lacks a committed cell only while that cell stands on signoff/pending, and
# fails otherwise. The program is replaced by echo and the libraries are not merged again (make -o libs).
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/Makefile" "$root/ci" "$root/grids" "$root/signoff" "$root/lib" "$work/"
cd "$work" || exit 1
rm lib/ss_1p08V_125C/sg13g2_slgcp_1.lib
run() { make -s -o libs paths BINARY=echo > out.txt 2>&1; }

# the missing cell is on no row
sed -i '/^overdrive:liberty:sg13g2_slgcp_1\/ss_1p08V_125C\/present/d' signoff/pending
if run; then echo "FAIL: a corner that lacks a cell and has no pending row passed"; cat out.txt; exit 1; fi
grep -q "sg13g2_slgcp_1 has no library at ss_1p08V_125C and no row in signoff/pending" out.txt ||
  { echo "FAIL: the error does not name the cell and corner"; cat out.txt; exit 1; }

# with its row, that corner is left out and the others are timed
echo "overdrive:liberty:sg13g2_slgcp_1/ss_1p08V_125C/present   cell not characterised at this corner yet" >> signoff/pending
run || { echo "FAIL: a missing cell on the pending list failed make paths"; cat out.txt; exit 1; }
grep -q "ss_1p08V_125C not timed, because it lacks sg13g2_slgcp_1" out.txt || { echo "FAIL: no note of the corner left out"; cat out.txt; exit 1; }
grep -q "paths --corner ss_1p08V_125C" out.txt && { echo "FAIL: the corner that lacks a cell was timed"; cat out.txt; exit 1; }
for corner in tt_1p20V_25C ff_1p32V_m40C; do
  grep -q "paths --corner $corner " out.txt || { echo "FAIL: $corner was not timed"; cat out.txt; exit 1; }
done
echo "ok   a corner that lacks a cell is left out only while the cell stands on signoff/pending"

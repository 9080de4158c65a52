#!/usr/bin/env bash
# flow/reaudit.sh takes the constraint types to audit from the misses of a check or re-proof, and fails on a miss
# that names no constraint table
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
types() { bash "$root/flow/reaudit.sh" --types "$1"; }

cat > "$work/check.log" <<'LOG'
overdrive-audit: probe: 2 runs simulated, 0 from the cache, 1 s
overdrive-audit: miss: sg13g2_sdfbbp_1 setup_rising SCE to CLK when D*!SCD, rise_constraint left out: the kept table no longer reproduces at 2 of its index points; at constrained slew 2507 ps, related slew 60.08 ps
overdrive-audit: miss: sg13g2_sdfbbp_1 hold_rising D to CLK when !SCE, fall_constraint left out: the kept table no longer reproduces at 1 of its index points; at constrained slew 30 ps, related slew 60.08 ps
overdrive-audit: miss: sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constraint left out: re-proved against the committed table, 1 point misses; the worst is 1.2 ps, at constrained slew 30 ps, related slew 60.08 ps
overdrive-audit: miss: sg13g2_sdfbbp_1 non_seq_hold_rising SET_B to RESET_B, rise_constraint left out: the kept table no longer reproduces at 1 of its index points; at constrained slew 30 ps, related slew 30 ps
overdrive-audit: miss: sg13g2_dlhq_1 setup_falling D to GATE, fall_constraint left out: the kept table no longer reproduces at 1 of its index points; at constrained slew 30 ps, related slew 30 ps
overdrive-audit: miss: sg13g2_sdfbbp_1 min_pulse_width of CLK low left out: the kept table no longer reproduces at 1 of its index points; at slew 30 ps
overdrive-audit: miss: sg13g2_sdfbbp_1 min_pulse_width of RESET_B low left out: the kept table no longer reproduces at 1 of its index points; at slew 30 ps
overdrive-audit: miss: sg13g2_slgcp_1 min_pulse_width of CLK high left out: the kept table no longer reproduces at 1 of its index points; at slew 30 ps
overdrive-audit: sg13g2_sdfbbp_1 at ff_1p32V_m40C has 7 parts left out (listed above as misses)
LOG
expected="hold_rising/fall,min_pulse_width/fall,min_pulse_width/rise,non_seq_hold_rising/rise,setup_falling/fall,setup_rising/rise"
got=$(types "$work/check.log") || { echo "FAIL: the misses of a check did not parse"; exit 1; }
[ "$got" = "$expected" ] || { echo "FAIL: types $got, expected $expected"; exit 1; }

# no miss, no type
grep -v 'miss:' "$work/check.log" > "$work/clean.log"
got=$(types "$work/clean.log") || { echo "FAIL: a log without misses did not parse"; exit 1; }
[ -z "$got" ] || { echo "FAIL: a log without misses gave types $got"; exit 1; }

# a miss that is not a constraint table, and one cut short
for line in "overdrive-audit: miss: sg13g2_sdfbbp_1 leakage left out: state RESET_B & SET_B left the glitch bound" \
            "overdrive-audit: miss: sg13g2_sdfbbp_1 setup_rising D to CLK when !SCE, rise_constra"; do
  { cat "$work/check.log"; echo "$line"; } > "$work/bad.log"
  if types "$work/bad.log" > "$work/out.txt" 2>&1; then echo "FAIL: a miss that names no table passed: $line"; exit 1; fi
  grep -q "not a constraint table miss" "$work/out.txt" || { echo "FAIL: no error for: $line"; cat "$work/out.txt"; exit 1; }
done

# a missing log
if types "$work/none.log" 2> /dev/null; then echo "FAIL: a missing log passed"; exit 1; fi
echo "ok   the re-audit takes its constraint types from the misses and fails on one it cannot read"

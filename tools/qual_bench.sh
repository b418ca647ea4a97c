#!/usr/bin/env bash
# Clock qualifier testbenches in Icarus
set -euo pipefail

root=$(pwd)
test=${1:-}
model=${DERLO_OSC_MODEL:-$root/model/derlo_osc.sv}
work=${SIGNOFF_DIR:-$root/build/qual}

fail() {
  echo "qual_bench: $*" >&2
  exit 1
}

# check the inputs
case "$test" in
  qual) bench=derlo_qual_tb ;;
  reset) bench=derlo_qual_reset_tb ;;
  *) fail "usage: tools/qual_bench.sh qual|reset" ;;
esac
for file in "$model" "$root/rtl/derlo_qual.sv" "$root/tb/$bench.sv"; do
  [ -f "$file" ] || fail "missing $file"
done
command -v iverilog >/dev/null || fail "iverilog is not on PATH"
mkdir -p "$work"
cd "$work"

# compile
echo "qual_bench: compiling $bench with the model $model"
iverilog -g2012 -o "$bench.vvp" "$model" "$root/rtl/derlo_qual.sv" "$root/tb/$bench.sv"
if [ "$test" = reset ]; then
  echo "qual_bench: compiling $bench with reset held from time zero"
  iverilog -g2012 -P "$bench.RESET_AT_ZERO=1" -o "${bench}_zero.vvp" "$model" \
    "$root/rtl/derlo_qual.sv" "$root/tb/$bench.sv"
fi

# Run a testbench at one period. The model's own output stays in the log.
run() {
  local name=$1 r_ohm=$2 c_f=$3 binary=${4:-$bench}
  # write every key that the model takes; the testbench moves only R and C, so the other terms are
  # round figures near typical
  {
    printf 'vdd = 3.3\nr_ohm = %s\nc_f = %s\n' "$r_ohm" "$c_f"
    printf '%s\n' 'tap_hi = 0.75' 'tap_vg = 0.5' 'tap_lo = 0.25' 'rsw_p_ohm = 100' 'rsw_n_ohm = 100' \
      'rz_ohm = 1500' 'vos_cmp_hi_v = 0' 'vos_cmp_lo_v = 0' 't_loop_hi_ns = 12' 't_loop_lo_ns = 12' \
      'vos_op_v = 0' 'gain_db = 100' 'eps_v = 0' 'v_turn_hi_v = 0' 'v_turn_lo_v = 0' \
      't_release_ns = 1500'
  } > "params_$name.txt"
  if ! vvp -n "$binary.vvp" "+derlo_params=params_$name.txt" > "$binary.$name.log" 2>&1; then
    tail -20 "$binary.$name.log" >&2
    fail "$binary stopped at $name (log $work/$binary.$name.log)"
  fi
  grep '^qual' "$binary.$name.log" || true
}

# Read the two counts of a run's result line, or stop.
counts() {
  local log=$1 pattern=$2 found
  found=$(sed -nE "s/$pattern/\1 \2/p" "$log" | tail -1)
  [ -n "$found" ] || fail "no result line in $log"
  echo "$found"
}

# run the qualifier at the corners' shortest, typical and longest periods
if [ "$test" = qual ]; then
  failures=0
  checks=0
  for case in short:270e3 typical:500e3 long:800e3; do
    name=${case%%:*}
    echo "qual_bench: period $name, r_ohm ${case#*:}, c_f 10e-12"
    run "$name" "${case#*:}" 10e-12
    found=$(counts "$bench.$name.log" '^qual_tb: result: ([0-9]+) failures in ([0-9]+) checks$')
    read -r failed checked <<< "$found"
    [ "$checked" -gt 0 ] || fail "no checks ran at $name"
    failures=$((failures + failed))
    checks=$((checks + checked))
  done
  echo "qual_failures = $failures"
  echo "qual_checks = $checks"
fi

# Run the reset test at the typical period, with reset asserted from unknown and with reset held
# from time zero. The second run must say so, because a parameter that iverilog did not find
# would leave it a copy of the first.
if [ "$test" = reset ]; then
  unknown_total=0
  for binary in "$bench" "${bench}_zero"; do
    echo "qual_bench: reset test $binary"
    run typical 500e3 10e-12 "$binary"
    found=$(counts "$binary.typical.log" \
      '^qual_reset_tb: result: ([0-9]+) unknown outputs in ([0-9]+) samples and every change$')
    read -r unknown samples <<< "$found"
    [ "$samples" -gt 0 ] || fail "no samples taken in $binary"
    unknown_total=$((unknown_total + unknown))
  done
  grep -q '^qual_reset_tb: reset held from time zero' "${bench}_zero.typical.log" ||
    fail "${bench}_zero did not hold reset from time zero"
  echo "qual_reset_x = $unknown_total"
fi

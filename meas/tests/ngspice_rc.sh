#!/usr/bin/env bash
# lanemeas on ngspice output
set -uo pipefail
lanemeas=$(realpath "$1")
deck=$(realpath "$2")
work=$3
passed=0
failed=0

result() {
  if [ "$1" = 0 ]; then
    echo "pass  $2"; passed=$((passed + 1))
  else
    echo "FAIL  $2"; failed=$((failed + 1))
  fi
}

# simulate the RC deck
mkdir -p "$work" && cd "$work" || exit 1
rm -f rc_*.txt
if ngspice -b "$deck" > rc_pulse.log 2>&1; then
  result 0 "ngspice ran $deck"
else
  result 1 "ngspice ran $deck (see $work/rc_pulse.log)"
fi

# pulse response against S21
output=$("$lanemeas" pulsecheck --ac rc_ac.txt --tran rc_tran.txt --pulse 500e-12 --edge 40e-12 \
  --start 100e-12 --tol 0.01 2>&1)
status=$?
echo "$output"
result "$status" "the simulated pulse agrees with its S21 within 1%"
peak=$(awk '/^pulse_peak_sim =/ {print $3}' <<< "$output")
awk -v p="${peak:-0}" 'BEGIN {exit !(p > 0.989 && p < 0.993)}'
result $? "the simulated peak is 0.991 V"

# both wrdata layouts give the same bits
single=$("$lanemeas" sample --file rc_single.txt --clock 1 --bits 2 --edge fall --threshold 0.5 2>&1)
paired=$("$lanemeas" sample --file rc_paired.txt --clock 1 --bits 2 --edge fall --threshold 0.5 2>&1)
[ "$single" = 1 ] && [ "$paired" = 1 ]
result $? "the output is high at the input's falling edge in both layouts ($single, $paired)"

echo "$passed passed, $failed failed"
[ "$failed" = 0 ]

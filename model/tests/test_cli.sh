#!/usr/bin/env bash
# Command-line tests of saulane_model
set -uo pipefail
[ $# -eq 3 ] || { echo "usage: test_cli.sh MODEL CASES OUT" >&2; exit 2; }
model=$1; cases=$2; out=$3
mkdir -p "$out"
failed=0; passed=0

pass() { echo "pass  $1"; passed=$((passed + 1)); }
fail() { echo "FAIL  $1"; failed=$((failed + 1)); }

# figure NAME FILE: the value printed as "NAME = value"
figure() { awk -v name="$1" '$1 == name && $2 == "=" {print $3}' "$2" | tail -1; }

# near NAME FILE WANT TOLERANCE
near() {
  local got; got=$(figure "$1" "$2")
  if [ -n "$got" ] && awk -v g="$got" -v w="$3" -v t="$4" 'BEGIN {exit !((g - w) <= t && (w - g) <= t)}'; then
    pass "$1 = $got, expected $3 +- $4"
  else
    fail "$1 = ${got:-missing}, expected $3 +- $4"
  fi
}

# refuses WHAT COMMAND...: the command must exit non-zero
refuses() {
  local what=$1; shift
  if "$@" > "$out/refused.txt" 2>&1; then fail "$what: accepted"; else pass "$what: $(tail -1 "$out/refused.txt")"; fi
}

# write the pad bits: PRBS7 on the victim and random neighbours
awk 'BEGIN {s = 127; for (i = 0; i < 400; i++) {b = int(s / 64) % 2; b = (b + int(s / 32)) % 2; s = (s * 2 + b) % 128; print b}}' > "$out/bits.txt"
awk 'BEGIN {srand(5); for (i = 0; i < 400; i++) print int(rand() * 2)}' > "$out/nb1.txt"
awk 'BEGIN {srand(9); for (i = 0; i < 400; i++) print int(rand() * 2)}' > "$out/nb2.txt"
printf '0\n1\n2\n' > "$out/garbled.txt"

# Ramps of 100 ps leave no ISI, so the eye is the full 600 mV at its centre. Its width
# loses the 20 ps between rise and fall delays plus the crosstalk's 2.5 ps on a rise and
# 3.04 ps on a fall when both neighbours rise.
echo "padeye on the unit tables"
if "$model" padeye --tables "$cases" --bits "$out/bits.txt" --nb1 "$out/nb1.txt" --nb2 "$out/nb2.txt" \
     --ui 500e-12 --from 5e-9 > "$out/padeye.txt" 2>&1; then
  near eye_height_mv "$out/padeye.txt" 600 0.5
  near eye_width_ui "$out/padeye.txt" 0.94892 0.001
else
  fail "padeye exited with an error: $(tail -1 "$out/padeye.txt")"
fi
refuses "padeye with a garbled bits file" "$model" padeye --tables "$cases" --bits "$out/garbled.txt" \
  --nb1 "$out/nb1.txt" --nb2 "$out/nb2.txt" --ui 500e-12 --from 5e-9
refuses "padeye with a missing neighbour file" "$model" padeye --tables "$cases" --bits "$out/bits.txt" \
  --nb1 "$out/none.txt" --nb2 "$out/nb2.txt" --ui 500e-12 --from 5e-9

# Under 1100 at code 10, 1.2 V and 25 C a rise reaches the sampler input 630 ps after its
# launch and a fall 660 ps, and bit m is sampled 950 ps (CKP) or 954 ps (CKN) after its
# launch. With CKP on the even bits the least early margin is a fall's 290 ps and the least
# late one a rise's 176 ps; the decision point moves them by the flip delays (30 and 10 ps)
# and the 0.5 ps sampler offset. With CKP on the odd bits each leg's 4 ps moves to the other side.
echo "margins on the unit tables"
awk 'BEGIN {for (i = 0; i < 200; i++) print (i % 4 < 2)}' > "$out/pairs.txt"
awk 'BEGIN {for (i = 0; i < 200; i++) print 0}' > "$out/quiet.txt"
margins=("$model" margins --tables "$cases" --bits "$out/pairs.txt" --nb1 "$out/quiet.txt" --nb2 "$out/quiet.txt"
         --ui 500e-12 --from 5e-9 --code 10 --pu-code 16 --pd-code 14)
for parity in 0 1; do
  if "${margins[@]}" --ckp-bit $parity > "$out/margins$parity.txt" 2>&1; then
    if [ $parity = 0 ]; then early=290 late=176; else early=294 late=180; fi
    near sampler_early_ps "$out/margins$parity.txt" $early 0.01
    near sampler_late_ps "$out/margins$parity.txt" $late 0.01
    near decision_early_ps "$out/margins$parity.txt" $(( early + 10 )).5 0.01
    near decision_late_ps "$out/margins$parity.txt" $(( late - 30 )).5 0.01
  else
    fail "margins exited with an error: $(tail -1 "$out/margins$parity.txt")"
  fi
done
"${margins[@]}" --from 20e-9 --to 30e-9 > "$out/margins_window.txt" 2>&1
near margin_crossings "$out/margins_window.txt" 10 0
"${margins[@]}" --code 12 > "$out/margins_code.txt" 2>&1
near sampler_early_ps "$out/margins_code.txt" 274 0.01
near sampler_late_ps "$out/margins_code.txt" 192 0.01
# The unit tables move the clock and data paths together with supply, so only the delays move.
"${margins[@]}" --delay 100e-12 --vdd 1.26 > "$out/margins_shifted.txt" 2>&1
near sampler_early_ps "$out/margins_shifted.txt" 290 0.01
near path_rise_ps "$out/margins_shifted.txt" 450 0.01
near clock_ckn_ps "$out/margins_shifted.txt" 504 0.01
refuses "margins without a code" "$model" margins --tables "$cases" --bits "$out/pairs.txt" --nb1 "$out/quiet.txt" \
  --nb2 "$out/quiet.txt" --ui 500e-12 --from 5e-9 --pu-code 16 --pd-code 14
refuses "margins at code 32" "${margins[@]}" --code 32
refuses "margins with CKP on bit parity 2" "${margins[@]}" --ckp-bit 2
refuses "margins with a garbled bits file" "${margins[@]}" --bits "$out/garbled.txt"
refuses "margins with a window after the bits" "${margins[@]}" --from 200e-9

# The replica reaches 300 ohm at codes 16 and 14, and the swap cancels the 25 mV offset
echo "calibrate on the unit tables"
if "$model" calibrate --tables "$cases" --seed 3 > "$out/calibrate.txt" 2>&1; then
  near pu_code "$out/calibrate.txt" 16 0
  near pd_code "$out/calibrate.txt" 14 0
else
  fail "calibrate exited with an error: $(tail -1 "$out/calibrate.txt")"
fi
refuses "calibrate with the resistor open" "$model" calibrate --tables "$cases" --zq 1e12
refuses "calibrate on missing tables" "$model" calibrate --tables "$cases/bad"

# a short run trains and measures margins on every lane, then idles and wakes
echo "run on the unit tables, 2000 word clocks of ramp and 1000 of idle"
if "$model" run --tables "$cases" --seed 4 --ramp-words 2000 --idle-words 1000 > "$out/run.txt" 2>&1; then
  near trained "$out/run.txt" 1 0
  near bit_errors "$out/run.txt" 0 0
  near margin_early_ui "$out/run.txt" 0.44 0.05
  near margin_late_ui "$out/run.txt" 0.43 0.05
  [ -n "$(figure error_rate_estimate "$out/run.txt")" ] && pass "error_rate_estimate printed" || fail "no error_rate_estimate"
  near idle_codes_changed "$out/run.txt" 0 0
  near wake_restart_word_clocks "$out/run.txt" 1 0
  near wake_token_word_clocks "$out/run.txt" 2 0
  near wake_word_clocks "$out/run.txt" 11 0
  near wake_bit_errors "$out/run.txt" 0 0
  near wake_words_wrong "$out/run.txt" 0 0
  near idle_temp_end_c "$out/run.txt" 75 0.01
else
  fail "run exited with an error: $(tail -1 "$out/run.txt")"
fi
refuses "run without a seed" "$model" run --tables "$cases"
refuses "run with an unknown option" "$model" run --tables "$cases" --seed 1 --corner typical
refuses "run with too short an idle" "$model" run --tables "$cases" --seed 1 --idle-words 10
refuses "run outside the table's supply range" "$model" run --tables "$cases" --seed 1 --vdd 1.3 --ramp-words 100

# Tables measured at 1.14 V and 125 C alone give the full grid's codes and margins there,
# and a run that would move away from that point fails.
echo "run on the unit tables cut to 1.14 V and 125 C"
mkdir -p "$out/point"
cp "$cases"/*.txt "$out/point/"
for table in rx_delay.txt zcal.txt; do
  awk '/^#/ || ($2 == "1.14" && $3 == "125")' "$cases/$table" > "$out/point/$table"
done
awk '/^#/ || ($1 == "1.14" && $2 == "125")' "$cases/clock_delay.txt" > "$out/point/clock_delay.txt"
[ "$(grep -vc '^#' "$out/point/rx_delay.txt")" = 32 ] && [ "$(grep -vc '^#' "$out/point/clock_delay.txt")" = 1 ] \
  && pass "one-point tables hold 32 codes and one clock row" || fail "one-point tables were not cut"
at_point=(--seed 4 --vdd 1.14 --temp 125 --ramp-words 0 --idle-words 0)
if "$model" run --tables "$cases" "${at_point[@]}" > "$out/run_grid.txt" 2>&1 \
   && "$model" run --tables "$out/point" "${at_point[@]}" > "$out/run_point.txt" 2>&1; then
  near trained "$out/run_point.txt" 1 0
  grep -q '^wake_word_clocks' "$out/run_point.txt" && fail "a run with no idle printed a wake" || pass "no wake without an idle"
  if diff <(grep ' = ' "$out/run_grid.txt") <(grep ' = ' "$out/run_point.txt") > "$out/point_diff.txt"; then
    pass "figures alike on the grid and on its one point"
  else
    fail "one-point figures differ: $(head -2 "$out/point_diff.txt" | tr '\n' ' ')"
  fi
else
  fail "run at 1.14 V and 125 C exited with an error: $(tail -1 "$out/run_point.txt" "$out/run_grid.txt")"
fi
"${margins[@]}" --vdd 1.14 --temp 125 > "$out/margins_grid.txt" 2>&1
"${margins[@]/#$cases/$out/point}" --vdd 1.14 --temp 125 > "$out/margins_point.txt" 2>&1
near path_rise_ps "$out/margins_point.txt" "$(figure path_rise_ps "$out/margins_grid.txt")" 1e-6
near clock_ckn_ps "$out/margins_point.txt" "$(figure clock_ckn_ps "$out/margins_grid.txt")" 1e-6
refuses "run on one-point tables at another supply" "$model" run --tables "$out/point" --seed 4 --vdd 1.2 --temp 125 \
  --ramp-words 0 --idle-words 0
refuses "run on one-point tables through a ramp" "$model" run --tables "$out/point" --seed 4 --vdd 1.14 --temp 125 \
  --ramp-words 2000 --idle-words 0
refuses "run on one-point tables through the idle" "$model" run --tables "$out/point" "${at_point[@]:0:8}" \
  --idle-words 1000
refuses "margins on one-point tables at another temperature" "${margins[@]/#$cases/$out/point}" --vdd 1.14 --temp 25

# The trace is written as training runs. With the data path 32 ps (4 codes of 8 ps) slower
# in every table, every data lane and Valid must end eye training exactly 4 codes lower. The
# jitter and noise are made negligible so that the two runs vote alike.
echo "run with a training trace, unit tables and the data path 32 ps slower"
mkdir -p "$out/slower"
cp "$cases"/*.txt "$out/slower/"
awk '/^#/ {print; next} {printf "%s %s %s %.4e %.4e\n", $1, $2, $3, $4 + 32e-12, $5 + 32e-12}' \
  "$cases/rx_delay.txt" > "$out/slower/rx_delay.txt"
quiet=(--seed 4 --ramp-words 0 --idle-words 1000 --jitter 1e-15 --noise 1e-9)
traced=ok
for tables in unit slower; do
  folder=$cases; [ $tables = slower ] && folder=$out/slower
  "$model" run --tables "$folder" "${quiet[@]}" --trace "$out/trace_$tables.txt" > "$out/run_$tables.txt" 2>&1 \
    || { fail "traced run on the $tables tables exited with an error: $(tail -1 "$out/run_$tables.txt")"; traced=; }
done
# eye_end TRACE: the codes of data lanes and Valid on the last line of eye training
eye_end() { awk '$2 == "eye_training" {line = $0} END {n = split(line, f, " "); for (i = 6; i < n; i++) printf "%s ", f[i]}' "$1"; }
if [ -n "$traced" ]; then
  base=($(eye_end "$out/trace_unit.txt")); slower=($(eye_end "$out/trace_slower.txt"))
  moved=$([ ${#base[@]} -eq 17 ] && [ ${#slower[@]} -eq 17 ] && for i in "${!base[@]}"; do echo $(( base[i] - slower[i] )); done | sort -u | tr '\n' ' ')
  [ "$moved" = "4 " ] && pass "every lane's code 4 lower on the slower data path" \
    || fail "codes after eye training moved by '${moved:-nothing}', expected 4 on all 17 lanes (${base[*]} against ${slower[*]})"

  trace=$out/trace_unit.txt; run=$out/run_unit.txt
  trained_at=$(figure training_word_clocks "$run")
  header=$(head -1 "$trace")
  [ "$(echo "$header" | wc -w)" = 23 ] && [ "${header%% *}" = word_clock ] && pass "trace header of 23 columns" \
    || fail "trace header: $header"
  # the line in force when training ended holds the codes that the run prints
  at_end=($(awk -v at="$trained_at" 'NR > 1 && $1 <= at {line = $0} END {print line}' "$trace"))
  printed=($(figure pu_code "$run") $(figure pd_code "$run"))
  for lane in $(seq 0 16); do printed+=($(figure lane_${lane}_code "$run")); done
  [ "${at_end[*]:3:19}" = "${printed[*]}" ] && pass "trace at word clock $trained_at holds the printed codes" \
    || fail "trace at word clock $trained_at: ${at_end[*]:3:19}, printed ${printed[*]}"
  near word_clock_last <(echo "word_clock_last = $(tail -1 "$trace" | cut -d' ' -f1)") $(( trained_at + 512 )) 0
  phases=$(awk 'NR > 1 {print $2}' "$trace" | uniq | tr '\n' ' ')
  want="start calibration launch_wait eye_training track_lock request settle prbs_check alignment marker_end mission "
  [ "$phases" = "$want" ] && pass "phases in order" || fail "phases: $phases"
  lanes=$(awk 'NR > 1 && $2 == "eye_training" {print $3}' "$trace" | uniq | tr '\n' ' ')
  [ "$lanes" = "$(seq -s ' ' 0 16) " ] && pass "eye training visits lanes 0 to 16 in turn" || fail "eye training lanes: $lanes"
  bad=$(awk 'NR > 1 && (NF != 23 || $1 !~ /^[0-9]+$/) {print NR}' "$trace" | head -1)
  [ -z "$bad" ] && pass "every trace line has 23 fields" || fail "trace line $bad is malformed"

  # the trace changes no figure
  "$model" run --tables "$cases" "${quiet[@]}" > "$out/run_untraced.txt" 2>&1
  if diff <(grep ' = ' "$run") <(grep ' = ' "$out/run_untraced.txt") > "$out/trace_diff.txt"; then
    pass "figures alike with and without the trace"
  else
    fail "the trace changes figures: $(head -2 "$out/trace_diff.txt" | tr '\n' ' ')"
  fi
fi
# a run that stops short of mission still closes its trace on the last word clock
if "$model" run --tables "$cases" --seed 4 --train-limit 300 --trace "$out/trace_short.txt" > "$out/run_short.txt" 2>&1; then
  fail "run with a train limit of 300 word clocks trained"
else
  last=$(tail -1 "$out/trace_short.txt" | cut -d' ' -f1-2)
  [ "$last" = "300 eye_training" ] && pass "trace of a stopped run ends at word clock 300 in eye training" \
    || fail "trace of a stopped run ends with '$last'"
fi
refuses "run with --trace and no file" "$model" run --tables "$cases" --seed 1 --trace
refuses "run with an empty trace file name" "$model" run --tables "$cases" --seed 1 --trace ''
refuses "run with a trace file name like an option" "$model" run --tables "$cases" --seed 1 --trace -x
refuses "run with a trace in a missing folder" "$model" run --tables "$cases" --seed 1 --trace "$out/none/trace.txt"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

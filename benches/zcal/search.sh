# Calibration search on the transistor replica, sourced by the zcal scripts
# Call from a run folder that holds header.spice and cells.spice.

zcal_root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

# check the run folder
zcal_check_folder() {
  local script=$1
  [ -f header.spice ] && grep -q '^\.lib' header.spice \
    || { echo "$script: no corner header in $PWD" >&2; return 1; }
  [ -f cells.spice ] && grep -qi '^\.subckt zcal_replica ' cells.spice \
    || { echo "$script: cells.spice in $PWD has no zcal_replica" >&2; return 1; }
  grep -qi '^\.subckt pad ' cells.spice \
    || { echo "$script: cells.spice in $PWD has no pad" >&2; return 1; }
  [ -f stdcell.spice ] \
    || echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > stdcell.spice
}

# compile the logic for d_cosim
zcal_compile() {
  local prefix=$1 searches=$2
  iverilog -g2012 -s zcal_logic -P "zcal_logic.SEARCHES=$searches" -o "$PWD/$prefix.vvp" \
    "$zcal_root/rtl/zcal_fsm.sv" "$zcal_root/benches/zcal/zcal_logic.sv"
}

# check an ngspice log for errors
zcal_log_ok() {
  local script=$1 log=$2
  if grep -E '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|failed!|Unable to open|Message: .*(failed to|cannot open|mismatched)' "$log" >&2; then
    echo "$script: ngspice reported errors, see $PWD/$log" >&2; return 1
  fi
}

# write and run the search deck, one search per resistor value
# The logic's ports list the last search first, because d_cosim takes the first node as the MSB.
zcal_search() {
  local script=$1 prefix=$2; shift 2
  local outputs="busy done fail swap pulldown pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0"
  local comps="" digital_comps="" digital="" analog="" instances="" nodes="vdd" index resistor name pin
  for ((index = $# ; index >= 1; index--)); do
    name=s${!index}
    comps+=" ${name}_comp"; digital_comps+=" d_${name}_comp"
    for pin in $outputs; do digital+=" d_${name}_$pin"; analog+=" ${name}_$pin"; done
  done
  for resistor in "$@"; do
    name=s$resistor
    instances+="x$name clk"
    for pin in $outputs; do instances+=" ${name}_$pin"; done
    instances+=" ${name}_comp vdd 0 zcal_search rzq=$resistor"$'\n'
    for pin in busy done fail pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4; do nodes+=" ${name}_$pin"; done
  done
  instances+="abridge_in [clk rst$comps] [d_clk d_rst$digital_comps] bridge_in"$'\n'
  instances+="alogic [d_clk d_rst$digital_comps] [${digital# }] zcal_logic"$'\n'
  instances+="abridge_out [${digital# }] [${analog# }] bridge_out"$'\n'

  zcal_compile "$prefix" $# || { echo "$script: iverilog failed" >&2; return 1; }
  # The searches take a fixed count of word clocks and raise done at 690 ns, so stop 4 ns later
  awk -v searches="$instances" -v nodes="$nodes" -v vvp="./$prefix.vvp" -v stop="${ZCAL_STOP_NS:-694}n" '
    /@SEARCHES@/ { printf "%s", searches; next }
    { gsub(/@NODES@/, nodes); gsub(/@VVP@/, vvp); gsub(/@STOP@/, stop); print }
  ' "$zcal_root/benches/zcal/zcal.sp" > "$prefix.sp"
  if ! ngspice -b "$prefix.sp" > "$prefix.log" 2>&1; then
    tail -20 "$prefix.log" >&2; echo "$script: ngspice failed on $prefix.sp" >&2; return 1
  fi
  zcal_log_ok "$script" "$prefix.log"
}

# read one search's result as "pu pd", failing unless it ended done without fail
zcal_result() {
  local script=$1 prefix=$2 resistor=$3 answer
  answer=$(awk -v name="s$resistor" '
    $1 == "final" && $3 == "=" { value[$2] = $4; seen[$2] = 1 }
    END {
      n = split("busy done fail pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4", pins, " ")
      for (i = 1; i <= n; i++)
        if (!seen[name "_" pins[i]]) { print "error: no final value of " name "_" pins[i]; exit }
      if (!seen["vdd"] || value["vdd"] < 0.5) { print "error: no supply level"; exit }
      high = value["vdd"]
      if (value[name "_done"] < high / 2) {
        print "error: not done (busy " value[name "_busy"] ", fail " value[name "_fail"] ")"; exit
      }
      if (value[name "_fail"] > high / 2) { print "error: fail flag set"; exit }
      pu = 0; pd = 0
      for (bit = 0; bit < 5; bit++) {
        if (value[name "_pu" bit] > high / 2) pu += 2 ^ bit
        if (value[name "_pd" bit] > high / 2) pd += 2 ^ bit
      }
      print pu, pd
    }' "$prefix.log")
  case $answer in
    [0-9]*" "[0-9]*) echo "$answer" ;;
    *) echo "$script: search at $resistor ohm: ${answer:-no result}" >&2; return 1 ;;
  esac
}

# print the pins of a 5-bit code, LSB first, as rail nets
zcal_pins() {
  local code=$1 bit pins=""
  for ((bit = 0; bit < 5; bit++)); do
    if (( (code >> bit) & 1 )); then pins+=" vdd"; else pins+=" 0"; fi
  done
  echo "${pins# }"
}

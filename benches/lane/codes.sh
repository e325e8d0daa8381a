# Hand-set lane codes

# set the codes until the logic finds them on the model
# Impedance codes are those that tx_driver_z.sp gives 30 ohm with at each corner.
case ${corner:?} in
  typical) pu_code=16; pd_code=14 ;;
  slow)    pu_code=24; pd_code=22 ;;
  fast)    pu_code=9;  pd_code=9 ;;
  *) echo "codes: no codes for corner $corner" >&2; exit 1 ;;
esac
deskew_code=16

# print the pins of a binary code, LSB first, as rail nets
code_pins() {
  local width=$1 code=$2 bit pins=""
  for ((bit = 0; bit < width; bit++)); do
    if (( (code >> bit) & 1 )); then pins+=" vdd"; else pins+=" 0"; fi
  done
  echo "${pins# }"
}

# print the pins of a thermometer code, unit 1 first
thermometer_pins() {
  local units=$1 code=$2 unit pins=""
  for ((unit = 1; unit <= units; unit++)); do
    if (( unit <= code )); then pins+=" vdd"; else pins+=" 0"; fi
  done
  echo "${pins# }"
}

# Hand-set lane codes

# set the codes until the logic finds them on the model
pu_code=16
pd_code=16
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

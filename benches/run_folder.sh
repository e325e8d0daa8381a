# Run folder of a bench script, sourced with the bench's name
# Under signoff the folder, corner header and cells are signoff's; by hand they are made here.

if [ -n "${SIGNOFF_DIR:-}" ]; then
  run=$SIGNOFF_DIR; corner=$SIGNOFF_CORNER
  [ "$SIGNOFF_HEADER" -ef "$run/header.spice" ] || cp "$SIGNOFF_HEADER" "$run/header.spice"
  [ "$SIGNOFF_NETLIST" -ef "$run/cells.spice" ] || cp "$SIGNOFF_NETLIST" "$run/cells.spice"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" > "$run/stdcell.spice"
else
  corner=${CORNER:-typical}; run=${RUN:-$root/build/run/$1-$corner}
  mkdir -p "$run"; run=$(cd "$run" && pwd)
  "$root/tools/runfolder" "$corner" "$run"
  export SPICE_USERINIT_DIR=$run PDK=ihp-sg13g2
fi
cd "$run"

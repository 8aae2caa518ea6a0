# ngspice set-up for runs outside signoff; sourced by the bench scripts
# usage: spice_env FOLDER; corner_header CORNER > FILE

spice_env() {
  local folder=$1
  mkdir -p "$folder"
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    echo "set numdgt=10"
    for lib in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $lib"; done
  } > "$folder/.spiceinit"
  export SPICE_USERINIT_DIR=$folder
  export PDK=ihp-sg13g2
}

corner_header() {
  local models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models mos rc temp vdd
  case $1 in
    tt) mos=tt; rc=typ; temp=27; vdd=1.2 ;;
    slow) mos=ss; rc=wcs; temp=85; vdd=1.14 ;;
    fast) mos=ff; rc=bcs; temp=-40; vdd=1.26 ;;
    # crossings of the ranges that the three corners above leave out, outside CI
    slow_cold) mos=ss; rc=wcs; temp=-40; vdd=1.14 ;;
    fast_hot_low) mos=ff; rc=bcs; temp=85; vdd=1.14 ;;
    slow_bcs) mos=ss; rc=bcs; temp=85; vdd=1.14 ;;
    fast_wcs) mos=ff; rc=wcs; temp=-40; vdd=1.26 ;;
    *) echo "unknown corner $1" >&2; return 1 ;;
  esac
  echo "* $1"
  echo ".lib $models/cornerMOSlv.lib mos_$mos"
  echo ".lib $models/cornerMOShv.lib mos_$mos"
  echo ".lib $models/cornerRES.lib res_$rc"
  echo ".lib $models/cornerCAP.lib cap_$rc"
  echo ".lib $models/cornerHBT.lib hbt_$rc"
  echo ".lib $models/cornerDIO.lib dio_$mos"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
}

# cell_file CELL: the netlist of a block outside signoff, Magic's with merged
# fingers for the drawn pump (make extract), as signoff simulates it
cell_file() {
  case $1 in
    chargepump)
      [ -s build/extracted/chargepump_merged.spice ] \
        || { echo "no build/extracted/chargepump_merged.spice: run make extract" >&2; return 1; }
      echo build/extracted/chargepump_merged.spice ;;
    *) echo "ip/$1.spice" ;;
  esac
}

# bench_models FOLDER CORNER CELL...: sets models, cells and vdd for a bench script,
# from signoff's header and netlist when it runs the bench, else from the kit's
# corner and the named cells of ip/
bench_models() {
  local folder=$1 corner=$2 cell
  shift 2
  if [ -n "${SIGNOFF_HEADER:-}" ]; then
    models=$SIGNOFF_HEADER
    cells=$SIGNOFF_NETLIST
    vdd=$SIGNOFF_VDD
  else
    spice_env "$folder"
    models=$folder/models.spice
    cells=$folder/cells.spice
    corner_header "$corner" > "$models"
    vdd=$(awk '/^\.param vdd=/ { sub(/.*=/, ""); print }' "$models")
    for cell in "$@"; do cat "$(cell_file "$cell")" || return 1; done > "$cells"
  fi
}

# spice_failed [-e PATTERN] FILE...: true when one of a run's files (its log, its
# stderr) is missing or unreadable, or holds an ngspice error: a line that starts
# with the word error or fatal, a time step too small, an aborted simulation, or
# PATTERN, the bench's own. A figure whose name starts with error_, such as
# error_mv, is not an error line.
spice_failed() {
  local extra= file status
  if [ "${1:-}" = -e ]; then extra="|$2"; shift 2; fi
  [ $# -gt 0 ] || { echo "spice_failed: no file given" >&2; return 0; }
  for file in "$@"; do
    [ -f "$file" ] && [ -r "$file" ] || { echo "missing $file" >&2; return 0; }
  done
  grep -Eiq "^(error|fatal)([^a-z_]|\$)|timestep too small|simulation\\(s\\) aborted$extra" "$@" && return 0
  status=$?
  [ $status -eq 1 ] && return 1
  echo "spice_failed: grep could not read $*" >&2
  return 0
}

# Block decks on a netlist of the IP cells and the kit's standard cells; sourced by the benches
# usage: block_body SOURCE BODY, kit_cells BODY CELLS OUT, block_deck SOURCE HEADER CELLS KIT BODY [PARAMETERS]

# netlist_text CELLS: the netlist with the files it includes
netlist_text() {
  awk '{ print } tolower($1) == ".include" { file = $2; gsub(/"/, "", file); while ((getline line < file) > 0) print line; close(file) }' "$1"
}

# block_body SOURCE BODY: the source without its title and its own includes of cells,
# other includes made absolute from the project root (the working folder)
block_body() {
  tail -n +2 "$1" | awk -v root="$PWD" '
    tolower($1) == ".include" && ($2 ~ /^ip\// || $2 ~ /sg13g2_stdcell\.spice$/) { next }
    tolower($1) == ".include" && $2 !~ /^\// { $2 = root "/" $2 }
    { print }' > "$2"
}

# kit_cells BODY CELLS OUT: the kit cells that the body, the fixtures it includes and
# the cells use, and that the cells lack
kit_cells() {
  local body=$1 cells=$2 out=$3 used cell netlist
  local kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
  [ -s "$kit" ] || { echo "missing kit cells $kit" >&2; return 1; }
  : > "$out"
  netlist=$(netlist_text "$cells")
  used=$({ awk '{ print } tolower($1) == ".include" { while ((getline line < $2) > 0) print line; close($2) }' "$body"; echo "$netlist"; } \
    | { grep -oE 'sg13g2_[a-z0-9]+(_[0-9]+)?' || true; } | sort -u)
  for cell in $used; do
    # a here-string, because grep -q leaving a pipe early would fail the pipeline
    grep -qi "^\.subckt $cell " <<< "$netlist" && continue
    awk -v c="$cell" 'tolower($1) == ".subckt" && $2 == c { on = 1 } on { print } on && tolower($1) == ".ends" { on = 0 }' "$kit" >> "$out"
  done
}

# block_deck SOURCE HEADER CELLS KIT BODY [PARAMETERS]: the source's title, the
# includes and the parameters, then the body
block_deck() {
  local source=$1 header=$2 cells=$3 kit=$4 body=$5 parameters=${6:-}
  head -1 "$source"
  echo ".include $header"
  echo ".include $cells"
  echo ".include $kit"
  [ -z "$parameters" ] || echo ".param $parameters"
  cat "$body"
}

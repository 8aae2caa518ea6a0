# Lock verdict for the check loops of the settling run and the whole loop; sourced by the benches
# usage: lock_judge_script SCRIPT REPORT COMMAND...

# lock_judge_script SCRIPT REPORT COMMAND...: writes SCRIPT, which runs the lock
# measurement COMMAND with the script's own arguments appended, keeps its figures
# in REPORT and leaves the verdict in judge.ng beside SCRIPT for the deck to source
lock_judge_script() {
  local script=$1 report=$2 verdict
  shift 2
  verdict=$(dirname "$script")/judge.ng
  {
    echo "#!/usr/bin/env bash"
    printf '%q' "$1"
    shift
    printf ' %q' "$@"
    printf ' "$@" > %q || exit 1\n' "$report"
    printf 'printf "%%s\\n" "*ng_script" > %q\n' "$verdict"
    # a lock_us of 1000 or more is the measurement's own "no lock" value
    printf 'awk '"'"'$1 == "lock_us" { print "let locked = " ($3 < 1000) }'"'"' %q >> %q\n' "$report" "$verdict"
  } > "$script"
}

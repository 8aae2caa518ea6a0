#!/usr/bin/env bash
# Tests of spice_failed (benches/lib/spice_env.sh), the check of an ngspice run's
# log and stderr that every bench script uses; the files are written here
set -uo pipefail
cd "$(dirname "$0")/../.."
. benches/lib/spice_env.sh

work=${1:-build/tests/spice_failed}
mkdir -p "$work"
passed=0 failed=0

# expect WANT LOG_TEXT ERR_TEXT [-e PATTERN]: WANT is failed or clean
expect() {
  local want=$1 log_text=$2 err_text=$3 got
  shift 3
  printf '%b' "$log_text" > "$work/run.log"
  printf '%b' "$err_text" > "$work/run.err"
  if spice_failed "$@" "$work/run.log" "$work/run.err" 2> /dev/null; then got=failed; else got=clean; fi
  if [ "$got" = "$want" ]; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
    echo "FAIL: log '$log_text', stderr '$err_text' ${*:+with $* }gave $got, not $want"
  fi
}

expect clean 'vcm_mv = 600.2\ntau_ns = 37.7\n' ''
expect clean 'error_mv = 0.3167\n' ''
expect failed 'Error: no such vector v(x)\n' ''
expect failed 'error on line 12\n' ''
expect failed 'ERROR - singular matrix\n' ''
expect failed 'fatal error: out of memory\n' ''
expect failed 'error\n' ''
expect failed 'doAnalyses: TRAN:  Timestep too small; time = 1e-9\n' ''
expect failed 'run simulation(s) aborted\n' ''
expect failed 'vcm_mv = 600.2\n' 'Error: unknown subckt: xfoo\n'
expect clean 'tref 1e-9 is in the past\n' ''
expect failed 'tref 1e-9 is in the past\n' '' -e 'in the past|impossible delay'
expect failed 'vcm_mv = 600.2\n' 'impossible delay\n' -e 'in the past|impossible delay'

# a missing file, or no file at all, is a failed run
printf 'vcm_mv = 600.2\n' > "$work/run.log"
rm -f "$work/run.err"
if spice_failed "$work/run.log" "$work/run.err" 2> /dev/null; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL: a missing stderr file passed"; fi
if spice_failed 2> /dev/null; then passed=$((passed + 1)); else failed=$((failed + 1)); echo "FAIL: no file passed"; fi

echo "spice_failed: $passed passed, $failed failed"
[ $failed -eq 0 ]

#!/usr/bin/env bash
# Known answers for the controller checks
# Each check must flag a planted stand-in in tests/cases/ctrl and fail on a
# missing source.
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/ctrl
export CTRL_BUILD=${CTRL_BUILD:-$root/build/ctrl}/selftest
failures=0

# Report one expectation
expect() {
  local name=$1 want=$2 got=$3
  if [ "$want" = "$got" ]; then
    echo "selftest: $name ok"
  else
    echo "selftest: $name FAIL (want $want, got $got)"
    failures=$((failures + 1))
  fi
}

# Structure check flags a decoded output and a synchronous hold
"$root/tests/ctrl/check_structure.sh" "$cases/decoded_rst.sv" > /dev/null 2>&1
expect "structure flags a decoded rst" 1 $?
"$root/tests/ctrl/check_structure.sh" "$cases/hold_sync.sv" > /dev/null 2>&1
expect "structure flags hold without an asynchronous set" 1 $?
"$root/tests/ctrl/check_structure.sh" "$cases/absent.sv" > /dev/null 2>&1
expect "structure fails on a missing source" 2 $?

# Reset test counts exactly two unknown bits
output=$("$root/tests/ctrl/reset_test.sh" "$cases/unknown_code.sv" 2>&1)
status=$?
expect "reset test exit on unknown bits" 1 $status
expect "reset test count" "unknown_outputs = 2" "$(grep '^unknown_outputs' <<< "$output")"
"$root/tests/ctrl/reset_test.sh" "$cases/absent.sv" > /dev/null 2>&1
expect "reset test fails on a missing source" 2 $?

# Testbench flags a stand-in that never converts
"$root/tests/ctrl/run_bench.sh" "$cases/unknown_code.sv" > /dev/null 2>&1
expect "bench flags a wrong controller" 1 $?
"$root/tests/ctrl/run_bench.sh" "$cases/absent.sv" > /dev/null 2>&1
expect "bench fails on a missing source" 2 $?

echo "$((8 - failures)) passed, $failures failed"
[ "$failures" -eq 0 ]

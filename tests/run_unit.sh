#!/usr/bin/env bash
# Unit tests of the project's own code: the decision bench's comparison (Python), the Tcl suites
# (tests/all.tcl: the whole-converter benches' measurements and decks, the tester's weight
# procedure and the recombination adder with its self-checking Icarus bench) and the logic's
# synthesis read (Yosys). Prints one line per suite and a total line; exits non-zero on a failure
# or on a suite that could not run.
set -u
cd "$(dirname "$0")/.."
export TMPDIR=${TMPDIR:-/tmp}
mkdir -p build/unit
passed=0; failed=0; broken=0

suite() {   # name, then the command; the command prints 'N passed, N failed' as its last such line
  local name=$1; shift
  local log=build/unit/$name.log
  if "$@" > "$log" 2>&1; then rc=0; else rc=$?; fi
  local line
  line=$(grep -E '^([A-Za-z_]+: )?[0-9]+ passed, [0-9]+ failed' "$log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "suite $name: no result line (exit $rc); see $log"; tail -n 5 "$log"; broken=$((broken + 1)); return
  fi
  local p f
  p=$(sed -E 's/.*([0-9]+) passed.*/\1/; s/^[^0-9]*//' <<<"$line" | grep -oE '^[0-9]+')
  p=$(grep -oE '[0-9]+ passed' <<<"$line" | grep -oE '[0-9]+')
  f=$(grep -oE '[0-9]+ failed' <<<"$line" | grep -oE '[0-9]+')
  passed=$((passed + p)); failed=$((failed + f))
  echo "suite $name: $line (exit $rc)"
  if [ "$rc" -ne 0 ] && [ "$f" -eq 0 ]; then broken=$((broken + 1)); fi
}

suite decision python3 tests/run_py_tests.py
suite tcl tclsh tests/all.tcl
suite synth bash tests/synth_check.sh

echo "unit tests: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$broken" -eq 0 ]

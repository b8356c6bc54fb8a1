#!/usr/bin/env bash
# The logic is synthesisable: Yosys (read_slang) reads and synthesises each RTL module (generic
# gates, -noabc: this proves the RTL synthesises; the mapped netlist is the flow's, not built yet).
set -u
cd "$(dirname "$0")/.."
export TMPDIR=/tmp
mkdir -p build/unit
p=0; f=0
for top in sequencer recombine; do
  if timeout 300 yosys -p "read_slang rtl/$top.sv; synth -top $top -noabc; stat" > build/unit/synth_$top.log 2>&1 \
     && grep -qE "^ +[0-9]+ cells$" build/unit/synth_$top.log; then
    echo "synth $top: ok"; p=$((p + 1))
  else
    echo "synth $top: FAILED (build/unit/synth_$top.log)"; f=$((f + 1))
  fi
done
echo "synth: $p passed, $f failed"
[ "$f" -eq 0 ]

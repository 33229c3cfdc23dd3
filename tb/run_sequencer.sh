#!/usr/bin/env bash
# Usage: tb/run_sequencer.sh bench|reset WORK_FOLDER
set -euo pipefail

mode=${1:?usage: tb/run_sequencer.sh bench|reset WORK_FOLDER}
work=${2:?usage: tb/run_sequencer.sh bench|reset WORK_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

# One compile and run; prints the figure the run reports, or fails.
simulate() {
  local name=$1 figure=$2
  shift 2
  if ! /usr/bin/time -f "%U %S" -o "$work/$name.cpu" \
      iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$work/$name.vvp" \
      "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$@" > "$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    echo "run_sequencer: $name does not compile" >&2
    return 1
  fi
  if ! /usr/bin/time -a -f "%U %S" -o "$work/$name.cpu" vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1; then
    tail -n 20 "$work/$name.log" >&2
    echo "run_sequencer: $name stopped with an error" >&2
    return 1
  fi
  local lines
  lines=$(grep -c "^$figure = [0-9][0-9]*$" "$work/$name.log" || true)
  if [ "$lines" != 1 ]; then
    tail -n 20 "$work/$name.log" >&2
    echo "run_sequencer: $name printed $figure $lines times, expected once" >&2
    return 1
  fi
  grep -v "^$figure = " "$work/$name.log" | grep -v "\$finish called" | sed "s/^/$name: /" || true
  echo "$name CPU time: $(awk '{total += $1 + $2} END {printf "%.2f", total}' "$work/$name.cpu") s"
  sed -n "s/^$figure = //p" "$work/$name.log" > "$work/$name.figure"
}

case $mode in
  bench)
    simulate bench failures "$root/rtl/ditan_sequencer.sv" "$root/tb/ditan_sequencer_tb.sv" -s ditan_sequencer_tb
    echo "failures = $(cat "$work/bench.figure")"
    ;;
  reset)
    netlist=$root/build/sequencer/ditan_sequencer.v
    if [ ! -s "$netlist" ]; then
      echo "run_sequencer: $netlist is missing; make sequencer builds it" >&2
      exit 1
    fi
    simulate reset_rtl unknown_outputs "$root/rtl/ditan_sequencer.sv" "$root/tb/ditan_sequencer_reset_tb.sv" -s ditan_sequencer_reset_tb
    simulate reset_gates unknown_outputs "$netlist" "$root/tb/ditan_sequencer_reset_tb.sv" -s ditan_sequencer_reset_tb
    echo "RTL: $(cat "$work/reset_rtl.figure") unknown outputs; gate netlist: $(cat "$work/reset_gates.figure") unknown outputs"
    echo "unknown_outputs = $(( $(cat "$work/reset_rtl.figure") + $(cat "$work/reset_gates.figure") ))"
    ;;
  *)
    echo "run_sequencer: unknown mode $mode" >&2
    exit 1
    ;;
esac

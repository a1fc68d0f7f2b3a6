#!/bin/bash
# ------------------------------------------------------------------
# follow_sim.sh  Run one signoff bench and show its log live
# ------------------------------------------------------------------
set -u

if [ $# -ne 3 ]; then
  echo "usage: scripts/follow_sim.sh CONFIG BENCH CORNER" >&2
  exit 2
fi
config=$1
bench=$2
corner=$3
folder=build/signoff/$(basename "$config" .toml).sim.$bench/spec/$bench/$corner

# A command bench logs to command.log and a deck to run.log. Old logs
# are removed first, because tail would show them before signoff empties
# the folder.
rm -f "$folder/command.log" "$folder/run.log"

# signoff's own lines are held back until the log has been shown, so
# its verdict comes last
summary=$(mktemp)
signoff sim "$config" "$bench" --corner "$corner" >"$summary" 2>&1 &
run=$!
trap 'kill "$run" 2>/dev/null; rm -f "$summary"' INT TERM

# tail waits for the log to appear and stops once the run has ended
tail -q -n +1 -s 0.5 -F --pid="$run" "$folder/command.log" "$folder/run.log" 2>/dev/null
wait "$run"
status=$?
cat "$summary"
rm -f "$summary"
exit $status

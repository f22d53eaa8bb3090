#!/usr/bin/env bash
# a session killed while its ngspice runs: no ngspice of its run folder may be left, and the next session in the
# folder must run to the end with an output whose blocks are all its own
set -u
program=${1:?usage: killed_session.sh PROGRAM}
scratch=$(cd "$(mktemp -d)" && pwd -P)
run="$scratch/run"
failures=0

# an ngspice transient in this test's run folder: only such processes, all started by this test's sessions, are
# looked at or ended, never another ngspice of the machine
in_folder() {
  [ "$(cat "/proc/$1/comm" 2>/dev/null)" = ngspice ] && [ "$(readlink "/proc/$1/cwd" 2>/dev/null)" = "$run" ] &&
    tr '\0' ' ' < "/proc/$1/cmdline" 2>/dev/null | grep -q -- ' -b '
}
# the transients that the session runs: its children, or the children of a shell between them
session_ngspice() {
  local child pid
  for child in $(pgrep -P "$session"); do
    for pid in "$child" $(pgrep -P "$child"); do in_folder "$pid" && echo "$pid"; done
  done
}
# those of them that still run; a process id taken since by another process fails in_folder
left() {
  local pid
  for pid in $started; do in_folder "$pid" && echo "$pid"; done
}
started=""
cleanup() {
  local pid
  for pid in $(left); do kill -KILL "$pid" 2>/dev/null; done
  rm -rf "$scratch"
}
trap cleanup EXIT

"$program" netlist DHLx1 "$scratch/DHLx1.sp" || { echo "FAIL: no netlist"; exit 1; }

# the first session, killed once its transient runs; a TT point takes some seconds
"$program" session DHLx1 --out "$run" --corner tt_0p70v_25c --netlist "$scratch/DHLx1.sp" > "$scratch/killed.log" 2>&1 &
session=$!
polls=0
until started=$(session_ngspice) && [ -n "$started" ]; do
  polls=$((polls + 1))
  if [ "$polls" -gt 400 ] || ! kill -0 "$session" 2>/dev/null; then
    echo "FAIL: no ngspice of the session ran in $run after $polls polls:"; cat "$scratch/killed.log"; exit 1
  fi
  sleep 0.05
done
kill -KILL "$session"
wait "$session" 2>/dev/null

# its ngspice must be gone within a few polls, not after the seconds that its transient would take
polls=0
while [ -n "$(left)" ]; do
  polls=$((polls + 1))
  if [ "$polls" -gt 20 ]; then
    echo "FAIL: ngspice $(left | tr '\n' ' ')still runs in $run, 20 polls after its session was killed"
    failures=$((failures + 1))
    break
  fi
  sleep 0.05
done

# the next session, at another point so that a block of the killed one would show
"$program" session DHLx1 --out "$run" --corner ff_0p77v_0c --netlist "$scratch/DHLx1.sp" > "$scratch/next.log" 2>&1 \
  || { echo "FAIL: the next session in the folder ended with an error:"; cat "$scratch/next.log"; failures=$((failures + 1)); }
output="$run/session_first.out"
if [ -e "$run/failed" ]; then
  echo "FAIL: the next session has failed points:"; head -3 "$run/failed"; failures=$((failures + 1))
fi
if grep -q -a 'tt_0p70v_25c' "$run/records.json" 2>/dev/null; then
  echo "FAIL: records.json of the next session holds a record of the killed one"; failures=$((failures + 1))
fi
blocks=$(grep -a '^thrycap ' "$output" 2>/dev/null | tr '\n' '|')
if [ "$blocks" != "thrycap point 1 ff 0.77 0|thrycap end 1|" ]; then
  echo "FAIL: the blocks of $output are '$blocks', expected the one point of the next session, ended"
  failures=$((failures + 1))
fi
if [ "$(tr -d '\0' < "$output" | wc -c)" != "$(wc -c < "$output")" ]; then
  echo "FAIL: $output holds NUL bytes, as when another process writes into it at its own offset"
  failures=$((failures + 1))
fi
[ "$failures" -eq 0 ] || exit 1
echo "the killed session left no ngspice, and the next session's output is its own"

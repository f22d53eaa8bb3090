#!/usr/bin/env bash
# a session whose circuit does not load must end non-zero, in ngspice's words, with its failed records written
set -u
program=${1:?usage: unloaded_circuit.sh PROGRAM}
scratch=$(cd "$(mktemp -d)" && pwd -P)
trap 'rm -rf "$scratch"' EXIT
failures=0

"$program" netlist DHLx1 "$scratch/DHLx1.sp" || { echo "FAIL: no netlist"; exit 1; }

# the session with a netlist that includes the given file first; it must end non-zero saying the words
unloaded() {
  local name=$1 include=$2 words=$3
  local run="$scratch/run_$name" status
  { echo ".include $include"; cat "$scratch/DHLx1.sp"; } > "$scratch/$name.sp"
  "$program" session DHLx1 --out "$run" --corner tt_0p70v_25c --netlist "$scratch/$name.sp" > "$scratch/$name.log" 2>&1
  status=$?
  if [ "$status" -eq 0 ] || ! grep -qF -- "did not load; ngspice" "$scratch/$name.log" ||
    ! grep -qF -- "$words" "$scratch/$name.log"; then
    echo "FAIL: the session with $name ended $status, expected an error saying '$words':"
    head -c 2000 "$scratch/$name.log" | sed 's/^/  /'
    failures=$((failures + 1))
  fi
  # written for Make, which runs the session again while the failed file is there
  if [ ! -s "$run/failed" ] || ! grep -q '"ok": false' "$run/records.json" 2>/dev/null ||
    grep -q '"ok": true' "$run/records.json"; then
    echo "FAIL: the session with $name left no failed file or records.json with every record failed"
    failures=$((failures + 1))
  fi
}

unloaded missing_include "$scratch/absent_models.sp" "Could not find include file $scratch/absent_models.sp"
printf 'this is not a spice line\n' > "$scratch/garbled.sp"
unloaded garbled_include "$scratch/garbled.sp" "this is not a spice line"

[ "$failures" -eq 0 ] || exit 1
echo "a circuit that did not load ended the session with ngspice's words"

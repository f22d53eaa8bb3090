#!/usr/bin/env bash
# thrycap refuses bad command lines before it simulates anything
set -u
program=${1:?usage: cli.sh PROGRAM}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

# the command must end non-zero and say the expected words
refuses() {
  local words=$1; shift
  local output status
  output=$("$program" "$@" 2>&1); status=$?
  if [ "$status" -eq 0 ] || ! grep -qF -- "$words" <<< "$output"; then
    echo "FAIL: thrycap $* ended $status, expected a refusal saying '$words':"
    echo "$output" | sed 's/^/  /'
    failures=$((failures + 1))
  fi
}

out="$scratch/run"
refuses "unknown option --corners" session DHLx1 --out "$out" --corners tt_0p70v_25c
refuses "unknown option --alone" liberty DHLx1 tt_0p70v_25c "$scratch/x.lib" --alone
refuses "unknown option -v" accuracy DHLx1 -v
refuses "predicted cell DLLx1 is not among the cells checked" accuracy DHLx1 --predicted DLLx1
refuses "--predicted needs a value" accuracy DHLx1 --predicted
refuses "give the run folder once with --out" session DHLx1 --corner tt_0p70v_25c
refuses "give the run folder once with --out" session DHLx1 --corner tt_0p70v_25c --out "$out" --out "$out.2"
refuses "no point" session DHLx1 --out "$out"
refuses "supply 0 V is outside 0.55 to 0.85 V" session DHLx1 --out "$out" --point tt:0:25
refuses "supply -0.7 V is outside 0.55 to 0.85 V" session DHLx1 --out "$out" --point tt:-0.7:25
refuses "temperature 500 C is outside -40 to 125 C" session DHLx1 --out "$out" --point tt:0.7:500
refuses "temperature -50 C is outside -40 to 125 C" session DHLx1 --out "$out" --point tt:0.7:m50
refuses "temperature -50 C is outside -40 to 125 C" session DHLx1 --out "$out" --corner tt_0p70v_m50c
refuses "is not PROCESS:VDD:TEMP" session DHLx1 --out "$out" --point tt:0.7
refuses "unknown process 'nokit'" session DHLx1 --out "$out" --point nokit:0.7:25

# m40 and -40 are both read, so the session gets as far as the netlist
refuses "nokit.sp" session DHLx1 --out "$out" --point ss:0.6:m40 --netlist "$scratch/nokit.sp"
refuses "nokit.sp" session DHLx1 --out "$out" --point ss:0.6:-40 --netlist "$scratch/nokit.sp"
refuses "nokit.sp" session DHLx1 --out "$out" --corner ss_0p60v_m40c --netlist "$scratch/nokit.sp"
refuses "give --cache at most once" session DHLx1 --out "$out" --corner tt_0p70v_25c --cache "$scratch/a" --cache "$scratch/b"
refuses "give --cache at most once" sweep DHLx1 --out "$out" --deck walk_tt_0p70v_25c_00 --cache "$scratch/a" --cache "$scratch/b"

# a sweep runs one deck of its own list, and its report and library take no other options
refuses "'idle_5ns_tt_0p70v_25c' is not a deck of the sweep" sweep DHLx1 --out "$out" --deck idle_5ns_tt_0p70v_25c
refuses "give the deck once with --deck" sweep DHLx1 --out "$out"
refuses "unknown option --corner" sweep DHLx1 --out "$out" --deck walk_tt_0p70v_25c_00 --corner tt_0p70v_25c
refuses "usage" sweep-decks
refuses "usage" sweep-report DHLx1
refuses "unknown option --cache" sweep-report DHLx1 "$scratch/r.md" --cache "$scratch/a"
refuses "usage" idle-steps DHLx1
refuses "--cache needs a folder" session DHLx1 --out "$out" --corner tt_0p70v_25c --cache ""
refuses "unknown option --cache" liberty DHLx1 tt_0p70v_25c "$scratch/x.lib" --cache "$scratch/a"

# the study's sessions take a known plan and one whole seed, and the held-out points never the cache
refuses "no sampling plan 'halton'" train DHLx1 halton --seed 1 --out "$out"
refuses "give the seed once with --seed" train DHLx1 lhs --out "$out"
refuses "give the seed once with --seed" train DHLx1 lhs --seed 1 --seed 2 --out "$out"
refuses "seed '-3' is not a whole number" train DHLx1 lhs --seed -3 --out "$out"
refuses "seed '1e3' is not a whole number" heldout DHLx1 --seed 1e3 --out "$out"
refuses "give the run folder once with --out" heldout DHLx1 --seed 7031
refuses "unknown option --cache" heldout DHLx1 --seed 7031 --out "$out" --cache "$scratch/a"
refuses "unknown option --point" train DHLx1 lhs --seed 1 --out "$out" --point tt:0.7:25

# with no cell named, accuracy takes the library's cells from signoff/thrycap.toml of the folder it runs in
cd "$scratch"
refuses "cannot read signoff/thrycap.toml" accuracy --predicted DFFHQNx1
mkdir -p signoff
printf '[library]\ncells = []\n' > signoff/thrycap.toml
refuses "signoff/thrycap.toml: [library] cells names no cell" accuracy
printf '[library]\ncells = ["DHLx1_ASAP7_75t_R"]\n' > signoff/thrycap.toml
refuses "predicted cell DFFHQNx1 is not among the cells checked" accuracy --predicted DFFHQNx1
cd - > /dev/null

[ "$failures" -eq 0 ] || { echo "$failures case(s) failed"; exit 1; }
echo "every bad command line was refused"

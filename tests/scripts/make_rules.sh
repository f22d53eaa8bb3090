#!/usr/bin/env bash
# the Makefile's rules on a scratch copy of the project, with a stand-in program that simulates nothing
set -u
root=${1:?usage: make_rules.sh PROJECT_ROOT}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
failures=0

cp -r "$root/Makefile" "$root/CMakeLists.txt" "$root/cells" "$root/decks" "$root/src" "$root/signoff" "$scratch"
mkdir -p "$scratch/tests" "$scratch/kit" "$scratch/build/cmake" "$scratch/reports/sweep"
cp "$root/tests/CMakeLists.txt" "$scratch/tests"
touch "$scratch/tests/unit_example.cc"
for file in netlist.sp model.pm header.lib cells.lef; do echo "$file" > "$scratch/kit/$file"; done
# the kit's roots, whatever the calling environment names
export PDK_ROOT="$scratch/kit" FLOW_HOME="$scratch/kit"

# stand-in: logs each session and writes what each step makes
program="$scratch/build/cmake/thrycap"
cat > "$program" <<STUB
#!/usr/bin/env bash
set -eu
case \$1 in
  kit) echo "KIT_NETLIST := \$PDK_ROOT/netlist.sp"
       echo "KIT_SESSION := \$PDK_ROOT/model.pm \$FLOW_HOME/header.lib"
       echo "KIT_LIBERTY := \$FLOW_HOME/header.lib \$FLOW_HOME/cells.lef" ;;
  netlist) mkdir -p "\$(dirname "\$3")"; echo netlist > "\$3" ;;
  sweep-decks) shift; for cell in "\$@"; do echo "SWEEP_DECKS_\$cell := walk_a idle_b"; done ;;
  idle-steps|sweep-report) echo "\$1 \$2" >> "$scratch/sessions.log"; echo report > "\$3" ;;
  session|sweep|train|heldout) echo "\$1 \$2" >> "$scratch/sessions.log"
           out=; previous=; for word in "\$@"; do if [ "\$previous" = --out ]; then out=\$word; fi; previous=\$word; done
           mkdir -p "\$out"; echo '[]' > "\$out/records.json"
           if [ "\${STUB_FAIL:-}" = "\$2" ]; then echo failed > "\$out/failed"; else rm -f "\$out/failed"; fi ;;
  liberty) mkdir -p "\$(dirname "\$4")"; printf 'library (x) {\n  cell (%s) {\n  }\n}\n' "\$2" > "\$4" ;;
  *) exit 2 ;;
esac
STUB
chmod +x "$program"

# sessions of one make run of the goal (liberty unless given), sorted
sessions_of() {
  local goal=liberty
  if [ "${1:-}" = --goal ]; then goal=$2; shift 2; fi
  rm -f "$scratch/sessions.log"
  (cd "$scratch" && make -s "$@" "$goal" > "$scratch/make.log" 2>&1) || { echo "make failed:"; cat "$scratch/make.log"; }
  sort "$scratch/sessions.log" 2>/dev/null | tr '\n' ' ' | sed 's/ $//'
}

expect() {
  local what=$1 want=$2 got=$3
  if [ "$got" != "$want" ]; then
    echo "FAIL: $what: sessions '$got', expected '$want'"
    failures=$((failures + 1))
  fi
}

# every library cell and its session, with its committed sweep report
cells=$(cd "$scratch" && awk -f src/library_cells.awk signoff/thrycap.toml)
[ -n "$cells" ] || { echo "FAIL: signoff/thrycap.toml gives make no library cell"; exit 1; }
for cell in $cells; do echo report > "$scratch/reports/sweep/$cell.md"; done
# the Latin hypercube training of each predicted cell, which make liberty runs for the predicted corners
predicted=$(sed -n 's/^PREDICTED_CELLS := //p' "$scratch/Makefile")
[ -n "$predicted" ] || { echo "FAIL: the Makefile names no PREDICTED_CELLS"; exit 1; }
every=$({ for cell in $cells; do echo "session $cell"; done
          for cell in $predicted; do echo "train $cell"; done; } | sort | tr '\n' ' ' | sed 's/ $//')

sleep 1
expect "first build" "$every" "$(sessions_of)"
expect "nothing changed" "" "$(sessions_of)"

rm "$scratch/build/runs/DHLx1/records.json"
expect "records deleted" "session DHLx1" "$(sessions_of)"
# a sweep report changed by make sweep remakes the cell's libraries and runs no session
sleep 1
echo changed > "$scratch/reports/sweep/DFFHQNx1.md"
expect "a sweep report changed" "" "$(sessions_of)"
if [ "$scratch/reports/sweep/DFFHQNx1.md" -nt "$scratch/build/liberty/tt_0p70v_25c/DFFHQNx1.lib" ]; then
  echo "FAIL: a changed sweep report did not remake the cell's libraries"
  failures=$((failures + 1))
fi

touch "$scratch/cells/DFFHQNx1.toml"
expect "a session with a failed point" "session DFFHQNx1 train DFFHQNx1" "$(sessions_of STUB_FAIL=DFFHQNx1)"
expect "after a failed point" "session DFFHQNx1 train DFFHQNx1" "$(sessions_of)"
expect "after the rerun passed" "" "$(sessions_of)"
rm "$scratch/build/study/DFFHQNx1/lhs/records.json"
expect "training deleted" "train DFFHQNx1" "$(sessions_of)"
for cell in $cells; do
  listed=no
  for one in $predicted; do [ "$one" = "$cell" ] && listed=yes; done
  if { [ $listed = yes ] && [ ! -e "$scratch/build/liberty/ss_0p55v_125c/$cell.lib" ]; } ||
     { [ $listed = no ] && [ -e "$scratch/build/liberty/ss_0p55v_125c/$cell.lib" ]; }; then
    echo "FAIL: the predicted corner ss_0p55v_125c does not hold exactly the predicted cells ($cell)"
    failures=$((failures + 1))
  fi
done

# make sweep runs every deck of every cell, the idle trials and the reports, and liberty runs none of them
# a candidate cell, out of the library, has its sessions and training made for its sweep report
candidates=$(cd "$scratch" && make -s --no-print-directory candidate-cells)
sweeps=$({ for cell in $cells $candidates; do echo "sweep $cell"; echo "sweep $cell"; echo "idle-steps $cell"
                                  echo "sweep-report $cell"; done
           for cell in $cells; do grep -qw "$cell" <<< "$predicted" || echo "train $cell"; done
           for cell in $candidates; do echo "session $cell"; echo "train $cell"; done; } |
         sort | tr '\n' ' ' | sed 's/ $//')
expect "make sweep" "$sweeps" "$(sessions_of --goal sweep)"
expect "make sweep again" "" "$(sessions_of --goal sweep)"
expect "make liberty after make sweep" "" "$(sessions_of)"

sleep 1
touch "$scratch/tests/unit_example.cc"
expect "a test source edited" "" "$(sessions_of)"

touch "$scratch/kit/header.lib"
expect "the kit header changed" "$every" "$(sessions_of)"

sleep 1
touch "$scratch/kit/cells.lef"
expect "the kit LEF changed" "" "$(sessions_of)"
if [ "$scratch/kit/cells.lef" -nt "$scratch/build/liberty/tt_0p70v_25c/DHLx1.lib" ]; then
  echo "FAIL: a changed LEF did not remake the per-cell libraries"
  failures=$((failures + 1))
fi

# another kit, whose files are older than what the first one made: each root that names another place remakes
# build/kit.mk and runs every session again, and the same roots again run none
cp -rp "$scratch/kit" "$scratch/kit2"
expect "another PDK_ROOT" "$every" "$(PDK_ROOT="$scratch/kit2" sessions_of)"
if ! grep -q "$scratch/kit2/netlist.sp" "$scratch/build/kit.mk"; then
  echo "FAIL: another PDK_ROOT did not remake build/kit.mk"
  failures=$((failures + 1))
fi
expect "the same PDK_ROOT again" "" "$(PDK_ROOT="$scratch/kit2" sessions_of)"
expect "another FLOW_HOME" "$every" "$(PDK_ROOT="$scratch/kit2" FLOW_HOME="$scratch/kit2" sessions_of)"
expect "the same FLOW_HOME again" "" "$(PDK_ROOT="$scratch/kit2" FLOW_HOME="$scratch/kit2" sessions_of)"
expect "the first kit again" "$every" "$(sessions_of)"
if ! grep -q "$scratch/kit/cells.lef" "$scratch/build/kit.mk"; then
  echo "FAIL: the first kit again did not remake build/kit.mk"
  failures=$((failures + 1))
fi

# a corner that has no rules is refused by its name before any session
for refused in "CORNERS=tt_0p75v_50c" "PREDICTED_CORNERS=tt_0p85v_25c"; do
  rm -f "$scratch/sessions.log"
  if (cd "$scratch" && make -s liberty "$refused" > "$scratch/make.log" 2>&1); then
    echo "FAIL: make liberty $refused ended 0"
    failures=$((failures + 1))
  fi
  if ! grep -q "${refused#*=}" "$scratch/make.log"; then
    echo "FAIL: make liberty $refused does not name ${refused#*=}: $(cat "$scratch/make.log")"
    failures=$((failures + 1))
  fi
  if [ -s "$scratch/sessions.log" ]; then
    echo "FAIL: make liberty $refused started $(tr '\n' ' ' < "$scratch/sessions.log")"
    failures=$((failures + 1))
  fi
done

# a list of library cells that make cannot read stops it by the file's name before any session
config="$scratch/signoff/thrycap.toml"
cp "$config" "$scratch/config.toml"
for refused in 's/^cells = .*/cells = []/' 's/^\[library\]/[libary]/' 's/_ASAP7_75t_R"\]/"]/'; do
  sed "$refused" "$scratch/config.toml" > "$config"
  rm -f "$scratch/sessions.log"
  if (cd "$scratch" && make -s liberty > "$scratch/make.log" 2>&1); then
    echo "FAIL: make liberty ended 0 on a list edited by $refused"
    failures=$((failures + 1))
  fi
  if ! grep -q "could not be read from \[library\] cells of signoff/thrycap.toml" "$scratch/make.log"; then
    echo "FAIL: make liberty on a list edited by $refused does not say so: $(cat "$scratch/make.log")"
    failures=$((failures + 1))
  fi
  if [ -s "$scratch/sessions.log" ]; then
    echo "FAIL: make liberty on a list edited by $refused started $(tr '\n' ' ' < "$scratch/sessions.log")"
    failures=$((failures + 1))
  fi
done
rm "$config"
if (cd "$scratch" && make -s liberty > "$scratch/make.log" 2>&1) || ! grep -q "thrycap.toml" "$scratch/make.log"; then
  echo "FAIL: make liberty without signoff/thrycap.toml did not stop naming it: $(cat "$scratch/make.log")"
  failures=$((failures + 1))
fi
cp "$scratch/config.toml" "$config"

# a merge killed part way leaves no library for the next run to keep
library="$scratch/build/liberty/thrycap_tt_0p70v_25c.lib"
rm "$library"
printf 'BEGIN { system("sleep 30") }\n' > "$scratch/src/liberty/merge.awk"
(cd "$scratch" && exec setsid make -s build/liberty/thrycap_tt_0p70v_25c.lib > /dev/null 2>&1) &
group=$!
for _ in $(seq 50); do compgen -G "$library.partial*" > /dev/null && break; sleep 0.1; done
sleep 0.5
kill -KILL -- "-$group"
wait
if [ -e "$library" ]; then
  echo "FAIL: a killed merge left build/liberty/thrycap_tt_0p70v_25c.lib"
  failures=$((failures + 1))
fi
# the killed merge could not remove its own file
rm -f "$library".partial*

# merges that take two seconds, and fail when MERGE_FAIL is set; the whole library is the merge of the cells' own
whole=$(cd "$scratch" && awk -f "$root/src/liberty/merge.awk" $(for cell in $cells; do echo "build/liberty/tt_0p70v_25c/$cell.lib"; done))
{ printf 'BEGIN { system("sleep 2"); if (ENVIRON["MERGE_FAIL"] != "") exit 1 }\n'; cat "$root/src/liberty/merge.awk"; } \
  > "$scratch/src/liberty/merge.awk"
merge() { cd "$scratch" && make -s build/liberty/thrycap_tt_0p70v_25c.lib > "$scratch/merge_$1.log" 2>&1; }
partials() {
  if compgen -G "$library.partial*" > /dev/null; then
    echo "FAIL: $1 left $(cd "$scratch/build/liberty" && echo thrycap_tt_0p70v_25c.lib.partial*)"
    failures=$((failures + 1))
  fi
}

# two runs that merge one corner at once both end, and leave the whole library
merge first & first=$!
merge second & second=$!
together=no
for _ in $(seq 50); do [ "$(compgen -G "$library.partial*" | wc -l)" -ge 2 ] && together=yes && break; sleep 0.1; done
if [ $together = no ]; then
  echo "FAIL: two merges at once were not seen writing a file each"
  failures=$((failures + 1))
fi
for run in first second; do
  if ! wait "${!run}"; then
    echo "FAIL: the $run of two merges at once failed: $(cat "$scratch/merge_$run.log")"
    failures=$((failures + 1))
  fi
done
if [ "$(cat "$library" 2>/dev/null)" != "$whole" ]; then
  echo "FAIL: two merges at once left $([ -e "$library" ] && echo 'a library that is not whole' || echo 'no library')"
  failures=$((failures + 1))
fi
partials "two merges at once"

# a merge that fails while another run moves its library into place leaves that library in place
rm -f "$library"
MERGE_FAIL=1 merge failing & failing=$!
started=no
for _ in $(seq 50); do compgen -G "$library.partial*" > /dev/null && started=yes && break; sleep 0.1; done
if [ $started = no ]; then
  echo "FAIL: the merge with MERGE_FAIL set did not start: $(cat "$scratch/merge_failing.log")"
  failures=$((failures + 1))
fi
printf '%s\n' "$whole" > "$scratch/other_run.lib"
mv "$scratch/other_run.lib" "$library"
if wait "$failing"; then
  echo "FAIL: a merge with MERGE_FAIL set ended 0"
  failures=$((failures + 1))
fi
if [ "$(cat "$library" 2>/dev/null)" != "$whole" ]; then
  echo "FAIL: a failed merge did not leave the library that another run moved into place"
  failures=$((failures + 1))
fi
partials "a failed merge"

[ "$failures" -eq 0 ] || { echo "$failures case(s) failed"; exit 1; }
echo "every rule case passed"

#!/usr/bin/env bash
# a DHLx1 recipe without the history of a D fall while closed: the lower D rise held values of its committed
# sweep report must lie outside the range written without it, and the latch must be left out of the library
# with the error named
set -u
root=${1:?usage: history_miss.sh PROJECT_ROOT PROGRAM}
program=${2:?usage: history_miss.sh PROJECT_ROOT PROGRAM}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

cp -r "$root/Makefile" "$root/CMakeLists.txt" "$root/cells" "$root/decks" "$root/src" "$root/reports" "$root/signoff" \
  "$scratch"
mkdir -p "$scratch/tests" "$scratch/build/cmake"
cp "$root/tests/CMakeLists.txt" "$scratch/tests"
(cd "$scratch" && patch -s -p1 < "$root/tests/faults/dhlx1_no_toggle_history.patch") || { echo "FAIL: the patch does not apply"; exit 1; }

# the recipes are read at run time, so the built program serves the copy
cp "$program" "$scratch/build/cmake/thrycap"
touch "$scratch/build/cmake/thrycap"

cd "$scratch"
# judged at the kit corner alone, so the latch's training is not run here
make -s build/liberty/tt_0p70v_25c/DHLx1.lib CELLS=DHLx1 CORNERS=tt_0p70v_25c PREDICTED_CELLS= JOBS=1 > make.log 2>&1 \
  || { echo "FAIL: make ended with an error:"; cat make.log; exit 1; }

failures=0
cell=build/liberty/tt_0p70v_25c/DHLx1.lib
if ! grep -q "DHLx1 is left out at tt_0p70v_25c: .*reports/sweep/DHLx1.md holds [0-9]* value(s) outside the written range" "$cell"; then
  echo "FAIL: $cell does not leave DHLx1 out for its history sweep:"; head -5 "$cell"; failures=$((failures + 1))
fi
if ! grep -q "worst DHLx1 D rise .* at tt_0p70v_25c" "$cell"; then
  echo "FAIL: $cell does not name the swept D rise that missed"; failures=$((failures + 1))
fi
if grep -q "cell (DHLx1_ASAP7_75t_R)" "$cell"; then
  echo "FAIL: $cell still holds the cell group"; failures=$((failures + 1))
fi
if ! grep -q "value(s) outside the written range" make.log; then
  echo "FAIL: make did not print the miss"; failures=$((failures + 1))
fi
[ "$failures" -eq 0 ] || exit 1
grep -o "holds [0-9]* value(s) outside the written range, worst .*" make.log

#!/usr/bin/env bash
# a copy whose transients at SS and -40 C abort: thrycap accuracy must fail and name the cell, pin, edge,
# case and point of the failed run, and give no figure
set -u
root=${1:?usage: failed_point.sh PROJECT_ROOT}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

cp -r "$root/Makefile" "$root/CMakeLists.txt" "$root/cells" "$root/decks" "$root/src" "$root/tests" "$scratch"
(cd "$scratch" && patch -s -p1 < "$root/tests/faults/session_abort_ss_m40.patch") || { echo "FAIL: the patch does not apply"; exit 1; }

cd "$scratch"
jobs=$(nproc)
{ cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release && cmake --build build/cmake -j "$jobs" --target thrycap; } > build.log 2>&1 \
  || { echo "FAIL: the copy does not build:"; tail -20 build.log; exit 1; }
program=build/cmake/thrycap

$program netlist DHLx1 build/netlist/DHLx1.sp || exit 1
$program session DHLx1 --out build/runs/DHLx1 --corner tt_0p70v_25c --point ss:0.55:-40 > session.log 2>&1 \
  || { echo "FAIL: the session ended with an error:"; cat session.log; exit 1; }

$program accuracy DHLx1 > accuracy.out 2> accuracy.err
status=$?
failures=0
if [ "$status" -eq 0 ]; then
  echo "FAIL: thrycap accuracy ended 0 on a failed point"; failures=$((failures + 1))
fi
if ! grep -qE "^failed point: DHLx1 (CLK|D) (rise|fall) (switching|held|single) \(.*\) at ss 0.55 V -40 C: failed twice" accuracy.err; then
  echo "FAIL: thrycap accuracy did not name the failed point:"; head -5 accuracy.err; failures=$((failures + 1))
fi
if grep -q "at tt_0p70v_25c" accuracy.err; then
  echo "FAIL: thrycap accuracy named a point that did not fail"; failures=$((failures + 1))
fi
if grep -q "kit_median_error_pct" accuracy.out; then
  echo "FAIL: thrycap accuracy gave a figure"; failures=$((failures + 1))
fi
[ "$failures" -eq 0 ] || exit 1
head -2 accuracy.err

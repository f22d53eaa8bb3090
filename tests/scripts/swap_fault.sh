#!/usr/bin/env bash
# the swapped-columns fault: the supply and temperature columns swapped in the training records only. The clean
# program and a copy built with tests/faults/dffhqnx1_swapped_columns.patch fit the same records of DFFHQNx1,
# whose supply slope (0.03 fF a coded unit) and temperature slope (-0.01) differ. The clean figure must be within
# the bound and the patched one past it. A failed held-out point fails the clean check, which then gives no figure.
set -u
root=${1:?usage: swap_fault.sh PROJECT_ROOT PROGRAM}
program=${2:?usage: swap_fault.sh PROJECT_ROOT PROGRAM}
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

cp -r "$root/Makefile" "$root/CMakeLists.txt" "$root/cells" "$root/decks" "$root/src" "$root/tests" "$scratch"
(cd "$scratch" && patch -s -p1 < "$root/tests/faults/dffhqnx1_swapped_columns.patch") \
  || { echo "FAIL: the patch does not apply"; exit 1; }
{ cmake -S "$scratch" -B "$scratch/build/cmake" -DCMAKE_BUILD_TYPE=Release \
    && cmake --build "$scratch/build/cmake" -j "$(nproc)" --target thrycap; } > "$scratch/build.log" 2>&1 \
  || { echo "FAIL: the copy does not build:"; tail -20 "$scratch/build.log"; exit 1; }

# 27 training points (three supplies, temperatures and corners) and 20 held-out points between them, two cases
# each, from C = s (0.5 + 0.03 x1 - 0.01 x2 + 0.04 x3 + 0.005 x1^2 + 0.002 x1 x2) in the coded variables
records() {
  awk -v set="$1" 'function rec(p, v, t, pin, s,   x1, x2, x3, c) {
      x1 = (v - 0.70) / 0.15; x2 = (t - 42.5) / 82.5; x3 = (p == "ss" ? -1 : p == "tt" ? 0 : 1)
      c = s * (0.5 + 0.03 * x1 - 0.01 * x2 + 0.04 * x3 + 0.005 * x1 * x1 + 0.002 * x1 * x2)
      printf "%s{\"cell\": \"DFFHQNx1\", \"pin\": \"%s\", \"edge\": \"rise\", \"case\": \"held\", \"history\": \"h\", ", sep, pin
      printf "\"state\": \"short\", \"idle_ps\": 0, \"floating\": {}, \"process\": \"%s\", \"vdd\": %.4f, \"temp\": %.2f, ", p, v, t
      printf "\"corner\": \"\", \"ok\": true, \"facing_move\": 0.001, \"transients\": 1, \"message\": \"\", "
      printf "\"thresholds\": {\"slew_lower_rise\": 10, \"slew_upper_rise\": 90, \"slew_lower_fall\": 10, "
      printf "\"slew_upper_fall\": 90, \"input_rise\": 50, \"input_fall\": 50, \"output_rise\": 50, \"output_fall\": 50}, "
      printf "\"value_ff\": %.10f}\n", c
      sep = ","
    }
    function both(p, v, t) { rec(p, v, t, "D", 1.0); rec(p, v, t, "CLK", 0.8) }
    BEGIN {
      print "["
      split("ss tt ff", corner, " ")
      if (set == "lhs") {
        split("0.55 0.70 0.85", vdd, " "); split("-40 42.5 125", temp, " ")
        for (i = 1; i <= 3; i++) for (j = 1; j <= 3; j++) for (k = 1; k <= 3; k++) both(corner[i], vdd[j], temp[k])
      } else {
        split("0.58 0.62 0.66 0.76 0.82", vdd, " "); split("-20 10 75 110", temp, " ")
        n = 0
        for (j = 1; j <= 5; j++) for (k = 1; k <= 4; k++) both(corner[n++ % 3 + 1], vdd[j], temp[k])
      }
      print "]"
    }'
}

failures=0
for side in clean patched failed; do
  mkdir -p "$scratch/$side/signoff"
  cp "$root/signoff/thrycap.toml" "$scratch/$side/signoff"
done
for side in clean patched; do
  mkdir -p "$scratch/$side/build/study/DFFHQNx1/lhs" "$scratch/$side/build/study/DFFHQNx1/heldout"
  records lhs > "$scratch/$side/build/study/DFFHQNx1/lhs/records.json"
  records heldout > "$scratch/$side/build/study/DFFHQNx1/heldout/records.json"
done
# the check prints the held-out figures first, which this test reads, and then stops with an error because
# the scratch folders hold no session records of the library's cells
(cd "$scratch/clean" && "$program" accuracy --predicted DFFHQNx1) > "$scratch/clean.out" 2>&1
(cd "$scratch/patched" && "$scratch/build/cmake/thrycap" accuracy --predicted DFFHQNx1) > "$scratch/patched.out" 2>&1

figure() { sed -n 's/^heldout_worst_ratio = //p' "$1"; }
clean=$(figure "$scratch/clean.out")
patched=$(figure "$scratch/patched.out")
echo "heldout_worst_ratio: clean ${clean:-none}, patched ${patched:-none}"
if [ -z "$clean" ] || ! awk -v r="$clean" 'BEGIN { exit !(r <= 1e-6) }'; then
  echo "FAIL: the clean fit of an exact quadratic misses its held-out points:"; cat "$scratch/clean.out"
  failures=$((failures + 1))
fi
if [ -z "$patched" ] || ! awk -v r="$patched" 'BEGIN { exit !(r > 1) }'; then
  echo "FAIL: the patched fit stays within the bound:"; cat "$scratch/patched.out"
  failures=$((failures + 1))
fi
# a failed held-out point fails the check by name, with no figure
mkdir -p "$scratch/failed/build/study"
cp -r "$scratch/clean/build/study/DFFHQNx1" "$scratch/failed/build/study/"
sed -i '5s/"ok": true, \(.*\)"message": ""/"ok": false, \1"message": "timestep too small"/' \
  "$scratch/failed/build/study/DFFHQNx1/heldout/records.json"
if (cd "$scratch/failed" && "$program" accuracy --predicted DFFHQNx1) > "$scratch/failed.out" 2>&1; then
  echo "FAIL: thrycap accuracy ended 0 on a failed held-out point:"; cat "$scratch/failed.out"
  failures=$((failures + 1))
fi
if ! grep -q "^failed point: DFFHQNx1 CLK rise held (h, short) at tt 0.58 V 10 C: timestep too small" "$scratch/failed.out" \
   || grep -q "heldout_worst_ratio" "$scratch/failed.out"; then
  echo "FAIL: the failed held-out point is not named, or a figure is given:"; cat "$scratch/failed.out"
  failures=$((failures + 1))
fi
[ "$failures" -eq 0 ]

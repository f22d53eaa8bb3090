#!/usr/bin/env bash
# make liberty on a scratch copy, then again with nothing changed, then with a rebuilt program: the
# sessions of the third run must find every point in build/cache and start no transient
set -u
root=${1:?usage: cache_rules.sh PROJECT_ROOT PROGRAM}
program=${2:?usage: cache_rules.sh PROJECT_ROOT PROGRAM}
ngspice=$(command -v ngspice) || { echo "FAIL: ngspice is not installed"; exit 1; }
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

cp -r "$root/Makefile" "$root/CMakeLists.txt" "$root/cells" "$root/decks" "$root/src" "$root/reports" "$root/signoff" \
  "$scratch"
mkdir -p "$scratch/tests" "$scratch/build/cmake" "$scratch/bin"
cp "$root/tests/CMakeLists.txt" "$scratch/tests"
cp "$program" "$scratch/build/cmake/thrycap"
touch "$scratch/build/cmake/thrycap"

# every ngspice start, logged by its arguments
cat > "$scratch/bin/ngspice" <<WRAP
#!/usr/bin/env bash
echo "\$*" >> "$scratch/ngspice.log"
exec "$ngspice" "\$@"
WRAP
chmod +x "$scratch/bin/ngspice"

cd "$scratch"
failures=0
liberty() {
  rm -f ngspice.log
  PATH="$scratch/bin:$PATH" make -s liberty CELLS=DHLx1 CORNERS=tt_0p70v_25c PREDICTED_CORNERS= JOBS=1 > make.log 2>&1 \
    || { echo "FAIL: make ended with an error:"; cat make.log; exit 1; }
}
transients() { grep -c -- '^-b ' ngspice.log 2>/dev/null; }
expect() {
  local what=$1 want=$2 got=$3
  if [ "$got" != "$want" ]; then
    echo "FAIL: $what: '$got', expected '$want'"
    failures=$((failures + 1))
  fi
}

liberty
expect "ngspice decks of the first run" 1 "$(transients)"
expect "points stored by the first run" 1 "$(ls build/cache | wc -l)"
cp build/runs/DHLx1/records.json first_records.json

sleep 1
liberty
expect "ngspice starts with nothing changed" "" "$(cat ngspice.log 2>/dev/null)"

# a rebuilt program that writes the same decks: Make runs the session again, and it does not simulate
sleep 1
touch build/cmake/thrycap
liberty
expect "ngspice decks after the rebuild" 0 "$(transients)"
expect "session rerun after the rebuild" yes "$([ build/runs/DHLx1/records.json -nt first_records.json ] && echo yes)"
expect "points from the cache" 1 "$(grep -c '1 of 1 points from build/cache' make.log)"
cmp -s first_records.json build/runs/DHLx1/records.json || { echo "FAIL: the stored records differ"; failures=$((failures + 1)); }
grep -q 'cell (DHLx1_ASAP7_75t_R)' build/liberty/thrycap_tt_0p70v_25c.lib \
  || { echo "FAIL: the library lacks DHLx1"; failures=$((failures + 1)); }

[ "$failures" -eq 0 ] || exit 1
echo "a rebuilt program ran $(grep -c . ngspice.log) ngspice start(s), none of them a deck"

#!/bin/sh
# tables/run.sh FLAVOUR_CORNER UNITS: one table sweep in build/tables/runs/FLAVOUR_CORNER/.
# Runs ngspice (one thread) in a scratch folder and moves it into place only
# when the log holds no error and every temperature's file has all 901
# points; otherwise it fails naming the run and leaves nothing in place.
set -eu
run=$1; units=$2
flavour=${run%_*}; corner=${run#*_}
dir=build/tables/runs/$run
tmp=$dir.tmp
rm -rf "$tmp" "$dir"
mkdir -p "$tmp"
fail() { echo "tables: run $run: $*" >&2; exit 1; }
tables/deck.sh "$flavour" "$corner" "$units" > "$tmp/deck.sp" || fail "no deck"
cp "$units" "$tmp/units.txt"
cp tables/spiceinit "$tmp/.spiceinit"
( cd "$tmp" && ngspice -b deck.sp > run.log 2>&1 ) || fail "ngspice exited non-zero (log: $tmp/run.log)"
if grep -qiE "error|fatal|singular|too small|aborted" "$tmp/run.log"; then
    fail "the log shows an error (log: $tmp/run.log): $(grep -iE 'error|fatal|singular|too small|aborted' "$tmp/run.log" | head -1)"
fi
for t in -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85; do
    f=$tmp/T_$t.dat
    [ -r "$f" ] || fail "no table at $t C (log: $tmp/run.log)"
    rows=$(($(wc -l < "$f") - 1))
    [ "$rows" -eq 901 ] || fail "the table at $t C holds $rows points, not 901 (log: $tmp/run.log)"
done
mv "$tmp" "$dir"
touch "$dir/.done"
echo "tables: run $run: 11 temperatures x 901 points"

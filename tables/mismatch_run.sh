#!/bin/sh
# tables/mismatch_run.sh FLAVOUR UNITS: one mismatch run (deck by
# tables/mismatch.sh, 200 pairs a unit) in build/tables/mismatch/FLAVOUR/.
# Runs ngspice (one thread, tables/spiceinit) in a scratch folder and moves it
# into place only when the log holds no error and every unit's file M_<unit>.dat
# holds all 61 currents and 200 pairs (401 columns); otherwise it fails naming
# the run and leaves nothing in place.
set -eu
flavour=$1; units=$2
pairs=200
points=61
dir=build/tables/mismatch/$flavour
tmp=$dir.tmp
rm -rf "$tmp" "$dir"
mkdir -p "$tmp"
fail() { echo "tables: mismatch run $flavour: $*" >&2; exit 1; }
tables/mismatch.sh "$flavour" "$units" "$pairs" > "$tmp/deck.sp" || fail "no deck"
cp "$units" "$tmp/units.txt"
cp tables/spiceinit "$tmp/.spiceinit"
( cd "$tmp" && ngspice -b deck.sp > run.log 2>&1 ) || fail "ngspice exited non-zero (log: $tmp/run.log)"
if grep -qiE "error|fatal|singular|too small|aborted" "$tmp/run.log"; then
    fail "the log shows an error (log: $tmp/run.log): $(grep -iE 'error|fatal|singular|too small|aborted' "$tmp/run.log" | head -1)"
fi
n=0
for u in $(awk -v f="$flavour" '$1 !~ /^#/ && $2 == f && NF == 4 { print $1 }' "$units"); do
    f=$tmp/M_$u.dat
    [ -r "$f" ] || fail "no file for unit $u (log: $tmp/run.log)"
    rows=$(($(wc -l < "$f") - 1))
    [ "$rows" -eq "$points" ] || fail "M_$u.dat holds $rows currents, not $points (log: $tmp/run.log)"
    cols=$(head -1 "$f" | wc -w)
    [ "$cols" -eq $((2 * pairs + 1)) ] || fail "M_$u.dat holds $cols columns, not $((2 * pairs + 1)) (log: $tmp/run.log)"
    n=$((n + 1))
done
[ "$n" -gt 0 ] || fail "no $flavour unit in $units"
mv "$tmp" "$dir"
touch "$dir/.done"
echo "tables: mismatch run $flavour: $n units x $pairs pairs x $points currents"

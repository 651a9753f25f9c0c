#!/bin/sh
# tables/cap_run.sh FLAVOUR_CORNER UNITS: one capacitance run in build/tables/cap/FLAVOUR_CORNER/.
# Runs ngspice (one thread) in a scratch folder and moves it into place only
# when the log holds no error and every unit has its 3 x 37 points.
set -eu
run=$1; units=$2
flavour=${run%_*}; corner=${run#*_}
dir=build/tables/cap/$run
tmp=$dir.tmp
rm -rf "$tmp" "$dir"
mkdir -p "$tmp"
fail() { echo "tables: cap run $run: $*" >&2; exit 1; }
tables/cap.sh "$flavour" "$corner" "$units" > "$tmp/deck.sp" || fail "no deck"
cp "$units" "$tmp/units.txt"
cp tables/spiceinit "$tmp/.spiceinit"
( cd "$tmp" && ngspice -b deck.sp > run.log 2>&1 ) || fail "ngspice exited non-zero (log: $tmp/run.log)"
if grep -qiE "error|fatal|singular|too small|aborted" "$tmp/run.log"; then
    fail "the log shows an error (log: $tmp/run.log): $(grep -iE 'error|fatal|singular|too small|aborted' "$tmp/run.log" | head -1)"
fi
want=$(awk -v f="$flavour" '$1 !~ /^#/ && $2 == f && NF == 4' "$units" | wc -l)
got=$(grep -c '^cap ' "$tmp/run.log" || true)
[ "$got" -eq $((want * 111)) ] || fail "$got points, not $((want * 111)) (log: $tmp/run.log)"
mv "$tmp" "$dir"
touch "$dir/.done"
echo "tables: cap run $run: $want units x 3 temperatures x 37 points"

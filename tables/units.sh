#!/bin/sh
# tables/units.sh OUT LIST...: the union of the netlist stage's unit lists
# (build/NAME/units.txt of every spec), one line a drawn unit; OUT is
# rewritten only when its content changes, so that an unchanged list does
# not rerun the table sweeps.
set -eu
out=$1; shift
[ $# -gt 0 ] || { echo "units.sh: no unit list given" >&2; exit 1; }
for f in "$@"; do [ -r "$f" ] || { echo "units.sh: no unit list $f (make netlist)" >&2; exit 1; }; done
mkdir -p "$(dirname "$out")"
tmp=$out.tmp
{ echo "# union of the unit lists $*, written by tables/units.sh"; grep -hv '^#' "$@" | sort -u; } > "$tmp"
# two units of one name must be one drawn size
dup=$(grep -v '^#' "$tmp" | awk '{print $1}' | uniq -d | head -1)
[ -z "$dup" ] || { rm -f "$tmp"; echo "units.sh: unit $dup has two sizes across the specs" >&2; exit 1; }
if [ -f "$out" ] && cmp -s "$tmp" "$out"; then rm -f "$tmp"; else mv "$tmp" "$out"; fi

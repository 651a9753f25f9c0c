#!/bin/sh
# tables/units.sh OUT SPEC...: the drawn units and the series strings that the
# tables measure, read from the spec files alone (not from the netlist stage,
# whose sizing the solver takes from the tables): one line a unit
# ("name flavour w_um l_um", every [unit.NAME] of every spec) and one a string
# measured whole ("name flavour w_um l_um s kind"): the [solver] pair unit's
# strings of 2 and 4 (src/solver.rs, PAIR_SERIES), MN5's (MN5a + MN5b) and MN6's
# (MN6a + MN6b) units in series from [fixed] or [sizing], kind `tri`, and the
# [solver] bias unit and each [study] bias unit in strings of 4..8, kind
# `body` (BIAS_SERIES; the TC study, docs/tc-study.md). A spec
# that draws MN3 or MN7 in [sizing] (no [solver]) gets its own strings. OUT is
# rewritten only when its content changes, so that an unchanged list does not
# rerun the table sweeps.
set -eu
out=$1; shift
[ $# -gt 0 ] || { echo "units.sh: no spec given" >&2; exit 1; }
for f in "$@"; do [ -r "$f" ] || { echo "units.sh: no spec $f" >&2; exit 1; }; done
mkdir -p "$(dirname "$out")"
tmp=$out.tmp
{
    echo "# drawn units and measured strings of $*, written by tables/units.sh"
    for f in "$@"; do
        awk '
            /^\[/ { table = $0; sub(/^\[/, "", table); sub(/\].*$/, "", table); next }
            table ~ /^unit\./ && /^[a-z_]+ *=/ {
                u = table; sub(/^unit\./, "", u)
                key = $1; val = $0; sub(/^[^=]*= */, "", val); sub(/ *#.*$/, "", val); gsub(/"/, "", val)
                prop[u, key] = val; units[u] = 1
            }
            table == "study" && /^bias *=/ {
                v = $0; sub(/^[^=]*= *\[/, "", v); sub(/\].*$/, "", v); gsub(/[" ]/, "", v)
                nb = split(v, studied, ",")
                for (q = 1; q <= nb; q++) if (studied[q] != "") study_bias[studied[q]] = 1
            }
            table == "solver" && /^(pair|bias) *=/ {
                v = $0; sub(/^[^=]*= */, "", v); sub(/ *#.*$/, "", v); gsub(/"/, "", v)
                choice[$1] = v
            }
            (table == "sizing" || table == "fixed") && /^MN[0-9A-Za-z]+ *= *\{/ {
                dev = $1
                line = $0
                un = line; sub(/.*unit *= *"/, "", un); sub(/".*/, "", un)
                s = 1
                if (line ~ /[ ,{]s *= *[0-9]+/) { s = line; sub(/.*[ ,{]s *= */, "", s); sub(/[^0-9].*/, "", s) }
                unit_of[dev] = un; ser[dev] = s + 0
            }
            END {
                for (u in units) printf "%s %s %g %g\n", u, prop[u, "flavour"], prop[u, "w_um"], prop[u, "l_um"]
                n = 0
                if ("pair" in choice) { str(choice["pair"], 2, "tri"); str(choice["pair"], 4, "tri") }
                if ("bias" in choice) { for (k = 4; k <= 8; k++) str(choice["bias"], k, "body"); study_bias[choice["bias"]] = 0 }
                for (b in study_bias) if (study_bias[b] == 1) for (k = 4; k <= 8; k++) str(b, k, "body")
                if ("MN3" in unit_of && ser["MN3"] > 1) str(unit_of["MN3"], ser["MN3"], "tri")
                if ("MN5a" in unit_of) str(unit_of["MN5a"], ser["MN5a"] + ser["MN5b"], "tri")
                if ("MN6a" in unit_of) str(unit_of["MN6a"], ser["MN6a"] + ser["MN6b"], "tri")
                if ("MN7" in unit_of) for (k = 4; k <= 8; k++) str(unit_of["MN7"], k, "body")
            }
            function str(u, k, kind) {
                printf "%s_s%d %s %g %g %d %s\n", u, k, prop[u, "flavour"], prop[u, "w_um"], prop[u, "l_um"], k, kind
            }
        ' "$f"
    done | sort -u
} > "$tmp"
# a name twice means two sizes across the specs
dup=$(grep -v '^#' "$tmp" | awk '{print $1}' | uniq -d | head -1)
[ -z "$dup" ] || { rm -f "$tmp"; echo "units.sh: $dup has two sizes across the specs" >&2; exit 1; }
if [ -f "$out" ] && cmp -s "$tmp" "$out"; then rm -f "$tmp"; else mv "$tmp" "$out"; fi

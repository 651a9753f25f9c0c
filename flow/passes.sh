#!/usr/bin/env bash
# Sizing passes of a delay stage: the sizing is laid out, the top cell is
# extracted, the running line's delay at tt, 27 C is simulated on the
# extracted cells, and `ditsize resize` re-fits the load to the extracted
# wiring and that delay, until a pass leaves the load as it was. At most MAX
# passes.
#   flow/passes.sh BLOCK SPEC MAX
# Each pass k builds in build/BLOCK/passes/k; the converged sizing goes to
# build/BLOCK/sizing.toml and the passes' table to the sizing report.
set -euo pipefail
[ $# -eq 3 ] || { echo "usage: flow/passes.sh BLOCK SPEC MAX" >&2; exit 2; }
block=$1 spec=$2 max=$3
bin=target/release/ditsize
config=signoff/$block.toml
root=build/$block/passes
report=build/views/$block/$block-sizing.md
magic_rc=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc

# solver's sizing and report, pass 1's sizing
$bin centre "$spec"
rm -rf "$root"
mkdir -p "$root/1"
cp "build/$block/sizing.toml" "$root/1/sizing.toml"
table=$root/passes.md
: > "$table"

devices() { grep -v '^#' "$1"; }

for k in $(seq 1 "$max"); do
    pass=$root/$k
    $bin --build "$pass" netlist "$spec" --sizing "$pass/sizing.toml"

    # units: the unit list does not change between passes
    if [ "$k" -eq 1 ]; then
        DITSIZE_BLOCK=$block DITSIZE_BUILD=$pass magic -dnull -noconsole -rcfile "$magic_rc" magic/units.tcl </dev/null
    else
        [ "$(devices "$root/1/$block/units.txt")" = "$(devices "$pass/$block/units.txt")" ] || { echo "passes: pass $k draws other units than pass 1" >&2; exit 1; }
        ln -s "$(realpath "$root/1/$block/units")" "$pass/$block/units"
    fi
    $bin --build "$pass" tile "$spec" --sizing "$pass/sizing.toml"
    $bin --build "$pass" assemble "$spec"

    # the pass's own netlist and layout under signoff's configuration
    sed -e "s|^schematic = \"views/$block/$block.spice\"|schematic = \"$pass/views/$block/$block.spice\"|" \
        -e "s|^layout = \"build/gds/{cell}.gds\"|layout = \"$pass/gds/{cell}.gds\"|" "$config" > "$pass/$block.toml"
    grep -q "^schematic = \"$pass/" "$pass/$block.toml" || { echo "passes: $config names no schematic views/$block/$block.spice" >&2; exit 1; }
    grep -q "^layout = \"$pass/" "$pass/$block.toml" || { echo "passes: $config names no layout build/gds/{cell}.gds" >&2; exit 1; }
    signoff extract "$pass/$block.toml" "$block" --out "$pass/extract" --to "$pass/extracted" > "$pass/extract.txt"

    # the running line at tt, 27 C; a missed row is a figure here, any other failure is not
    signoff sim "$pass/$block.toml" delay --corner tt --at temp=27 --samples 0 --out "$pass/sim" > "$pass/sim.txt" || \
        grep -q '^row [a-z_]*, missed' "$pass/sim.txt" || { echo "passes: the delay bench failed in pass $k ($pass/sim.txt)" >&2; exit 1; }

    mkdir -p "$root/$((k + 1))"
    $bin resize "$spec" --sizing "$pass/sizing.toml" --extracted "$pass/extracted/$block.spice" --sim "$pass/sim.txt" \
        --out "$root/$((k + 1))/sizing.toml" --report "$table"
    if [ "$(devices "$pass/sizing.toml")" = "$(devices "$root/$((k + 1))/sizing.toml")" ]; then
        cp "$pass/sizing.toml" "build/$block/sizing.toml"
        {
            printf '\n## Sizing passes\n\n'
            printf 'Each pass lays out the sizing, extracts the top cell %s (`signoff extract`), runs the running-line delay bench at tt, 27 C on the extracted cells (`signoff sim`) and re-fits the load to the wiring and that delay (`ditsize resize`, flow/passes.sh). The load held after %d pass(es).\n\n' "$block" "$k"
            cat "$table"
        } >> "$report"
        echo "passes: the load held after $k pass(es); build/$block/sizing.toml"
        exit 0
    fi
done
echo "passes: the load still moved after $max passes ($table)" >&2
exit 1

#!/usr/bin/env bash
# tech/stream.tcl on the bus column of dly_nand2_1: one case, named by the first argument
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must be set}"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cell=dly_nand2_1
lef="$work/build/cells/$cell/$cell.lef"
resistor="        RECT 1.925 2.720 2.215 3.060 ;"

magic_run() {
    CELL=$cell LAYOUT_DIR="$work/cells" BUILD_DIR="$work/build" \
        magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" tech/stream.tcl \
        </dev/null >"$work/log" 2>&1
}
layout() {
    mkdir -p "$work/cells/$cell"
    cp "cells/$cell/$cell.mag" "$work/cells/$cell/$cell.mag"
}
stream() {
    magic_run || { echo "stream.tcl failed $1"; cat "$work/log"; exit 1; }
}
obstructions() {
    sed -n '/^  OBS$/,/^  END$/p' "$lef"
}
# the rlocali section moved above the magscale line
resistor_first() {
    local source="cells/$cell/$cell.mag"
    awk 'FNR == NR { if (/^<< /) moving = ($0 == "<< rlocali >>"); if (moving) held = held $0 "\n"; next }
         /^<< / { moving = ($0 == "<< rlocali >>") }
         moving { next }
         /^magscale / { printf "%s", held }
         { print }' "$source" "$source" >"$work/cells/$cell/$cell.mag"
    test "$(sed -n '3,5p' "$work/cells/$cell/$cell.mag" | tr '\n' '|')" = "<< rlocali >>|rect 385 544 443 612|magscale 1 2|" ||
        { echo "rlocali did not move above magscale"; exit 1; }
}

case "${1:-}" in
obstruction)
    layout
    stream "the committed $cell"
    expected=$(printf '  OBS\n      LAYER li1 ;\n%s\n  END' "$resistor")
    test "$(obstructions)" = "$expected" || { echo "OBS of $cell is not the rli1 piece alone"; cat "$lef"; exit 1; }
    test "$(grep -c -- "$resistor" "$lef")" = 1 || { echo "the rli1 piece is also under a port"; cat "$lef"; exit 1; }

    # a cell without rlocali keeps the LEF that Magic writes
    cell=dly_inv_4
    lef="$work/build/cells/$cell/$cell.lef"
    layout
    stream "the committed $cell"
    if grep -q '^  OBS$' "$lef"; then
        echo "$cell has an OBS without a resistor"
        cat "$lef"
        exit 1
    fi
    ;;
two)
    # a generated cell with two bus columns, so one li1 obstruction of two rectangles
    beadline=${2:?the beadline binary must be given}
    cell=nand2_two_buses_en_outer
    lef="$work/build/cells/$cell/$cell.lef"
    mkdir -p "$work/cells/$cell"
    "$beadline" -t tech/template.toml -o "$work/cells/$cell/$cell.mag" tests/cases/fits/two_buses_en_outer.slice
    stream "$cell"
    expected=$(printf '  OBS\n      LAYER li1 ;\n%s\n%s\n  END' \
        "        RECT 1.925 2.720 2.215 3.060 ;" "        RECT 2.385 2.720 2.675 3.060 ;")
    test "$(obstructions)" = "$expected" || { echo "OBS of $cell is not its two rli1 pieces"; cat "$lef"; exit 1; }
    ;;
joined)
    # an unlabelled li1 bar by the left edge, which Magic writes as its own obstruction
    layout
    sed -i 's/^<< locali >>$/<< locali >>\nrect 20 640 54 710/' "$work/cells/$cell/$cell.mag"
    stream "$cell with an unlabelled li1 bar"
    test "$(grep -c '^  OBS$' "$lef")" = 1 || { echo "the LEF holds other than one OBS"; cat "$lef"; exit 1; }
    for rect in "$resistor" "        RECT 0.100 3.200 0.270 3.550 ;"; do
        obstructions | grep -q -x -- "$rect" || { echo "OBS lacks '$rect'"; cat "$lef"; exit 1; }
    done
    ;;
order)
    layout
    resistor_first
    if magic_run; then
        echo "stream.tcl passed rlocali above magscale"
        exit 1
    fi
    test ! -e "$lef" || { echo "stream.tcl failed and still wrote $lef"; exit 1; }
    ;;
order_named)
    layout
    resistor_first
    if magic_run; then
        echo "stream.tcl passed rlocali above magscale"
        exit 1
    fi
    grep -q "rlocali before the magscale line" "$work/log" || { echo "the failure does not name the rlocali order"; cat "$work/log"; exit 1; }
    ;;
*)
    echo "usage: $0 obstruction|two BEADLINE|joined|order|order_named"
    exit 2
    ;;
esac
echo "stream bus case $1 passed"

#!/usr/bin/env bash
# tech/stream.tcl on the committed inv_1, on copies with a garbled or a missing mask hint, and on a missing layout
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must be set}"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
magic_run() {
    CELL=inv_1 LAYOUT_DIR="$work/cells" BUILD_DIR="$work/build" \
        magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" tech/stream.tcl \
        </dev/null >"$work/log" 2>&1
}
layout() {
    mkdir -p "$work/cells/inv_1"
    sed "$1" cells/inv_1/inv_1.mag >"$work/cells/inv_1/inv_1.mag"
}
expect_fail() {
    if magic_run; then
        echo "stream.tcl passed $1"
        exit 1
    fi
    grep -q "$2" "$work/log" || { echo "stream.tcl failed $1 without '$2'"; cat "$work/log"; exit 1; }
}

layout 's/x/x/'
magic_run || { echo "stream.tcl failed the committed inv_1"; cat "$work/log"; exit 1; }
test -s "$work/build/cells/inv_1/inv_1.lef"

layout 's/^\(string MASKHINTS_PSDM .*\) [0-9]*$/\1/'
expect_fail "a psdm hint of three values" "MASKHINTS_PSDM holds"

layout 's/^\(string MASKHINTS_NSDM .*\) [0-9]*$/\1 x/'
expect_fail "a non-integer nsdm hint" "MASKHINTS_NSDM holds"

rm -r "$work/cells/inv_1"
expect_fail "a missing layout" "no layout"
echo "stream hint tests passed"

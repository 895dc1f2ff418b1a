#!/usr/bin/env bash
# usage: benches/wiring_cap_compare.sh [-r REVISION|worktree] [-p "c rc"] [-n "A Y"] ROOT CELL [CELL ...]
set -euo pipefail

usage() {
    echo "usage: $0 [-r REVISION|worktree] [-p \"c rc\"] [-n \"A Y\"] ROOT CELL [CELL ...]" >&2
    exit 2
}

revision=HEAD
modes="c rc"
nets="A Y"
while getopts "r:p:n:" option; do
    case $option in
        r) revision=$OPTARG ;;
        p) modes=$OPTARG ;;
        n) nets=$OPTARG ;;
        *) usage ;;
    esac
done
shift $((OPTIND - 1))
[ $# -ge 2 ] || usage
root=$1
shift
cells=("$@")

# the hand estimate is expected below the extracted figure, because it leaves out coupling to
# neighbours; this band still fails an extraction that is off by a factor of two either way
lowest_ratio=0.5
highest_ratio=1.1

: "${PDK_ROOT:?PDK_ROOT must be set}"
repo=$(git -C "$(dirname "$0")" rev-parse --show-toplevel)
benches=$repo/benches
kit=sky130A/libs.ref/sky130_fd_sc_hd
python=${PYTHON_EXE:-python3}
"$python" -c "import klayout.db" || { echo "$python has no klayout module" >&2; exit 1; }

# scratch root outside the repository, or under its build/
root=$(realpath -m "$root")
case $root/ in
    "$repo"/build/*) ;;
    "$repo"/*)
        echo "$root is inside the repository; give a folder outside it or under build/" >&2
        exit 1
        ;;
esac

own_cells=()
kit_cells=()
for cell in "${cells[@]}"; do
    case $cell in
        sky130_fd_sc_hd__*) kit_cells+=("$cell") ;;
        *) own_cells+=("$cell") ;;
    esac
done

# views at the chosen revision
view() {
    mkdir -p "$root/$(dirname "$1")"
    if [ "$revision" = worktree ]; then
        cp "$repo/$1" "$root/$1"
    else
        git -C "$repo" show "$revision:$1" >"$root/$1"
    fi
}

mkdir -p "$root"
view signoff/beadline.limits.toml
view tech/beadline16_site.lef
for cell in "${own_cells[@]}"; do
    for extension in mag spice lef v toml; do
        view "cells/$cell/$cell.$extension"
    done
done

quoted() {
    local list=""
    for item in "$@"; do
        list+="${list:+, }\"$item\""
    done
    echo "$list"
}

config=signoff/beadline.toml
{
    echo 'include = "signoff/beadline.limits.toml"'
    echo
    echo '[vars]'
    echo 'parasitics = "c"'
    echo
    echo '[library]'
    echo "cells = [$(quoted "${own_cells[@]}")]"
    echo 'layout = "cells/{cell}/{cell}.mag"'
    echo 'schematic = "cells/{cell}/{cell}.spice"'
    echo 'lef = ["cells/{cell}/{cell}.lef", "tech/beadline16_site.lef"]'
    echo 'verilog = "cells/{cell}/{cell}.v"'
    echo 'parasitics = "$parasitics"'
    for cell in "${kit_cells[@]}"; do
        echo
        echo '[[cell]]'
        echo "name = \"$cell\""
        echo "layout = \"\$PDK_ROOT/$kit/gds/sky130_fd_sc_hd.gds\""
        echo "schematic = \"\$PDK_ROOT/$kit/cdl/sky130_fd_sc_hd.cdl\""
        echo "lef = [\"\$PDK_ROOT/$kit/lef/sky130_fd_sc_hd.lef\"]"
        echo "verilog = \"\$PDK_ROOT/$kit/verilog/sky130_fd_sc_hd.v\""
    done
} >"$root/$config"

cd "$root"
signoff validate "$config"

# extraction, once for each parasitics mode
for mode in $modes; do
    rm -rf build/extracted
    mkdir -p "$mode"
    for cell in "${cells[@]}"; do
        rm -f "$mode/$cell.spice" "$mode/$cell.txt"
    done
    signoff extract -D "parasitics=$mode" "$config" "${cells[@]}"
    for cell in "${cells[@]}"; do
        test -s "build/extracted/$cell.spice" || { echo "no netlist for $cell ($mode)" >&2; exit 1; }
        cp "build/extracted/$cell.spice" "$mode/"
    done
    for cell in "${own_cells[@]}"; do
        mkdir -p gds
        cp "build/extracted/$cell.gds" gds/
    done
done

# figures
mkdir -p hand
for cell in "${cells[@]}"; do
    for mode in $modes; do
        # shellcheck disable=SC2086
        python3 "$benches/wiring_cap.py" "$mode/$cell.spice" "$cell" $nets >"$mode/$cell.txt"
    done
    case $cell in
        sky130_fd_sc_hd__*) gds=$PDK_ROOT/$kit/gds/sky130_fd_sc_hd.gds ;;
        *) gds=gds/$cell.gds ;;
    esac
    # shellcheck disable=SC2086
    "$python" "$benches/wiring_cap_hand.py" "$gds" "$cell" $nets >"hand/$cell.txt"
done

table=wiring_cap_${modes// /_}.txt
# shellcheck disable=SC2086
python3 - "$lowest_ratio" "$highest_ratio" "$table" "$modes" "$nets" "${cells[@]}" <<'EOF'
import sys

low, high, table, modes, nets, cells = (
    float(sys.argv[1]), float(sys.argv[2]), sys.argv[3], sys.argv[4].split(), sys.argv[5].split(), sys.argv[6:])


def figure(path, net):
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not line.startswith(" ") and len(fields) == 3 and fields[0] == net and fields[2] == "fF":
                return float(fields[1])
    sys.exit(f"no figure for {net} in {path}")


header = f"{'cell':24s} {'net':5s}" + "".join(f" {mode + '_fF':>9s}" for mode in modes) + f" {'hand_fF':>9s}"
header += "".join(f" {'hand/' + mode:>9s}" for mode in modes)
lines = [header]
faults = []
for cell in cells:
    for net in nets:
        extracted = [figure(f"{mode}/{cell}.txt", net) for mode in modes]
        hand = figure(f"hand/{cell}.txt", net)
        ratios = [hand / value if value > 0 else None for value in extracted]
        row = f"{cell:24s} {net:5s}" + "".join(f" {value:9.3f}" for value in extracted) + f" {hand:9.3f}"
        row += "".join(f" {ratio:9.2f}" if ratio is not None else f" {'none':>9s}" for ratio in ratios)
        lines.append(row)
        for mode, ratio in zip(modes, ratios):
            if ratio is None or not low <= ratio <= high:
                share = "undefined" if ratio is None else f"{ratio:.2f}"
                faults.append(f"hand estimate of {cell} {net} is {share} of the {mode} figure, outside {low} to {high}")

with open(table, "w") as handle:
    handle.write("\n".join(lines) + "\n")
print("\n".join(lines))
for fault in faults:
    print(fault, file=sys.stderr)
sys.exit(1 if faults else 0)
EOF
echo "table in $root/$table"

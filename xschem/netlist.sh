#!/bin/sh
# Netlist one xschem cell

set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 <cell> <netlist file>" >&2
    exit 2
fi
cell=${1%.sch}
out=$2
here=$(cd "$(dirname "$0")" && pwd)

# check the inputs
if [ -z "${PDK_ROOT:-}" ]; then
    echo "netlist.sh: PDK_ROOT is not set" >&2
    exit 1
fi
if [ ! -f "$here/$cell.sch" ]; then
    echo "netlist.sh: no schematic $here/$cell.sch" >&2
    exit 1
fi
outdir=$(cd "$(dirname "$out")" && pwd)
name=$(basename "$out")
rm -f "$outdir/$name"

# create $HOME/.xschem, which xschem needs to run
mkdir -p "$HOME/.xschem"

# netlist with the top cell as a .subckt
# The kit xschemrc opens TCP port 2022 for bespice. It is cleared here so that
# batch runs side by side do not compete for it.
echo "netlisting $cell into $outdir/$name"
log=$(mktemp)
trap 'rm -f "$log"' EXIT
status=0
xschem -n -s -q -x -r \
    --tcl 'set undo_type memory; set top_is_subckt 1; set show_infowindow_after_netlist 1; set bespice_listen_port {}' \
    --rcfile "$here/xschemrc" \
    -o "$outdir" -N "$name" "$here/$cell.sch" >"$log" 2>&1 || status=$?

# show the xschem ERC messages
grep -E '^(Warning|Error)' "$log" || true
if [ "$status" -ne 0 ]; then
    echo "netlist.sh: xschem exited with status $status" >&2
    exit 1
fi

# check the netlist
if [ ! -s "$outdir/$name" ]; then
    echo "netlist.sh: xschem wrote no netlist" >&2
    cat "$log" >&2
    exit 1
fi
echo "checking $outdir/$name"
awk -v top="$cell" '
    # join continuation lines
    /^\+/ { line = line " " substr($0, 2); next }
    { if (line != "") check(line); line = $0 }
    END {
        if (line != "") check(line)
        if (!(top in defined)) { print "no .subckt " top; bad = 1 }
        for (cell in used)
            if (!(cell in defined)) { print "no .subckt for " cell; bad = 1 }
        printf "%d subcircuits, %d instances\n", length(defined), instances
        exit bad
    }
    function check(text,    count, token, i, last) {
        if (text ~ /IS MISSING/) { print "missing symbol: " text; bad = 1 }
        count = split(text, token, /[ \t]+/)
        if (tolower(token[1]) == ".subckt") { defined[token[2]] = 1; return }
        if (token[1] !~ /^[xXcCrRmM]/) return
        instances++
        last = ""
        for (i = 2; i <= count; i++) {
            if (token[i] ~ /=/) break
            # an unlabelled net here means a pin that is not connected
            if (token[i] ~ /^net[0-9]+$/) { print "unnamed net " token[i] " on " token[1]; bad = 1 }
            last = token[i]
        }
        if (token[1] ~ /^[xX]/ && last !~ /^sky130_fd_pr__/) used[last] = 1
    }
' "$outdir/$name" || { echo "netlist.sh: $cell netlist failed its checks" >&2; exit 1; }
echo "done"

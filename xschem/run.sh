#!/usr/bin/env bash
# =============================================================================
# run.sh          xschem netlist and power-up run of the KEDRI testbench
# =============================================================================
set -euo pipefail

xschem_dir="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(dirname "$xschem_dir")"

netlist_only=0
if [ "${1:-}" = "--netlist-only" ]; then
    netlist_only=1
    shift
fi
out="${1:-$root/build/xschem}"

fail() { echo "run.sh: $*" >&2; exit 1; }

: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v xschem >/dev/null 2>&1 || fail "xschem is not on PATH"
[ "$netlist_only" = 1 ] || command -v ngspice >/dev/null 2>&1 || fail "ngspice is not on PATH"

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
# xschem exits 0 after a missing symbol or a Tcl error in the rc file, so its
# log is searched and the netlist is read back before anything is simulated.

mkdir -p "$out"
out="$(cd "$out" && pwd)"
netlist="$out/kedri_tb.spice"
xschem_log="$out/kedri_tb.netlist.log"
rm -f "$netlist"

xschem --netlist --spice --no_x --quit --no_readline \
    --rcfile "$xschem_dir/xschemrc" \
    --netlist_path "$out" --netlist_filename kedri_tb.spice \
    "$xschem_dir/kedri_tb.sch" </dev/null >"$xschem_log" 2>&1 \
    || { cat "$xschem_log" >&2; fail "xschem failed on kedri_tb.sch"; }
[ -s "$netlist" ] || { cat "$xschem_log" >&2; fail "xschem wrote no $netlist"; }
if grep -E "Symbol not found|^Error|^Warning" "$xschem_log" >&2; then
    fail "xschem reported the lines above, see $xschem_log"
fi

# -----------------------------------------------------------------------------
# Pin order
# -----------------------------------------------------------------------------
# Every pin of the macro sits on the net of its own name, except vss, which the
# testbench ties to ground.

logical_lines() {
    awk '/^\+/ { line = line " " substr($0, 2); next }
         { if (NR > 1) print line; line = $0 }
         END { if (NR > 0) print line }' "$1"
}

ports="$(logical_lines "$root/cells/kedri.spice" \
    | awk 'tolower($1) == ".subckt" && tolower($2) == "kedri" { $1 = ""; $2 = ""; print; exit }' \
    | xargs)"
[ -n "$ports" ] || fail "no .subckt kedri line in $root/cells/kedri.spice"
expected="$(for port in $ports; do [ "$port" = vss ] && echo 0 || echo "$port"; done | xargs)"

# kedri comes from cells/kedri.spice. A .subckt written by xschem would be an
# empty one, taken from a symbol that lost its spice_sym_def.
if logical_lines "$netlist" | grep -iqE '^\.subckt[[:space:]]+kedri([[:space:]]|$)'; then
    fail "$netlist defines a .subckt kedri of its own"
fi

instances="$(logical_lines "$netlist" | awk 'tolower($1) ~ /^x/ && tolower($NF) == "kedri"')"
count="$(printf '%s' "$instances" | grep -c . || true)"
[ "$count" = 1 ] || fail "$netlist has $count kedri instances, expected exactly 1"
nets="$(echo "$instances" | awk '{ $1 = ""; $NF = ""; print }' | xargs)"
[ "$nets" = "$expected" ] \
    || fail "kedri is instantiated on ($nets), expected ($expected) from the .subckt line"
echo "run.sh: $netlist instantiates kedri on its $(wc -w <<<"$ports") pins in port order"

if [ "$netlist_only" = 1 ]; then
    exit 0
fi

# -----------------------------------------------------------------------------
# Power-up run
# -----------------------------------------------------------------------------

# The project's ngspice setup (hsa compatibility for the kit, one thread) is
# read from .spiceinit in the run folder.
[ -f "$root/spice/spiceinit" ] || fail "no $root/spice/spiceinit"
cp "$root/spice/spiceinit" "$out/.spiceinit"

sim_log="$out/kedri_tb.log"
start=$EPOCHREALTIME
(cd "$out" && ngspice -b kedri_tb.spice) >"$sim_log" 2>&1 \
    || { tail -n 30 "$sim_log" >&2; fail "ngspice failed, see $sim_log"; }
elapsed="$(awk -v start="$start" -v end="$EPOCHREALTIME" 'BEGIN { printf "%.1f", end - start }')"

currents="$(grep -E '^iout_ua = [-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$' "$sim_log" || true)"
[ "$(printf '%s' "$currents" | grep -c .)" = 4 ] \
    || { tail -n 30 "$sim_log" >&2; fail "ngspice did not print four iout_ua lines, see $sim_log"; }
echo "$currents"
echo "run.sh: power-up run took ${elapsed} s"

#!/usr/bin/env bash
# run.sh: the sequencer's bench on the RTL and on the synthesised gate-level netlist.
#
#   tests/seq/run.sh          (from anywhere; works in the project's root)
#
# Synthesises rtl/papcal_seq.sv with syn/papcal_seq.ys, times it with the typical Liberty
# (syn/papcal_seq_sta.tcl, whose SDF gives the gate-level run its cell delays), runs
# tests/seq/tb_papcal_seq.sv on both views with Icarus, and checks that the committed
# cells/papcal_seq.sp is what syn/seq_netlist.tcl makes of this netlist; run by signoff, also that
# the papcal_seq in $SIGNOFF_NETLIST (what its benches simulate) is that netlist.
# Prints one line "failures = N" (the sum) and exits 0 when every step ran to its end;
# a missing tool, a failed synthesis or compile, or a bench that stopped early exits 1.
set -u
cd "$(dirname "$0")/../.." || exit 1
ROOT=$PWD
B=build/seq
mkdir -p "$B"

die() { echo "run.sh: $*" >&2; exit 1; }

for t in iverilog vvp yosys sta tclsh; do
    command -v "$t" >/dev/null || die "$t not found"
done
[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
SC=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
[ -d "$SC" ] || die "no sg13g2_stdcell under $PDK_ROOT"
ln -sf "$SC/lib/sg13g2_stdcell_typ_1p20V_25C.lib" "$B/stdcell_typ.lib"

# ---- synthesis, timing and SDF
yosys -q -l "$B/yosys.log" syn/papcal_seq.ys >/dev/null || die "synthesis failed ($B/yosys.log)"
LIB=$SC/lib/sg13g2_stdcell_typ_1p20V_25C.lib NETLIST=$B/papcal_seq_gl.v SDF=$B/papcal_seq_typ.sdf \
    sta -no_splash -exit syn/papcal_seq_sta.tcl > "$B/sta_typ.log" 2>&1 || die "sta failed ($B/sta_typ.log)"
grep -q '^setup_slack_ns' "$B/sta_typ.log" || die "sta printed no slack ($B/sta_typ.log)"

total=0

# run VIEW VVP: prints the view's tally, adds its failures to total
run() {
    local view=$1 vvp=$2 log=$B/tb_$1.log n c
    vvp -n "$vvp" > "$log" 2>&1
    n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
    c=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$log" | tail -1)
    [ -n "$n" ] && [ -n "$c" ] || die "$view bench did not run to its end ($log)"
    grep '^FAIL' "$log" | head -20
    echo "$view: $c checks, $n failed"
    total=$((total + n))
}

# ---- RTL
iverilog -g2012 -o "$B/tb_rtl.vvp" tests/seq/tb_papcal_seq.sv rtl/papcal_cg.sv rtl/papcal_seq.sv \
    > "$B/iverilog_rtl.log" 2>&1 || { cat "$B/iverilog_rtl.log" >&2; die "RTL compile failed"; }
run rtl "$B/tb_rtl.vvp"

# ---- gate level, typical cell delays (Icarus warns of the kit's timing checks: not used)
iverilog -g2012 -gspecify -DSDF="\"$B/papcal_seq_typ.sdf\"" -o "$B/tb_gates.vvp" \
    tests/seq/tb_papcal_seq.sv "$B/papcal_seq_gl.v" "$SC/verilog/sg13g2_stdcell.v" "$SC/verilog/sg13g2_udp.v" \
    > "$B/iverilog_gates.log" 2>&1 || { grep -iv warning "$B/iverilog_gates.log" >&2; die "gate-level compile failed"; }
run gates "$B/tb_gates.vvp"
if grep -q 'SDF ERROR' "$B/tb_gates.log"; then
    echo "gates: the SDF was not read whole ($B/tb_gates.log)"
    total=$((total + 1))
fi

# ---- the committed SPICE netlist is this synthesis's
tclsh syn/seq_netlist.tcl "$B/papcal_seq_gl.v" "$SC/spice/sg13g2_stdcell.spice" "$B/papcal_seq.sp" >/dev/null \
    || die "seq_netlist.tcl failed"
if cmp -s "$B/papcal_seq.sp" cells/papcal_seq.sp; then
    echo "netlist: cells/papcal_seq.sp is up to date"
else
    echo "netlist: cells/papcal_seq.sp differs from this synthesis (make seq-netlist)"
    total=$((total + 1))
fi

# ---- under signoff: the papcal_seq that its benches simulate ($SIGNOFF_NETLIST) is this synthesis's
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    [ -f "$SIGNOFF_NETLIST" ] || die "SIGNOFF_NETLIST $SIGNOFF_NETLIST is missing"
    sub() { awk '/^\.subckt papcal_seq /,/^\.ends/' "$1"; }
    if [ -n "$(sub "$SIGNOFF_NETLIST")" ] && cmp -s <(sub "$SIGNOFF_NETLIST") <(sub "$B/papcal_seq.sp"); then
        echo "netlist: signoff's papcal_seq is this synthesis"
    else
        echo "netlist: signoff's papcal_seq ($SIGNOFF_NETLIST) is not this synthesis"
        total=$((total + 1))
    fi
fi

echo "failures = $total"
exit 0

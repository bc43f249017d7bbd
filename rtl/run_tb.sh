#!/usr/bin/env bash
# mamcp_ctrl testbench runs
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/rtl_work}

fail() {
    echo "run_tb: $*" >&2
    exit 1
}

# Check the tools and the kit's files
for tool in iverilog vvp yosys; do
    command -v "$tool" > /dev/null || fail "missing tool: $tool"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for file in "$liberty" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
    [ -s "$file" ] || fail "missing file: $file"
done

mkdir -p "$work"
cd "$work"
for name in tb_rtl tb_gates reset_rtl reset_gates; do
    rm -f "$name.vvp" "$name.log" "$name.compile.log"
done
rm -f synth.log cells.log mamcp_ctrl_gates.v

# Synthesise the sequencer to the hd cells
# The lpflow and probe cells are left out, as in the kit's OpenROAD platform.
echo "synthesising rtl/mamcp_ctrl.sv to sky130_fd_sc_hd"
yosys -q -l synth.log -p "
    read_liberty -lib $liberty
    read_slang $root/rtl/mamcp_ctrl.sv
    synth -top mamcp_ctrl -flatten
    dfflibmap -dont_use *lpflow* -dont_use *probe* -liberty $liberty
    abc -dont_use *lpflow* -dont_use *probe* -liberty $liberty
    opt_clean -purge
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    check -assert
    select -assert-none t:\$*
    tee -o cells.log stat -liberty $liberty
    write_verilog -noattr mamcp_ctrl_gates.v
" || fail "synthesis failed, see $work/synth.log"
grep -E '^ +[0-9]+ .*cells$|Chip area' cells.log | sed 's/^ */  /' || true

# Compile and run one simulation, keeping its figure line
simulate() {
    local name=$1 figure=$2
    shift 2
    echo "compiling $name"
    iverilog -g2012 -o "$name.vvp" "$@" > "$name.compile.log" 2>&1 || {
        cat "$name.compile.log" >&2
        fail "compile of $name failed"
    }
    echo "running $name"
    vvp -n "$name.vvp" > "$name.log" 2>&1 || {
        tail -n 20 "$name.log" >&2
        fail "simulation $name failed"
    }
    grep -E '^(FAIL|UNKNOWN)' "$name.log" | head -n 5 | sed 's/^/  /' || true
    grep -E '^(random|filtered|checks|lanes):' "$name.log" | sed 's/^/  /' || true
    [ "$(grep -c "^$figure = [0-9][0-9]*$" "$name.log")" = 1 ] || fail "$name printed no single $figure line"
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)$/\1/p" "$name.log")
    echo "  $name: $value ${figure//_/ }"
}

gates=(-DFUNCTIONAL "-DUNIT_DELAY=#1" mamcp_ctrl_gates.v "$models/primitives.v" "$models/sky130_fd_sc_hd.v")

simulate tb_rtl failures "$root/rtl/mamcp_ctrl_tb.sv" "$root/rtl/mamcp_ctrl.sv"
failures=$value
simulate tb_gates failures "$root/rtl/mamcp_ctrl_tb.sv" "${gates[@]}"
failures=$((failures + value))
simulate reset_rtl unknown_outputs "$root/rtl/mamcp_ctrl_reset_tb.sv" "$root/rtl/mamcp_ctrl_reset_lane.sv" \
    "$root/rtl/mamcp_ctrl.sv"
unknowns=$value
simulate reset_gates unknown_outputs "$root/rtl/mamcp_ctrl_reset_tb.sv" "$root/rtl/mamcp_ctrl_reset_lane.sv" \
    "${gates[@]}"
unknowns=$((unknowns + value))

# Sums over the RTL and the netlist
echo "failures = $failures"
echo "unknown_outputs = $unknowns"

#!/usr/bin/env bash
# sram_seq: the stock ORFS flow (ihp-sg13g2) into WORK, then the routed block's figures; with
# NETLIST, also the block as SPICE (tools/seq_spice.py) into WORK/sram_seq.sp, compared with NETLIST.
# Usage: flow/run.sh WORK [NETLIST]   (prints "name = number" lines; exits non-zero on a failure,
# a figure that can't be read, or a netlist that differs)
set -euo pipefail
[ $# -eq 1 ] || [ $# -eq 2 ] || { echo "usage: flow/run.sh WORK [NETLIST]" >&2; exit 2; }
ROOT=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
WORK=$(cd "$1" && pwd)
THREADS=${SEQ_THREADS:-2}
LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib

# the flow: synthesis to the routed, filled and extracted block
make -C "$WORK" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
  SEQ_ROOT="$ROOT" WORK_HOME="$WORK" NUM_CORES="$THREADS" finish > "$WORK/flow.log" 2>&1 \
  || { echo "flow/run.sh: the ORFS flow failed, see $WORK/flow.log" >&2; tail -20 "$WORK/flow.log" >&2; exit 1; }

RES="$WORK/results/ihp-sg13g2/sram_seq/base"
LOGS="$WORK/logs/ihp-sg13g2/sram_seq/base"
for f in "$RES/6_final.odb" "$RES/6_final.v" "$RES/6_final.spef" "$LOGS/5_2_route.json"; do
  [ -s "$f" ] || { echo "flow/run.sh: missing $f" >&2; exit 1; }
done

# worst slack at each library corner with the SDC's derate, on the extracted block; power at
# 200 MHz at the typical library with an access every four periods; cells and die area
cat > "$WORK/figures.tcl" <<EOF
define_corners slow fast typ
read_liberty -corner slow $LIB/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $LIB/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ  $LIB/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $RES/6_final.odb
read_sdc $ROOT/flow/sram_seq.sdc
set_propagated_clock [all_clocks]
foreach c {slow fast typ} { read_spef -corner \$c $RES/6_final.spef }
foreach c {slow fast} {
  puts "== setup \$c"; report_checks -path_delay max -corner \$c -format slack_only -digits 4
  puts "== hold \$c";  report_checks -path_delay min -corner \$c -format slack_only -digits 4
}
puts "== unconstrained"; check_setup -verbose -unconstrained_endpoints
# activity: CS held high (accesses back to back), WE alternating, A and DIN random once an
# access; the gated clock pulses once every four periods
set_power_activity -input_ports [get_ports {A[*] DIN[*]}] -activity 0.125
set_power_activity -input_ports [get_ports WE] -activity 0.25
set_power_activity -input_ports [get_ports {CS RST_N}] -activity 0
set_power_activity -pins [get_pins -of_objects [get_nets *gclk*]] -activity 0.5 -duty 0.125
puts "== power"; report_power -corner typ
set block [ord::get_db_block]
set n 0
foreach inst [\$block getInsts] { if {![string match "sg13g2_fill*" [[\$inst getMaster] getName]]} { incr n } }
set die [\$block getDieArea]
puts "== cells \$n"
puts "== die [expr {[\$die dx] / 1000.0}] [expr {[\$die dy] / 1000.0}]"
puts "== end"
EOF
openroad -exit -no_init -threads "$THREADS" "$WORK/figures.tcl" > "$WORK/figures.log" 2>&1 \
  || { echo "flow/run.sh: the timing and power report failed, see $WORK/figures.log" >&2; exit 1; }

python3 - "$LOGS/5_2_route.json" "$WORK/figures.log" <<'EOF'
import json, re, sys
metrics = json.load(open(sys.argv[1]))
text = open(sys.argv[2]).read()
def section(name):
    m = re.search(r"^== " + name + r"\n(.*?)(?=^== )", text, flags=re.M | re.S)
    if not m:
        sys.exit(f"flow/run.sh: no '{name}' in {sys.argv[2]}")
    return m.group(1)
key = "detailedroute__route__drc_errors"
if key not in metrics:
    sys.exit(f"flow/run.sh: {key} not in {sys.argv[1]}")
out = [f"route_violations = {int(metrics[key])}"]
for kind in ("setup", "hold"):
    for corner in ("slow", "fast"):
        slacks = re.findall(r"^\S.*\s(-?\d+\.\d+)\s*$", section(f"{kind} {corner}"), flags=re.M)
        if not slacks:
            sys.exit(f"flow/run.sh: no {kind} slack at the {corner} corner")
        out.append(f"{kind}_slack_{corner}_ns = {min(map(float, slacks)):.4f}")
if section("unconstrained").strip():
    sys.exit("flow/run.sh: check_setup is not clean:\n" + section("unconstrained"))
m = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", section("power"), flags=re.M)
if not m:
    sys.exit("flow/run.sh: no total power in the report")
out.append(f"power_typ_200mhz_uw = {float(m.group(1)) * 1e6:.1f}")
cells = re.search(r"^== cells (\d+)", text, flags=re.M)
out.append(f"cells = {int(cells.group(1))}")
dx, dy = map(float, re.search(r"^== die (\S+) (\S+)", text, flags=re.M).groups())
out.append(f"die_area_um2 = {dx * dy:.1f}")
print("\n".join(out))
EOF

# the routed block as SPICE of sg13g2 cells, against the committed netlist
if [ $# -eq 2 ]; then
  python3 "$ROOT/tools/seq_spice.py" "$RES/6_final.v" "$RES/6_final.spef" "$WORK/sram_seq.sp" \
    > "$WORK/seq_spice.log" || { cat "$WORK/seq_spice.log" >&2; exit 1; }
  grep -E '^wire_cap_ff = ' "$WORK/seq_spice.log"
  cmp -s "$WORK/sram_seq.sp" "$2" || {
    echo "flow/run.sh: $2 differs from the flow's result ($WORK/sram_seq.sp); remake it with tools/seq_spice.py" >&2
    diff "$2" "$WORK/sram_seq.sp" | head -20 >&2; exit 1; }
fi

#!/usr/bin/env bash
# sram_seq's logic bench: the self-checking bench around the core model and the reset test, in
# Icarus. Usage: tests/logic/run.sh [WORK] (default $SIGNOFF_DIR); prints bench_failures and
# reset_unknowns; exits non-zero if a compile or a run fails or a figure is missing.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/../.." && pwd)
WORK=${1:-${SIGNOFF_DIR:?give a work folder or set SIGNOFF_DIR}}
mkdir -p "$WORK"
CELLS="$ROOT/tests/logic/sg13g2_cells.sv"
iverilog -g2012 -o "$WORK/tb_seq.vvp" "$ROOT/tests/logic/tb_seq.sv" "$ROOT/rtl/sram_seq.sv" \
  "$CELLS" "$ROOT/model/sram_core_model.sv"
iverilog -g2012 -o "$WORK/tb_seq_reset.vvp" "$ROOT/tests/logic/tb_seq_reset.sv" \
  "$ROOT/rtl/sram_seq.sv" "$CELLS"
vvp -n "$WORK/tb_seq.vvp" +pattern="$ROOT/benches/stim/pattern.txt" > "$WORK/tb_seq.log"
vvp -n "$WORK/tb_seq_reset.vvp" > "$WORK/tb_seq_reset.log"
status=0
for f in "bench_failures:tb_seq" "reset_unknowns:tb_seq_reset"; do
  name=${f%%:*}; log="$WORK/${f##*:}.log"
  line=$(grep -E "^$name = [0-9]+$" "$log" | tail -1) || { echo "no $name in $log" >&2; status=1; continue; }
  echo "$line"
  grep -E "^(FAIL|unknown at|bench:|reset test:)" "$log" | head -20 >&2 || true
done
exit $status

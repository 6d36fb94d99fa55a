#!/bin/sh
set -eu
case "${1:-}" in
    tb)    top=kn_ctrl_tb;       srcs="tests/logic/kn_ctrl_tb.sv rtl/kn_ctrl.sv model/kn_model.sv"; figure=failures ;;
    reset) top=kn_ctrl_reset_tb; srcs="tests/logic/kn_ctrl_reset_tb.sv rtl/kn_ctrl.sv";           figure=unknown_outputs ;;
    *)     echo "usage: $0 tb|reset" >&2; exit 2 ;;
esac
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" $srcs
vvp -n "$out/$top.vvp" > "$out/$top.log"
cat "$out/$top.log"
# a run that stopped early or printed no figure fails
grep -q "^logic_$1 finished" "$out/$top.log" || { echo "$top did not finish" >&2; exit 1; }
grep -Eq "^$figure = [0-9]+$" "$out/$top.log" || { echo "$top printed no $figure" >&2; exit 1; }

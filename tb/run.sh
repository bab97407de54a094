#!/usr/bin/env bash
# ctrl's self-checking bench and reset test under Icarus, from the project's root
set -u

cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work" || exit 1

# Icarus 12 leaves the delayed nets of the kit's $setuphold checks undriven, so the
# clock-gate cell gives x and ctrl never leaves reset
version=$(iverilog -V 2>/dev/null | sed -n 's/^Icarus Verilog version \([0-9][0-9]*\)\..*/\1/p')
if [ -z "$version" ] || [ "$version" -lt 13 ]; then
    echo "Icarus Verilog 13 or later needed, found '${version:-none}'" >&2
    exit 1
fi

total=0
for top in ctrl_tb ctrl_reset_tb; do
    log=$work/$top.log

    if ! iverilog -g2012 -s "$top" -o "$work/$top.vvp" "tb/$top.sv" rtl/ctrl.sv \
            "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" > "$work/$top.compile.log" 2>&1; then
        cat "$work/$top.compile.log" >&2
        echo "$top: compile failed" >&2
        exit 1
    fi

    if ! vvp -n "$work/$top.vvp" > "$log" 2>&1; then
        cat "$log" >&2
        echo "$top: simulation failed" >&2
        exit 1
    fi

    grep '^FAIL ' "$log"

    # the count line is the bench's last word, so a bench that stopped early has none
    count=$(sed -n "s/^$top failures \([0-9][0-9]*\) checks [0-9][0-9]*\$/\1/p" "$log")
    if [ -z "$count" ]; then
        cat "$log" >&2
        echo "$top: no failure count" >&2
        exit 1
    fi
    total=$((total + count))
done

echo "failures = $total"

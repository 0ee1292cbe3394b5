#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="${1:-$root/build/tb_reset}"
rtl="${2:-$root/rtl}"
mkdir -p "$work"

# Icarus needs the package ahead of its users.
[[ -f "$rtl/articl_pkg.sv" ]] || { echo "reset: no articl_pkg.sv in $rtl" >&2; exit 1; }
sources=("$rtl/articl_pkg.sv")
for file in "$rtl"/*.sv; do
  [[ "$file" == */articl_pkg.sv ]] || sources+=("$file")
done

iverilog -g2012 -o "$work/reset_tb.vvp" -s reset_tb "${sources[@]}" "$root/tb/reset/reset_tb.sv"
vvp -n "$work/reset_tb.vvp" | tee "$work/reset.log"
grep -q '^reset_unknowns = [0-9][0-9]*$' "$work/reset.log"

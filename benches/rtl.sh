#!/usr/bin/env bash
# rtl bench: the sequencer (rtl/seq.sv) against the behavioural array (rtl/macro_beh.sv), all 10
# bits, at a 45 % and a 55 % high phase and three seeds each (review R3, R6). Prints the summed
# counts as "name = number"; exits 1 if a simulation does not run or does not report.
set -u
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
iverilog -g2012 -o "$out/rtl_tb.vvp" rtl/seq.sv rtl/macro_beh.sv benches/rtl_tb.sv || { echo "rtl: iverilog failed"; exit 1; }
fail=0; chk=0; runs=0
for duty in 45 55; do
  for seed in 1 2 3; do
    log="$out/rtl_d${duty}_s${seed}.log"
    vvp -n "$out/rtl_tb.vvp" +duty=$duty +seed=$seed +lines=4 > "$log" 2>&1 || { echo "rtl: vvp failed ($log)"; exit 1; }
    f=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
    c=$(sed -n 's/^checked = \([0-9]*\)$/\1/p' "$log")
    [ -n "$f" ] && [ -n "$c" ] || { echo "rtl: no counts in $log"; exit 1; }
    fail=$((fail + f)); chk=$((chk + c)); runs=$((runs + 1))
  done
done
echo "runs = $runs"
echo "checked = $chk"
echo "failures = $fail"

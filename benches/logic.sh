#!/usr/bin/env bash
# The logic's reset test in Icarus and its testbench around the loop model.
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_DIR:?}"
reset_test="$root/build/rtl/reset_test.vvp"
logic_bench="$root/build/bin/logic_bench"
for built in "$reset_test" "$logic_bench"; do
    [ -e "$built" ] || { echo "logic: $built is missing; run make logic" >&2; exit 1; }
done
cd "$SIGNOFF_DIR"

vvp -n "$reset_test" | tee reset_test.log
grep -q '^reset_unknowns = [0-9]' reset_test.log || { echo "logic: the reset test printed no count" >&2; exit 1; }

"$logic_bench" "$root/tests/cases" | tee logic_bench.log
grep -q '^failures = [0-9]' logic_bench.log || { echo "logic: the testbench printed no count" >&2; exit 1; }

#!/bin/bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/decision.sp
cases=$root/tests/cases/decision
work=$root/build/tests/bench
failures=0

command -v ngspice > /dev/null || { echo "FAIL setup: ngspice not found"; exit 1; }
[ -f "$deck" ] || { echo "FAIL setup: missing $deck"; exit 1; }
[ -f "$cases/parser_good.txt" ] && [ -f "$cases/good.spice" ] || { echo "FAIL setup: cases missing in $cases"; exit 1; }

. "$root/tests/bench_lib.sh"

# A crossing that finds no decision, or a drop that finds no fall, is expected.
allowed='^Error: measure  (cross|drop)[0-7]  when|^ meas tran (cross|drop)[0-7] when .* failed!$'
decision_figures() {
    figures "$1" "$allowed" delay_ns correct energy_fj clock_fj
}

# COMPARISON
# correct must match exactly, the other figures within 2%.
compare() {
    local pair name want got
    for pair in $1; do
        name=${pair%%=*}
        want=${pair#*=}
        got=$(sed -n "s/^$name //p" <<< "$2")
        if [ -z "$got" ]; then
            echo "$name missing"
            return
        fi
        if ! awk -v name="$name" -v got="$got" -v want="$want" 'BEGIN {
            if (name == "correct") exit !(got + 0 == want + 0)
            exit !(got + 0 >= want * 0.98 && got + 0 <= want * 1.02) }'; then
            echo "$name = $got, expected $want"
            return
        fi
    done
}

# PARSER SELF-TEST
check_parser decision_figures compare "correct=1 delay_ns=0.754519 energy_fj=287.55 clock_fj=42.405"

# STAND-IN CASES
check_cases decision_figures compare

[ "$failures" -eq 0 ]

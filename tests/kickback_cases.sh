#!/bin/bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/kickback.sp
cases=$root/tests/cases/kickback
limits=$root/signoff/double_tail.limits.toml
work=$root/build/tests/kickback
failures=0

command -v ngspice > /dev/null || { echo "FAIL setup: ngspice not found"; exit 1; }
[ -f "$deck" ] || { echo "FAIL setup: missing $deck"; exit 1; }
[ -f "$cases/parser_good.txt" ] && [ -f "$cases/known_cap.spice" ] || { echo "FAIL setup: cases missing in $cases"; exit 1; }

# LIMIT
limit=$(python3 -c 'import sys, tomllib
rows = [row for row in tomllib.load(open(sys.argv[1], "rb")).get("spec", []) if row.get("name") == "kickback"]
print(rows[0]["max"] if len(rows) == 1 and "max" in rows[0] else "")' "$limits" 2>&1)
if ! [[ $limit =~ ^[0-9]+(\.[0-9]*)?$ ]]; then
    echo "FAIL setup: no kickback limit in $limits: $limit"
    exit 1
fi

. "$root/tests/bench_lib.sh"

# A peak is never negative.
kick_figures() {
    local measured
    measured=$(figures "$1" "" peak_mv) || { echo "$measured"; return 1; }
    if [[ ${measured#peak_mv } == -* ]]; then
        echo "peak_mv is negative: ${measured#peak_mv }"
        return 1
    fi
    echo "$measured"
}

# COMPARISON
# peak_mv within 2% of the case's figure, and on the stated side of the limit.
compare() {
    local expected=$1 got want side
    got=$(sed -n 's/^peak_mv //p' <<< "$2")
    want=$(sed -n 's/.*peak_mv=\([^ ]*\).*/\1/p' <<< "$expected")
    side=$(sed -n 's/.*side=\([a-z]*\).*/\1/p' <<< "$expected")
    if [ -z "$got" ] || [ -z "$want" ]; then
        echo "peak_mv missing"
        return
    fi
    if ! awk -v got="$got" -v want="$want" 'BEGIN { exit !(got + 0 >= want * 0.98 && got + 0 <= want * 1.02) }'; then
        echo "peak_mv = $got, expected $want"
        return
    fi
    case $side in
        "") ;;
        over) awk -v got="$got" -v limit="$limit" 'BEGIN { exit !(got + 0 > limit + 0) }' ||
            echo "peak_mv = $got is not past the $limit mV limit" ;;
        under) awk -v got="$got" -v limit="$limit" 'BEGIN { exit !(got + 0 <= limit + 0) }' ||
            echo "peak_mv = $got is not within the $limit mV limit" ;;
        *) echo "unknown side $side" ;;
    esac
}

# PARSER SELF-TEST
check_parser kick_figures compare "peak_mv=4.400457"

# STAND-IN CASES
check_cases kick_figures compare

[ "$failures" -eq 0 ]

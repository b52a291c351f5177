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

# PARSER
# Prints "name value" for each bench figure, or fails when one is missing, repeated or not a number,
# when ngspice reported an error other than a crossing measure that found no decision.
figures() {
    local log=$1 name count line value error
    error=$(grep -i 'error\|failed' "$log" | grep -v '^Error: measure  cross[0-7]  when\|^ meas tran cross[0-7] when .* failed!$' | head -n 1)
    if [ -n "$error" ]; then
        echo "ngspice error: $error"
        return 1
    fi
    for name in delay_ns correct energy_fj clock_fj; do
        count=$(grep -c "^$name = " "$log")
        if [ "$count" -ne 1 ]; then
            echo "$name printed $count times"
            return 1
        fi
        line=$(grep "^$name = " "$log")
        value=${line#"$name = "}
        if ! [[ $value =~ ^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]]; then
            echo "$name is not a number: $value"
            return 1
        fi
        echo "$name $value"
    done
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

report() {
    if [ -z "$2" ]; then
        echo "pass $1"
    else
        echo "FAIL $1: $2"
        failures=$((failures + 1))
    fi
}

# PARSER SELF-TEST
for log in "$cases"/parser_*.txt; do
    name=$(basename "$log" .txt)
    if [ "$name" = parser_good ]; then
        why=$(figures "$log") && why=$(compare "correct=1 delay_ns=0.754519 energy_fj=287.55 clock_fj=42.405" "$why")
        report "$name" "$why"
    elif why=$(figures "$log"); then
        report "$name" "a bad log was accepted"
    else
        report "$name" ""
    fi
done

# STAND-IN CASES
for cell in "$cases"/*.spice; do
    name=$(basename "$cell" .spice)
    folder=$work/$name
    rm -rf "$folder"
    mkdir -p "$folder"
    expected=$(sed -n 's/^\* expect //p' "$cell")
    if [ -z "$expected" ]; then
        report "$name" "no expect line"
        continue
    fi

    {
        head -n 1 "$deck"
        echo ".param vdd=1.2"
        cat "$cell"
        tail -n +2 "$deck" | grep -v '^\.end\s*$'
        sed -n 's/^\* param /.param /p' "$cell"
        echo ".end"
    } > "$folder/run.sp"
    cp "$root/benches/spiceinit" "$folder/.spiceinit"

    if ! (cd "$folder" && ngspice -b run.sp > run.log 2>&1); then
        report "$name" "ngspice failed, see $folder/run.log"
        continue
    fi
    if ! measured=$(figures "$folder/run.log"); then
        report "$name" "$measured"
        continue
    fi
    report "$name" "$(compare "$expected" "$measured")"
done

[ "$failures" -eq 0 ]

#!/bin/bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/offset.sp
cases=$root/tests/cases/offset
netlist=$root/build/netlist/double_tail.spice
library=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined/sky130.lib.spice
work=$root/build/tests/offset
failures=0

command -v ngspice > /dev/null || { echo "FAIL setup: ngspice not found"; exit 1; }
[ -f "$deck" ] || { echo "FAIL setup: missing $deck"; exit 1; }
[ -f "$cases/parser_good.txt" ] && [ -f "$cases/inside_29mv.spice" ] || { echo "FAIL setup: cases missing in $cases"; exit 1; }

. "$root/tests/bench_lib.sh"

offset_figures() {
    figures "$1" "" vos_mv hysteresis_mv bracket_uv
}

# A failed search prints no figure, reports an ngspice error and exits non-zero. Each of the
# case's "* says" messages must be in the log no later than its first error line, so that an
# unrelated error, printed before the message or instead of it, fails the case.
refused() {
    local log=$1 status=$2 says=$3 first error text at
    if [ "$status" -eq 0 ]; then
        echo "ngspice exited 0"
        return
    fi
    if grep -q '^vos_mv = \|^hysteresis_mv = ' "$log"; then
        echo "a figure was printed: $(grep '^vos_mv = \|^hysteresis_mv = ' "$log" | head -n 1)"
        return
    fi
    if ! grep -qi '^error' "$log"; then
        echo "no ngspice error in the log"
        return
    fi
    first=$(grep -n -i -m 1 'error\|failed\|aborted\|too small' "$log" | cut -d: -f1)
    error=$(sed -n "${first}p" "$log")
    while IFS= read -r text; do
        at=$(grep -n -F -m 1 -- "$text" "$log" | cut -d: -f1)
        if [ -z "$at" ]; then
            echo "'$text' is not in the log, whose first error line is '$error'"
            return
        fi
        if [ "$at" -gt "$first" ]; then
            echo "'$text' comes after the error line '$error'"
            return
        fi
    done <<< "$says"
}

# COMPARISON
# Every expected figure within the case's tolerance, in the figure's own unit.
compare() {
    local pair name want got
    for pair in $1; do
        name=${pair%%=*}
        want=${pair#*=}
        got=$(sed -n "s/^$name //p" <<< "$3")
        if [ -z "$got" ]; then
            echo "$name missing"
            return
        fi
        if ! awk -v got="$got" -v want="$want" -v within="$2" 'BEGIN {
            exit !(got - want <= within && want - got <= within) }'; then
            echo "$name = $got, expected $want within $2"
            return
        fi
    done
}

# PARSER SELF-TEST
check_parser offset_figures compare "vos_mv=28.9966 hysteresis_mv=0 bracket_uv=14.6484" 0.0001

# CASES
# Stand-ins replace the cell. A case marked "cell schematic" wraps the schematic netlist,
# renamed double_tail_schematic, and runs it at tt with the kit's models and no mismatch.
for cell in "$cases"/*.spice; do
    name=$(basename "$cell" .spice)
    folder=$work/$name
    expected=$(sed -n 's/^\* expect //p' "$cell")
    within=$(sed -n 's/^\* within //p' "$cell")
    says=$(sed -n 's/^\* says //p' "$cell")
    if [ -z "$expected" ] || { [ "$expected" != fail ] && [ -z "$within" ]; }; then
        report "$name" "no expect or within line"
        continue
    elif [ "$expected" = fail ] && [ -z "$says" ]; then
        report "$name" "no says line"
        continue
    elif [ "$expected" != fail ] && [ -n "$says" ]; then
        report "$name" "a says line in a case that must pass"
        continue
    fi

    preamble=""
    if grep -q '^\* cell schematic$' "$cell"; then
        [ -f "$library" ] || { report "$name" "missing $library"; continue; }
        [ "$(grep -c '^\.subckt double_tail ' "$netlist" 2> /dev/null)" = 1 ] || { report "$name" "no double_tail in $netlist"; continue; }
        preamble=$work/$name.preamble
        mkdir -p "$work"
        {
            echo ".lib $library tt"
            sed 's/^\.subckt double_tail /.subckt double_tail_schematic /; s/^\.ends double_tail$/.ends double_tail_schematic/' "$netlist"
        } > "$preamble"
    fi
    run_case "$cell" "$folder" "$preamble"
    status=$?
    if [ "$expected" = fail ]; then
        report "$name" "$(refused "$folder/run.log" $status "$says")"
        continue
    fi
    if [ $status -ne 0 ]; then
        report "$name" "ngspice failed, see $folder/run.log"
        continue
    fi
    if ! measured=$(offset_figures "$folder/run.log"); then
        report "$name" "$measured"
        continue
    fi
    report "$name" "$(compare "$expected" "$within" "$measured")"
done

[ "$failures" -eq 0 ]

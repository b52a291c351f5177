#!/usr/bin/env bash
# A test named in tests/misses is a listed miss: it runs and is printed but
# does not fail, and it fails once it passes.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
cells=("$@")
out=build/test
rm -rf "$out"
mkdir -p "$out"
python_exe=${PYTHON_EXE:-/opt/eda/bin/python3}
magic_run=(magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")

passed=0
failed=0
missed=0
listed() {
    grep -Eq "^$1[[:space:]]" tests/misses
}
run() {
    local name=$1
    shift
    if "$@" >"$out/$name.log" 2>&1; then
        if listed "$name"; then
            echo "FAIL $name: passes but is still listed in tests/misses"
            failed=$((failed + 1))
        else
            echo "pass $name"
            passed=$((passed + 1))
        fi
    elif listed "$name"; then
        echo "miss $name (listed in tests/misses; log $out/$name.log)"
        missed=$((missed + 1))
    else
        echo "FAIL $name (log $out/$name.log)"
        tail -n 15 "$out/$name.log" | sed 's/^/    /'
        failed=$((failed + 1))
    fi
}

# leaves, with two planted defects that must be found
leaves() {
    HACORA_ROOT=$root "${magic_run[@]}" tests/leaf_drc.tcl </dev/null && grep -q '^leaves checked: [1-9]' "$out/leaves.log"
}
leaves_defects() {
    local log
    log=$(HACORA_LEAVES=$root/tests/cases/leaves HACORA_ROOT=$root "${magic_run[@]}" tests/leaf_drc.tcl </dev/null 2>&1)
    echo "$log" | grep -E '^(pass|FAIL)|^leaves checked'
    echo "$log" | grep -q '^FAIL tail_n_no_gate_pin: no pin g' &&
        echo "$log" | grep -q '^FAIL tail_n_poly_spacing: .*(poly.4)' &&
        echo "$log" | grep -q '^leaves checked: 2, failed: 2'
}

# sign-off: OPEN (every failure pending) or PASS
sign() {
    local cell=$1 status
    signoff run "signoff/$cell.toml"
    status=$?
    [ $status -eq 0 ] || return 1
    tail -n 1 "$out/signoff_$cell.log" | grep -Eq '^SIGNOFF (PASS|OPEN) '
}

# TESTS
run netlist tclsh tests/netlist_test.tcl
run plan tclsh tests/plan_test.tcl
run wiring tclsh tests/wiring_test.tcl
run layout_check "$python_exe" tests/layout_check_test.py
run spec tclsh tests/spec_test.tcl
run tables tclsh tests/tables_test.tcl
run leaves leaves
run leaves_defects leaves_defects
run bench_cases bash tests/bench_cases.sh
run kickback_cases bash tests/kickback_cases.sh
run offset_cases bash tests/offset_cases.sh
run mc_report python3 tests/mc_report_test.py
run noise tclsh tests/noise_test.tcl
run clock_energy bash tests/clock_energy.sh

# SIGN-OFF
for cell in "${cells[@]}"; do
    run "signoff_$cell" sign "$cell"
    grep -E '^(PASS|FAIL|ERROR|OPEN|N/A) |^SIGNOFF|^figures:' "$out/signoff_$cell.log" | sed 's/^/    /'
done

# after sign-off, whose tt noise run it repeats and whose extracted netlist
# the wiring estimate and the symmetry check read
run noise_repeat bash tests/noise_repeat.sh
for cell in "${cells[@]}"; do
    run "wiring_$cell" tclsh tests/wiring_cell.tcl "$cell"
    run "layout_symmetry_$cell" "$python_exe" scripts/check_layout.py symmetry \
        "build/signoff/$cell/netlists/$cell.spice" --design "designs/$cell.tcl"
done

echo "listed misses: $missed"
echo "$passed passed, $failed failed" | tee "$out/summary"
[ $failed -eq 0 ]

#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
cells=("$@")
out=build/test
rm -rf "$out"
mkdir -p "$out"
python_exe=${PYTHON_EXE:-/opt/eda/bin/python3}

passed=0
failed=0
missed=0

# A test named in tests/misses runs and is printed but does not fail while it
# fails, and fails once it passes.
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

# leaf pins and pitch, and four defective leaves that must each be refused
leaves_defects() {
    local log
    log=$(tclsh tests/leaf_pins.tcl tests/cases/leaves 2>&1)
    echo "$log"
    grep -q '^FAIL tail_n_no_gate_pin: no pin g$' <<< "$log" &&
        grep -q '^FAIL finger_off_pitch: contact centres 0.640 um apart, pitch is 0.63$' <<< "$log" &&
        grep -q "^FAIL garbled_label: unparsed label line" <<< "$log" &&
        grep -q '^FAIL other_scale: not at magscale 1 2$' <<< "$log" &&
        grep -q '^leaves checked: 4, failed: 4$' <<< "$log"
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
run ngspice tclsh tests/ngspice_test.tcl
run leaves tclsh tests/leaf_pins.tcl
run leaves_defects leaves_defects
run bench_cases bash tests/bench_cases.sh
run kickback_cases bash tests/kickback_cases.sh
run offset_cases bash tests/offset_cases.sh
run mc_report python3 tests/mc_report_test.py
run crossings python3 tests/crossings_test.py
run noise tclsh tests/noise_test.tcl
run noise_static make -s noise-static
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
        "build/signoff/$cell/netlists/$cell.spice" --design "designs/$cell.tcl" --without "total outn/outp"
    run "layout_symmetry_${cell}_outputs" "$python_exe" scripts/check_layout.py symmetry \
        "build/signoff/$cell/netlists/$cell.spice" --design "designs/$cell.tcl" --only "total outn/outp"
done

echo "listed misses: $missed"
echo "$passed passed, $failed failed" | tee "$out/summary"
[ $failed -eq 0 ]

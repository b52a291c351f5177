#!/bin/bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=${1:-$root/build/netlist/double_tail.spice}
deck=$root/benches/decision.sp
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
models=$kit/continuous/models_fet.spice
work=$root/build/tests/clock_energy
vdd=1.2

fail() {
    echo "FAIL clock_energy: $1"
    exit 1
}

for file in "$netlist" "$deck" "$models" "$kit/sky130.lib.spice" "$kit/continuous/parameters_fet_tt.spice"; do
    [ -f "$file" ] || fail "missing $file"
done
command -v ngspice > /dev/null || fail "ngspice not found"
grep -q '^\.param sw_tox_lv_corner = {4.148e-09+corner_factor\*0.0}$' "$kit/continuous/parameters_fet_tt.spice" ||
    fail "sw_tox_lv_corner at tt is not the nominal oxide"

# MODEL PARAMETERS
# Cox = epsrox*eps0/toxe and the overlap cgso + cgdo, from every bin of nfet_01v8_lvt and pfet_01v8_lvt
# in the kit's continuous models, which must all agree. The kit divides cgso and cgdo by
# sw_func_tox_lv_ratio, which is 1 at tt because sw_tox_lv_corner there is the nominal oxide.
parameter() {
    local device=$1 name=$2 values
    values=$(awk -v start=".subckt  sky130_fd_pr__${device}" -v stop=".ends sky130_fd_pr__${device}" \
        '$0 ~ "^" start " " {inside = 1} index($0, stop) == 1 {inside = 0} inside' "$models" |
        grep -o "[ +]$name = [^ ]*" | sed "s/.*= //; s/^{//; s/\/sw_func_tox_lv_ratio}$//" | sort -u)
    if [ "$(wc -w <<< "$values")" -ne 1 ] || ! [[ $values =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
        echo "$device $name: '$values'" >&2
        return 1
    fi
    echo "$values"
}

declare -A toxe epsrox cgso cgdo
for device in nfet_01v8_lvt pfet_01v8_lvt; do
    toxe[$device]=$(parameter $device toxe) || fail "toxe of $device not read"
    epsrox[$device]=$(parameter $device epsrox) || fail "epsrox of $device not read"
    cgso[$device]=$(parameter $device cgso) || fail "cgso of $device not read"
    cgdo[$device]=$(parameter $device cgdo) || fail "cgdo of $device not read"
done

# GATE CAPACITANCE ON CLK
# C = sum of W*L*Cox + W*(cgso + cgdo) over the devices whose gate is clk, compared with clock_fj as C*vdd^2.
# Sizes are in um (the kit sets scale=1e-6). Diffusion sizes do not touch the gate; any other
# parameter on a clock device (m, nf, mult) stops the check.
devices=0
hand_ff=0
while read -r name drain gate source body model rest; do
    [ "$gate" = clk ] || continue
    device=${model#sky130_fd_pr__}
    [ -n "${toxe[$device]:-}" ] || fail "$name: no hand model for $model"
    width=$(sed -n 's/.*\bw=\([0-9.]*\).*/\1/p' <<< "$rest")
    length=$(sed -n 's/.*\bl=\([0-9.]*\).*/\1/p' <<< "$rest")
    [ -n "$width" ] && [ -n "$length" ] || fail "$name: no w or l in '$rest'"
    [ "$(sed -E 's/\b(w|l|ad|as|pd|ps)=[0-9.]+//g' <<< "$rest" | tr -d ' ')" = "" ] || fail "$name: unexpected parameters in '$rest'"
    hand_ff=$(awk -v sum=$hand_ff -v w=$width -v l=$length -v toxe=${toxe[$device]} -v epsrox=${epsrox[$device]} \
        -v cgso=${cgso[$device]} -v cgdo=${cgdo[$device]} \
        'BEGIN { printf "%.6f", sum + 1e15 * (w * l * 1e-12 * epsrox * 8.8541878e-12 / toxe + w * 1e-6 * (cgso + cgdo)) }')
    devices=$((devices + 1))
done < <(grep -i '^x' "$netlist")
[ "$devices" -gt 0 ] || fail "no device gated by clk in $netlist"

# BENCH AT TT
rm -rf "$work"
mkdir -p "$work"
{
    head -n 1 "$deck"
    echo ".lib $kit/sky130.lib.spice tt"
    echo ".param vdd=$vdd"
    cat "$netlist"
    tail -n +2 "$deck"
} > "$work/run.sp"
cp "$root/benches/spiceinit" "$work/.spiceinit"
(cd "$work" && ngspice -b run.sp > run.log 2>&1) || fail "ngspice failed, see $work/run.log"

# The bench leaves the measures that signoff's may_fail lists failed in a good run (a cycle that
# never falls back through vdd/2), so only their own lines are let through.
may_fail=$(python3 -c 'import sys, tomllib
benches = [bench for bench in tomllib.load(open(sys.argv[1], "rb"))["bench"] if bench["name"] == "decision"]
print("|".join(benches[0]["may_fail"]) if len(benches) == 1 and benches[0].get("may_fail") else "")' \
    "$root/signoff/double_tail.toml") || fail "may_fail of the decision bench not read"
[ -n "$may_fail" ] || fail "no may_fail list for the decision bench in signoff/double_tail.toml"
unexpected=$(grep -i 'error\|failed' "$work/run.log" |
    grep -Ev "^Error: measure +($may_fail) +when\(WHEN\) : out of interval$|^ meas tran ($may_fail) when .* failed!$")
[ -z "$unexpected" ] || { echo "$unexpected"; fail "ngspice reported an error, see $work/run.log"; }
[ "$(grep -c '^clock_fj = ' "$work/run.log")" -eq 1 ] || fail "clock_fj not printed once"
bench_fj=$(sed -n 's/^clock_fj = //p' "$work/run.log")
[[ $bench_fj =~ ^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] || fail "clock_fj is not a number: $bench_fj"

# COMPARISON
awk -v c=$hand_ff -v vdd=$vdd -v bench=$bench_fj -v devices=$devices 'BEGIN {
    hand = c * vdd * vdd
    printf "hand: %d devices on clk, C = %.2f fF, C*vdd^2 = %.2f fJ\n", devices, c, hand
    printf "bench: clock_fj = %.2f fJ at tt, ratio %.3f\n", bench, bench / hand
    if (bench < 0.9 * hand || bench > 1.1 * hand) { print "FAIL clock_energy: not within 10%"; exit 1 }
    print "pass clock_energy"
}'

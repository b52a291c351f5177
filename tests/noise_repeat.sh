#!/bin/bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
runs=$root/build/signoff/double_tail/spec/noise
work=$root/build/tests/noise_repeat

fail() {
    echo "FAIL noise_repeat: $1"
    exit 1
}

folders=("$runs"/tt_*)
[ ${#folders[@]} -eq 1 ] && [ -d "${folders[0]}" ] || fail "expected one tt run under $runs, found ${folders[*]}"
folder=${folders[0]}
for file in header.spice cells.spice command.log; do
    [ -r "$folder/$file" ] || fail "missing $folder/$file"
done

# CONDITIONS OF THE SIGN-OFF RUN
parameter() {
    local value
    value=$(sed -n "s/^\.param $1=\(\S*\)\s*$/\1/p" "$folder/header.spice")
    [ "$(wc -l <<< "$value")" -eq 1 ] && [ -n "$value" ] || fail "no single .param $1 in $folder/header.spice"
    echo "$value"
}
temperature=$(sed -n 's/^\.temp \(\S*\)\s*$/\1/p' "$folder/header.spice")
[ -n "$temperature" ] || fail "no .temp in $folder/header.spice"
vdd=$(parameter vdd) || exit 1
vicm=$(parameter vicm) || exit 1
fclk=$(parameter fclk) || exit 1
cload=$(parameter cload) || exit 1

first=$(grep -c '^sigma_mv = ' "$folder/command.log")
[ "$first" -eq 1 ] || fail "sign-off's tt run printed sigma_mv $first times"
first=$(grep '^sigma_mv = ' "$folder/command.log")

# SECOND RUN
# The same inputs as sign-off's tt run must give sigma_mv digit for digit.
rm -rf "$work"
mkdir -p "$work"
SIGNOFF_DIR=$work SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
    SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temperature SIGNOFF_VICM=$vicm SIGNOFF_FCLK=$fclk SIGNOFF_CLOAD=$cload \
    tclsh "$root/bin/hacora" noise double_tail > "$work/command.log" 2>&1 || fail "the second run failed, see $work/command.log"
second=$(grep '^sigma_mv = ' "$work/command.log")
echo "sign-off run: $first"
echo "second run:   $second"
[ "$first" = "$second" ] || fail "the two runs differ"
echo "pass noise_repeat"

report() {
    if [ -z "$2" ]; then
        echo "pass $1"
    else
        echo "FAIL $1: $2"
        failures=$((failures + 1))
    fi
}

# FIGURES
# figures LOG ALLOWED NAME...: prints "name value" for each figure, or fails on an ngspice
# error, failed measure, aborted run or too small a time step whose line does not match the
# extended pattern ALLOWED (empty for none), and on a figure missing, repeated or not a number.
figures() {
    local log=$1 allowed=$2 name count line value error
    shift 2
    error=$(grep -i 'error\|failed\|aborted\|too small' "$log")
    if [ -n "$allowed" ]; then
        error=$(grep -Ev "$allowed" <<< "$error")
    fi
    error=$(head -n 1 <<< "$error")
    if [ -n "$error" ]; then
        echo "ngspice error: $error"
        return 1
    fi
    for name in "$@"; do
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

# STAND-IN RUN
# run_case CELL FOLDER [PREAMBLE]: the deck's title, the preamble, vdd, the stand-in cell, the
# deck's body and the cell's "* param" lines, run by ngspice in FOLDER with the kit's
# compatibility mode. Returns ngspice's status.
run_case() {
    local cell=$1 folder=$2 preamble=${3:-}
    rm -rf "$folder"
    mkdir -p "$folder"
    {
        head -n 1 "$deck"
        [ -z "$preamble" ] || cat "$preamble"
        echo ".param vdd=1.2"
        cat "$cell"
        tail -n +2 "$deck" | grep -v '^\.end\s*$'
        sed -n 's/^\* param /.param /p' "$cell"
        echo ".end"
    } > "$folder/run.sp"
    cp "$root/benches/spiceinit" "$folder/.spiceinit"
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1)
}

# PARSER SELF-TEST
# check_parser PARSER COMPARE...: PARSER must accept parser_good.txt, whose figures COMPARE
# (given them as its last argument) must pass, and refuse every other parser_*.txt with the
# message of its "* says" line as the last line it prints. The parser reads the case without
# its leading "*" lines, so that a comment holding "error" or "failed" cannot stand in for an
# error of the log.
check_parser() {
    local parser=$1 case name log says why
    shift
    mkdir -p "$work/parser"
    for case in "$cases"/parser_*.txt; do
        name=$(basename "$case" .txt)
        log=$work/parser/$name.log
        awk 'body || !/^\*/ { body = 1; print }' "$case" > "$log"
        says=$(sed -n '/^\*/!q; s/^\* says //p' "$case")
        if [ "$name" = parser_good ]; then
            why=$($parser "$log") && why=$("$@" "$why")
            report "$name" "$why"
        elif [ -z "$says" ]; then
            report "$name" "no says line"
        elif why=$($parser "$log"); then
            report "$name" "a bad log was accepted"
        elif [ "$(tail -n 1 <<< "$why")" != "$says" ]; then
            report "$name" "refused with '$(tail -n 1 <<< "$why")' where '$says' was expected"
        else
            report "$name" ""
        fi
    done
}

# STAND-IN CASES
# check_cases PARSER COMPARE: every cell in the cases folder runs in its own folder under work,
# and COMPARE gets its "* expect" line and the figures that PARSER read.
check_cases() {
    local parser=$1 compare=$2 cell name folder expected measured
    for cell in "$cases"/*.spice; do
        name=$(basename "$cell" .spice)
        folder=$work/$name
        expected=$(sed -n 's/^\* expect //p' "$cell")
        if [ -z "$expected" ]; then
            report "$name" "no expect line"
            continue
        fi
        if ! run_case "$cell" "$folder"; then
            report "$name" "ngspice failed, see $folder/run.log"
            continue
        fi
        if ! measured=$($parser "$folder/run.log"); then
            report "$name" "$measured"
            continue
        fi
        report "$name" "$($compare "$expected" "$measured")"
    done
}

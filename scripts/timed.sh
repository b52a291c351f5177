#!/usr/bin/env bash
set -u
label=$1
shift
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)
# times runs in this shell only when not in a command substitution
record=$(mktemp)
times >"$record"
children=$(tail -n 1 "$record")
rm -f "$record"
awk -v label="$label" -v start="$start" -v end="$end" -v children="$children" '
function seconds(text,   parts) {
    split(text, parts, /[ms]/)
    return parts[1] * 60 + parts[2]
}
BEGIN {
    split(children, field, " ")
    printf "%s: %.1f s wall, %.1f processor seconds\n", label, end - start, seconds(field[1]) + seconds(field[2])
}'
exit $status

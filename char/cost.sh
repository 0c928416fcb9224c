#!/bin/bash
# bash char/cost.sh KIND TARGET COMMAND...
# the cost file is build/char/cost/TARGET.cost with TARGET's build/ prefix dropped, and a job that
# fails leaves none

if [ $# -lt 3 ]; then
    echo "usage: bash char/cost.sh KIND TARGET COMMAND..." >&2
    exit 2
fi
kind=$1
target=$2
shift 2
record=build/char/cost/${target#build/}.cost

mkdir -p "$(dirname "$record")" || exit 1
rm -f "$record" "$record.time"

# the job's own stderr goes to the caller through descriptor 4, and only the timing to the file
TIMEFORMAT='%3U %3S'
LC_NUMERIC=C
{ time "$@" 2>&4 4>&-; } 4>&2 2> "$record.time"
status=$?
if [ $status -ne 0 ]; then
    rm -f "$record.time"
    exit $status
fi

read -r user system < "$record.time"
rm -f "$record.time"
if ! [[ $user =~ ^[0-9]+\.[0-9]{3}$ && $system =~ ^[0-9]+\.[0-9]{3}$ ]]; then
    echo "cost: cannot read the CPU time '$user $system' of $target" >&2
    exit 1
fi
milliseconds=$(( 10#${user/./} + 10#${system/./} ))
printf 'kind = %s\ncore_seconds = %d.%03d\n' "$kind" $(( milliseconds / 1000 )) $(( milliseconds % 1000 )) > "$record.part" \
    && mv "$record.part" "$record"

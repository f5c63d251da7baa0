#!/usr/bin/env bash
# One command bench with its log on the terminal

if [ $# -lt 4 ]; then
    echo "usage: $0 CONFIG BENCH CORNERS OUT [SIGNOFF_SIM_OPTIONS...]" >&2
    exit 2
fi
config=$1
bench=$2
corners=$3
out=$4
shift 4

# List the logs, one for each corner
logs=()
for corner in ${corners//,/ }; do
    logs+=("$out/spec/$bench/$corner/command.log")
done

# Remove the last run's logs, so that the follower never prints them
# before signoff empties the folder.
rm -f -- "${logs[@]}"

# Start signoff in the background
# Its lines are kept for the end, so that they never mix with the log. A
# background job ignores SIGINT, so the trap passes an interrupt on to signoff
# as SIGTERM, which stops its bench too.
command=(signoff sim "$config" "$bench" --corner "$corners" --out "$out" "$@")
lines=$(mktemp)
echo "${command[*]}"
"${command[@]}" >"$lines" 2>&1 &
pid=$!
trap 'kill -TERM "$pid" 2>/dev/null' INT TERM HUP

# Follow the logs until signoff ends
# A trapped signal cuts a wait short, so wait again until the follower is gone.
echo "following ${logs[*]}"
tail -n +1 -F --pid="$pid" -- "${logs[@]}" 2>/dev/null &
follower=$!
while kill -0 "$follower" 2>/dev/null; do
    wait "$follower"
done
wait "$pid"
status=$?

# Print signoff's own lines
echo "signoff ended with exit code $status"
cat -- "$lines"
rm -f -- "$lines"
exit "$status"

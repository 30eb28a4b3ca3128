#!/usr/bin/env bash
# Time .ci/run on a clean clone of HEAD, pinned to two cores, for the budget report
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)
cores=${CI_CORES:-0,1}
shared=${CI_SHARED:?name the folder that CI finds beside the clone as CI_SHARED}

# Clone beside a copy of the shared folder, as CI lays them out
work=$(mktemp -d /tmp/lacet-ci.XXXXXX)
git clone -q "$root" "$work/main"
cp -r "$shared" "$work/shared"
commit=$(git -C "$work/main" rev-parse --short HEAD)
mkdir -p "$work/home"

echo "timing .ci/run of $commit on cores $cores in $work"
start=$(date +%s)
status=0
( cd "$work/main" && HOME="$work/home" CI=true taskset -c "$cores" bash .ci/run ) \
    > "$work/ci.log" 2>&1 < /dev/null || status=$?
seconds=$(( $(date +%s) - start ))
last=$(tail -n 1 "$work/ci.log")
echo "exit $status after $seconds s: $last"

# Record the run for lacet report budget
file=doc/reports/ci-time.tsv
[ -f "$file" ] || printf 'commit\tcores\texit\tseconds\tlast line\n' > "$file"
printf '%s\t%s\t%s\t%s\t%s\n' "$commit" "$cores" "$status" "$seconds" "$last" >> "$file"
echo "log kept in $work/ci.log"

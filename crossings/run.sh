#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

# crossings/run.sh [--schematic]: the drawn blocks' extracted netlists, or their schematics
config=crossings/lna.toml
view=extracted
[ "${1:-}" = "--schematic" ] && view=schematic
out=build/crossings/$view
corners="ss_cold_low ff_hot_low ff_hot_high ss_hot_low ff_cold_high ff_hot_low_1v98"
benches="gain noise sparam startup bias_points powerdown tran steer_a steer_b steer_c"
ramp_corners="ss_cold_ramp_100n ss_cold_ramp_1m ff_cold_ramp_100n ff_cold_ramp_1m"
# the noise figure's worst crossing, with 30 fixed-seed mismatch samples
noise_corner=ss_hot_low

signoff validate "$config" || exit 1
rm -rf "$out"
mkdir -p "$out"

# one run folder a job, JOBS jobs at a time (default 2); the long runs first
jobs() {
    for corner in $ramp_corners; do echo "$corner startup"; done
    for corner in $corners; do echo "$corner tran"; done
    echo "$noise_corner noise_mismatch"
    for corner in $corners; do
        for bench in $benches; do [ "$bench" = tran ] || echo "$corner $bench"; done
    done
}

one() {
    local corner=$1 bench=$2 run=$out/$1.$2 start=$SECONDS samples=0
    [ "$bench" = noise_mismatch ] && bench=noise samples=30
    signoff sim "$config" "$bench" --corner "$corner" --samples $samples -j 1 --out "$run" $flag > "$run.log" 2>&1
    local code=$?
    echo "$code $((SECONDS - start))" > "$run.status"
}
export -f one
flag=""
[ "$view" = schematic ] && flag=--schematic
export config out flag

jobs | xargs -P "${JOBS:-2}" -L 1 bash -c 'one "$0" "$1"'

# summary in run order
status=0
while read -r corner bench; do
    read -r code seconds < "$out/$corner.$bench.status"
    echo "$corner $bench: exit $code, ${seconds} s"
    grep -E "^(${bench%_mismatch} $corner( mismatch)?:|row )" "$out/$corner.$bench.log" | sed 's/^/  /'
    [ "$code" -eq 0 ] || status=1
done < <(jobs)
exit $status

#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/records/crossings
rm -rf "$out"
mkdir -p "$out"

# name, corner, moved value
crossings=(
    "slow_cold ss_3v0_m40c -"
    "fast_hot_3v0 ff_3v6_125c vdd=3.0"
    "typical_125c tt_3v3_27c temp=125"
    "slow_125c ss_3v0_m40c temp=125"
    "fast_m40c_3v6 ff_3v6_125c temp=-40"
    "slow_m40c_3v6 ss_3v0_m40c vdd=3.6"
    "slow_fast_passives ss_3v0_m40c_bcs -"
    "fast_slow_passives ff_3v6_125c_wcs -"
)

# bench, its own setting and flag: the reference, the signal path and the
# headroom of its devices, the compensation at both load ends, the whole
benches=(
    "startup tramp=1u -"
    "drive - -"
    "headroom - --schematic"
    "loop cload=2p,20p -"
    "iq - -"
)

table="$out/table.md"
{
    echo "| Crossing | Run | Figures |"
    echo "|---|---|---|"
} > "$table"
status=0
for crossing in "${crossings[@]}"; do
    read -r name corner moved <<< "$crossing"
    for entry in "${benches[@]}"; do
        read -r bench setting flag <<< "$entry"
        arguments=(--corner "$corner" --samples 0 --out "$out/$name.$bench")
        [ "$moved" = - ] || arguments+=(--at "$moved")
        [ "$setting" = - ] || arguments+=(--at "$setting")
        [ "$flag" = - ] || arguments+=("$flag")
        log="$out/$name.$bench.log"
        # a missed row is read from the log below, so only the figures decide
        signoff sim records/records.toml "$bench" "${arguments[@]}" > "$log" 2>&1 || true
        found=0
        for run in "$out/$name.$bench"/spec/"$bench"/*/; do
            [ -d "$run" ] || continue
            figures=$(cat "$run"run.log "$run"post.log 2>/dev/null \
                | grep -E '^[a-z0-9_]+ *= *[-+0-9.eE]+ *$' | sed 's/ *= */=/' | paste -sd' ' || true)
            if [ -n "$figures" ]; then
                echo "| $name | $bench $(basename "$run") | $figures |" >> "$table"
            else
                echo "| $name | $bench $(basename "$run") | no figures, see $log |" >> "$table"
                status=1
            fi
            found=1
        done
        if [ "$found" = 0 ]; then
            echo "| $name | $bench $corner | no figures, see $log |" >> "$table"
            status=1
        fi
        grep "^row .*missed" "$log" | sed "s/^/$name: /" >> "$out/missed.txt" || true
    done
done
touch "$out/missed.txt"
{
    echo
    echo "Rows missed at the crossings, held to the corner's limits:"
    echo
    sed 's/^/    /' "$out/missed.txt"
} >> "$table"
cat "$table"
exit "$status"

#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/records
mkdir -p "$out"

# maxstep and reltol divided by ten
sed -e 's#^.include ../ip/#.include ../../ip/#' -e 's/reltol=1e-5/reltol=1e-6/' -e 's/^tran 0.1u 7m 0 0.2u$/tran 0.1u 7m 0 0.02u/' \
    benches/thd.sp > "$out/thd_fine.sp"
if cmp -s benches/thd.sp "$out/thd_fine.sp" || [ "$(diff benches/thd.sp "$out/thd_fine.sp" | grep -c '^>')" != 3 ]; then
    echo "the thd deck no longer has the include, reltol and maxstep lines that this run edits" >&2
    exit 1
fi
signoff sim records/records.toml thd thd_fine --corner tt_3v3_27c,ss_3v0_m40c,ff_3v6_125c \
    --out "$out/thd_fine" | tee "$out/thd_fine.log"

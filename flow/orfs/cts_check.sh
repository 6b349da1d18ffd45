#!/usr/bin/env bash
# The clock tree's buffers as the platform states them: OpenROAD's CTS log
# (4_1_cts.log) must name as its root buffer (CTS-0050) the strongest of the
# platform's clock buffers (THM_CTS_BUFS in cells.mk, ordered by
# flow/orfs/platform.sh), strength being the typical Liberty's drive
# resistance (`thimble roles --lib`), and every buffer it was given (CTS-0052)
# must be one of them.
# usage: cts_check.sh PLATFORM_DIR CTS_LOG
# Prints one line; exit 0 pass, 1 fail, 2 bad input (one line naming the file).
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
plat=${1:?usage: cts_check.sh PLATFORM_DIR CTS_LOG}; log=${2:?usage: cts_check.sh PLATFORM_DIR CTS_LOG}
mk=$plat/cells.mk; lef=$plat/lef/thm_sc.lef; lib=$plat/lib/thm_sc__tt_025C_1v80.lib
for f in "$mk" "$lef" "$lib" "$log"; do [ -f "$f" ] || { echo "cts_check: $f: not found" >&2; exit 2; }; done
bufs=$(awk '$1 == "export" && $2 == "THM_CTS_BUFS" {for (i = 4; i <= NF; i++) print $i}' "$mk")
[ -n "$bufs" ] || { echo "cts_check: $mk: no THM_CTS_BUFS" >&2; exit 2; }
rootbuf=$(sed -n 's/^\[INFO CTS-0050\] Root buffer is \([^ ]*\)\.$/\1/p' "$log" | head -n1)
[ -n "$rootbuf" ] || { echo "cts_check: $log: no root buffer line (CTS-0050)" >&2; exit 2; }
# the buffers listed under CTS-0052, one per indented line
given=$(awk '/CTS-0052/ {on = 1; next} on && /^[ \t]+[^ \t\[]+[ \t]*$/ {print $1; next} {on = 0}' "$log")
roles=$("$root/target/release/thimble" roles "$lef" --cells "$root/cells" --lib "$lib") || exit 2
ohm() { awk -v c="$1" '$1 == c {print $5}' <<<"$roles"; }
best=; bohm=
for b in $bufs; do
  r=$(ohm "$b"); [ -n "$r" ] && [ "$r" != - ] || { echo "cts_check: $lib: no drive for clock buffer $b" >&2; exit 2; }
  if [ -z "$best" ] || [ "$r" -lt "$bohm" ]; then best=$b; bohm=$r; fi
done
foreign=$(for g in $given; do grep -qxF "$g" <<<"$bufs" || echo "$g"; done | tr '\n' ' ' | sed 's/ $//')
if [ "$rootbuf" != "$best" ]; then
  echo "FAIL cts root buffer $rootbuf ($(ohm "$rootbuf") ohm) is not the strongest clock buffer $best ($bohm ohm) ($log)"; exit 1
elif [ -n "$foreign" ]; then
  echo "FAIL cts given buffers that are not the platform's clock buffers: $foreign ($log)"; exit 1
fi
echo "pass cts root buffer $rootbuf, the strongest clock buffer ($bohm ohm); $(wc -w <<<"$given") buffers given, all the platform's"

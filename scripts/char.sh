#!/usr/bin/env bash
# char-data: thimble char (Magic C extraction + ngspice, every corner) on the
# cells whose inputs changed since their last run, and only those: per-cell
# stamps (flow/stamps.py) over the cell's sources and GDS, lib/corners.toml,
# flow/pex.tcl and the thimble binary. Each cell's verdict lines are kept in
# $BUILD/char/report/<cell>.txt; $BUILD/char/report.txt joins them (every
# cell of the library) and $BUILD/char/rc is 1 if one failed. A failing cell
# keeps its stamp: its verdict stands until its inputs change.
# env: BUILD, THIMBLE. Exit 2 (report shown) on bad input, else 0.
set -uo pipefail
: "${BUILD:?}" "${THIMBLE:?}"
dir=$BUILD/char
mkdir -p "$dir/report"
cells=$(ls cells/*/thm_sc__*.py | sed 's|.*/\(.*\)\.py$|\1|')
deps=(--dep lib/corners.toml flow/pex.tcl "$THIMBLE")
todo=$(python3 flow/stamps.py changed char $cells "${deps[@]}") || exit 2
if [ -z "$todo" ]; then
  echo "char: up to date ($dir)"
else
  start=$(date +%s)
  args=(); for c in $todo; do args+=(--cell "$c"); done
  "$THIMBLE" char --build "$BUILD" "${args[@]}" >"$dir/run.txt"; rc=$?
  # CPU seconds of the run (user + system of this shell's children): the
  # cost, whatever else shares the cores (make test's side lane)
  times > "$dir/times.txt"; cpu_s=$(tail -1 "$dir/times.txt" | tr 'ms' '  ' | awk '{printf "%d", $1 * 60 + $2 + $3 * 60 + $4}')
  [ $rc -le 1 ] || { cat "$dir/run.txt"; exit $rc; }
  # one report per cell: its verdict lines and the indented lines under them
  for c in $todo; do
    awk -v c="$c" '/^(pass|FAIL) /{on = ($2 == c)} on' "$dir/run.txt" >"$dir/report/$c.txt"
  done
  python3 flow/stamps.py mark char $todo "${deps[@]}" || exit 2
  n=$(echo $todo | wc -w)
  k=$(grep -c '^\[\[corner\]\]' lib/corners.toml)
  # read by `thimble goals` (reports/goals.toml [char]): seconds, CPU seconds, cell-corners, cores
  echo "char: $(( $(date +%s) - start )) s, $cpu_s CPU s for $n cells x $k corners on $(nproc) cores ($(echo $cells | wc -w) in the library)" >"$dir/time.txt"
fi
for c in $cells; do cat "$dir/report/$c.txt" 2>/dev/null || echo "FAIL $c: no characterisation (run make char-data)"; done >"$dir/report.txt"
cat "$dir/time.txt" >>"$dir/report.txt" 2>/dev/null
grep -q '^FAIL ' "$dir/report.txt" && echo 1 >"$dir/rc" || echo 0 >"$dir/rc"

#!/usr/bin/env bash
# Run the stages of `make test` in order, time each, print a timing table and
# close with "N passed, N failed". A failed stage does not stop the later ones
# (their results are information too), but it fails the run.
set -u
log=build/stages; mkdir -p "$log"
names=(); secs=(); cpus=(); results=()
pass=0; fail=0; ms() { echo $(( $(date +%s%N) / 1000000 )); }
# CPU ms (user + system) of every finished child so far (bash's `times`):
# a stage's CPU over its wall time says how many cores it kept busy.
# Sets CPU; `times` must run in this shell: a $(...) subshell has no children.
cpu() { times > "$log/.times"; CPU=$(tail -1 "$log/.times" | tr 'ms' '  ' | awk '{printf "%d", ($1 * 60 + $2 + $3 * 60 + $4) * 1000}'); }
t0=$(ms)
for s in "$@"; do
  echo "=== stage $s"
  a=$(ms); cpu; ca=$CPU
  if ${MAKE:-make} --no-print-directory "$s"; then r=pass; pass=$((pass+1)); else r=FAIL; fail=$((fail+1)); fi
  b=$(ms)
  names+=("$s"); secs+=("$(( b - a ))"); cpu; cpus+=("$(( CPU - ca ))"); results+=("$r")
done
total=$(( $(ms) - t0 ))
sec() { printf "%d.%d" $(( $1 / 1000 )) $(( $1 % 1000 / 100 )); }
{
  printf '\n%-16s %9s %9s  %s\n' stage seconds cpu_s result
  printf '%-16s %9s %9s  %s\n' ---------------- --------- --------- ------
  for i in "${!names[@]}"; do printf '%-16s %9s %9s  %s\n' "${names[$i]}" "$(sec "${secs[$i]}")" "$(sec "${cpus[$i]}")" "${results[$i]}"; done
  printf '%-16s %9s  (%s cores)\n' total "$(sec "$total")" "$(nproc)"
} | tee "$log/timing.txt"
echo "stages: $pass passed, $fail failed"
# CI time: this run's nproc and seconds per stage replace the record of runs
# on as many cores in reports/ci_time.toml (committed; the goal "make test on
# 2 cores" reads it). `make test` is the only caller; STAGES_RECORD=0 skips it.
if [ "${STAGES_RECORD:-1}" = 1 ]; then
  rec=reports/ci_time.toml; n=$(nproc); mkdir -p reports; touch "$rec"
  awk -v s="[cores_$n]" '/^\[/ {skip = ($0 == s || index($0, "[cores_'"$n"'.") == 1)} !skip' "$rec" > "$rec.tmp~"
  {
    cat "$rec.tmp~"
    printf '[cores_%s]\ndate = "%s"\ntotal_s = %s\nfailed = %s\n' "$n" "$(date -u +%Y-%m-%dT%H:%MZ)" "$(sec "$total")" "$fail"
    printf '[cores_%s.stages]\n' "$n"
    for i in "${!names[@]}"; do printf '%s = %s\n' "${names[$i]//-/_}" "$(sec "${secs[$i]}")"; done
    printf '[cores_%s.cpu_s]\n' "$n"
    for i in "${!names[@]}"; do printf '%s = %s\n' "${names[$i]//-/_}" "$(sec "${cpus[$i]}")"; done
  } > "$rec"; rm -f "$rec.tmp~"
fi
# The one list, regenerated from this run's figures and printed; it must list
# the same figures as the committed one.
echo "=== unmet figures (reports/goals.toml)"
${MAKE:-make} --no-print-directory unmet || fail=$((fail+1))
[ "$fail" -eq 0 ]

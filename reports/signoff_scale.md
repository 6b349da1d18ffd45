# Sign-off at scale (make signoff-scale)

Synthetic libraries made at run time under build/scale (flow/synth.py: the
built cells copied round-robin under other names, the tap kept), each run
through `make drc` (every shard, beside-hs included), `make lvs` and the XOR
stage. Measured 2026-12-16 with `taskset -c 4,5 python3 flow/signoff.py -j 2
scale --n 16 70` on a shared machine (load average 45-57 on 8 cores), so the
wall times are inflated; the CPU seconds (all tool processes) are what counts:
two free cores take about CPU / 2.

| cells | drc shards | instances | drc wall s | drc CPU s | drc CPU s/cell | lvs wall s | lvs CPU s | lvs CPU s/cell | xor wall s | xor CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| 16 | 4 | 1727 | 174 | 54 | 3.35 | 41 | 11 | 0.71 | 14 | 4 |
| 70 | 28 | 16353 | 727 | 391 | 5.58 | 54 | 29 | 0.42 | 5 | 3 |

All passed. Before (one Magic and one KLayout run per cell between taps plus
one flattened abutment array; LVS one Magic and one netgen run per cell):
`make drc` 378 s on 2 cores for 14 cells (the earlier record), 533 s measured here
for 14 (27-38 s per cell); linear growth would give 30-45 min at 70 cells,
and the old array builder (a greedy search over every window of an N^2
sequence) grows as N^4. Now: the abutment pairs grow as N^2 (70 cells:
4884 left-right, 9800 vertical pairs, 10132 cells in 18 shards; beside hs
1400 pairs in R0 and FS, 4638 cells in 7 shards), so the CPU per cell rises
from 3.4 s (16 cells) to 5.6 s (70 cells); about 200 s for 70 cells on two
free cores.

Shard size: a 700-cell abutment shard takes Magic 4.2 s and KLayout 5.7 s
CPU (of which ~3.5 s is the deck's fixed cost, the same for a 72-cell taps
shard); a 1400-cell shard takes 12.3 s and 10.6 s, Magic growing faster
than the shard, so 700 is kept.

Stage times of the real library (21 cells after merging gen's and footers'
work so far), from a clean build/, `taskset -c 4,5 bash scripts/stages.sh`,
same shared machine (load 37-40): cells 128 s, drc 115 s (75 CPU s, 3.6 CPU s
per cell), lvs 23 s, drc-mutant 117 s, xor 4 s.

After merging footers (double-height headers, footers, tapvgnd; 21 cells as
the base of the synthetic library, three double-height copies among the 70):

| cells | drc shards | instances | drc wall s | drc CPU s | drc CPU s/cell | lvs wall s | lvs CPU s | lvs CPU s/cell | xor wall s | xor CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| 70 | 35 | 18339 | 533 | 461 | 6.58 | 40 | 36 | 0.52 | 5 | 4 |

(with the double-height band in one shard it was 631 CPU s: Magic took 170 s
on that 2926-cell band alone; it is now cut into bands of ~30 pairs).

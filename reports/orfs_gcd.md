# gcd through ORFS: thm_sc against sky130hs

Written by `make orfs DESIGN=gcd` (flow/orfs/compare.py); machine-readable: build/orfs/gcd/figures.json. Same design config, SDC and ORFS settings on both platforms; power from OpenSTA report_power on the routed design with its SPEF, activity 0.2 on every input, at the common target period. The clock period and the I/O delays (ns) are flow/spec.toml's. Each platform's setup-limited and hold-limited periods are found by bisections on OpenSTA of its routed result with the SPEF (flow/orfs/period.tcl): only the clock's period moves, the I/O delays stay fixed; the closing period is the larger of the two. The netlist stays the one ORFS built for the target, so this is the fmax of that layout. thm_sc's clock tree is built from its strongest clock buffer (flow/orfs/platform.sh, held by flow/orfs/cts_check.sh). sky130hs has no schematics in the kit here, so its LVS is not run. The design config is derived by flow/orfs/design_config.py (build/orfs/<design>/design/).

| figure | thm_sc | sky130hs |
|---|---|---|
| cell area (um^2, no taps/fill) | 4611.4 | 3844.2 |
| core area (um^2) | 6751.6 | 6213.0 |
| cell count (no taps/fill) | 500 | 365 |
| target clock period (ns) | 2.50 | 2.50 |
| worst setup slack at the target (ns) | -0.401 | 0.158 |
| WNS at the target (ns) | -0.401 | 0.000 |
| TNS at the target (ns) | -7.674 | 0.000 |
| setup-limited period: worst setup slack >= 0 (ns) | 2.902 | 2.346 |
| hold-limited period: worst hold slack >= 0 (ns; none: met at every period) | none | none |
| smallest closing period, the larger of the two (ns) | 2.902 | 2.346 |
| worst hold slack at the closing period (ns) | 0.453 | 0.248 |
| fmax = 1 / smallest closing period (MHz) | 345 | 426 |
| total power at the target (mW, activity 0.2 on inputs) | 5.930 | 4.400 |
| wirelength (um, detailed route) | 8405 | 6151 |
| Magic DRC (full) errors | 0 | 0 |
| KLayout sky130A_mr.drc errors (feol=1 beol=1 offgrid=1) | 0 | 0 |
| LVS (netgen) | pass | n/a |
| ORFS run time, synthesis to finish (s) | 155 | 175 |
|   stage 1 synth: wall / CPU (s) | 2 / 2 | 6 / 6 |
|   stage 2 floorplan: wall / CPU (s) | 2 / 3 | 14 / 10 |
|   stage 3 place: wall / CPU (s) | 59 / 202 | 68 / 219 |
|   stage 4 cts: wall / CPU (s) | 22 / 20 | 6 / 5 |
|   stage 5 route: wall / CPU (s) | 35 / 65 | 43 / 67 |
|   stage 6 finish: wall / CPU (s) | 6 / 6 | 9 / 9 |
| sign-off time: DRC x2, LVS, figures (s) | 11 | 10 |
| period search time (s) | 1 | 3 |

| goal (thm_sc vs sky130hs) | thm_sc / hs | met |
|---|---|---|
| cell area at most hs's | 1.2 | NO |
| total power at most hs's | 1.348 | NO |
| smallest closing period (fmax) at most hs's | 1.237 | NO |

# gcd through ORFS: thm_sc against sky130hs

Written by `make orfs DESIGN=gcd` (flow/orfs/compare.py); machine-readable: build/orfs/gcd/figures.json. Same design config, SDC and ORFS settings on both platforms; power from OpenSTA report_power on the routed design with its SPEF, activity 0.2 on every input, at the common target period. Each platform's smallest closing period is found by a bisection on OpenSTA of its routed result with the SPEF (flow/orfs/period.tcl): the clock and the I/O delays (20% of the period) are set again at each trial, and a period closes when the worst setup and hold slack are both >= 0. The netlist stays the one ORFS built for the target, so this is the fmax of that layout. The target is looser than ORFS's own sky130hs/gcd (1.4 ns) so that both runs fit `make test` on two cores: the resizer does not chase an unreachable period. sky130hs has no schematics in the kit here, so its LVS is not run. The design config is derived by flow/orfs/design_config.py (build/orfs/<design>/design/).

| figure | thm_sc | sky130hs |
|---|---|---|
| cell area (um^2, no taps/fill) | 4600.2 | 3844.2 |
| core area (um^2) | 6713.3 | 6213.0 |
| cell count (no taps/fill) | 513 | 365 |
| target clock period (ns) | 2.50 | 2.50 |
| worst setup slack at the target (ns) | -0.935 | 0.158 |
| WNS at the target (ns) | -0.935 | 0.000 |
| TNS at the target (ns) | -9.758 | 0.000 |
| smallest closing period, STA bisection (ns) | 3.671 | 2.329 |
| fmax = 1 / smallest closing period (MHz) | 272 | 429 |
| total power at the target (mW, activity 0.2 on inputs) | 5.250 | 4.400 |
| wirelength (um, detailed route) | 8254 | 6151 |
| Magic DRC (full) errors | 0 | 0 |
| KLayout sky130A_mr.drc errors (feol=1 beol=1 offgrid=1) | 0 | 0 |
| LVS (netgen) | pass | n/a |
| ORFS run time, synthesis to finish (s) | 63 | 80 |
|   stage 1 synth: wall / CPU (s) | 1 / 1 | 4 / 4 |
|   stage 2 floorplan: wall / CPU (s) | 1 / 1 | 8 / 8 |
|   stage 3 place: wall / CPU (s) | 4 / 13 | 14 / 37 |
|   stage 4 cts: wall / CPU (s) | 15 / 16 | 4 / 4 |
|   stage 5 route: wall / CPU (s) | 23 / 63 | 28 / 62 |
|   stage 6 finish: wall / CPU (s) | 4 / 4 | 7 / 7 |
| sign-off time: DRC x2, LVS, figures (s) | 8 | 7 |
| period search time (s) | 1 | 2 |

| goal (thm_sc vs sky130hs) | thm_sc / hs | met |
|---|---|---|
| cell area at most hs's | 1.197 | NO |
| total power at most hs's | 1.193 | NO |
| smallest closing period (fmax) at most hs's | 1.576 | NO |

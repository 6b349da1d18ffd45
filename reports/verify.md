# The independent bench against the Liberty

Written by `make verify` (`thimble verify`, docs/verify.md): the sample of `flow/verify.toml` measured on the Magic R+C netlists with the bench's own decks, every entry of its Liberty compared within the tolerance of its type.

| entry type | tolerance |
|---|---|
| delay | 3 % + 0.001 |
| transition | 3 % + 0.001 |
| output_energy | 5 % + 0.0002 |
| pin_energy | 5 % + 0.00001 |
| capacitance | 3 % + 0.00005 |
| leakage | 10 % + 0.00001 |
| max_capacitance | 3 % + 0 |
| max_transition | 0 % + 0.000001 |
| constraint | 0 % + 0.0125 |
| pulse_width | 5 % + 0.0125 |
| function, timing_sense, timing_type, related_power_pin, always_on, switch attributes | exact |

| cell | entry type | compared | out of tolerance | worst (Liberty vs bench) |
|---|---|---|---|---|
| a21oi_1 | always_on | 3 | 0 | - |
| a21oi_1 | capacitance | 9 | 0 | - |
| a21oi_1 | cell_fall | 45 | 0 | - |
| a21oi_1 | cell_leakage_power | 3 | 1 | ff_n40C_1v95 cell_leakage_power (mean over input states): 0.062452 vs 0.055342 (1.128x) |
| a21oi_1 | cell_rise | 45 | 0 | - |
| a21oi_1 | fall_capacitance | 9 | 0 | - |
| a21oi_1 | fall_transition | 45 | 0 | - |
| a21oi_1 | function | 3 | 0 | - |
| a21oi_1 | leakage_power | 24 | 11 | ff_n40C_1v95 leakage_power when A1&!A2&!B1: 0.014531 vs 0.000501 (28.979x) |
| a21oi_1 | max_capacitance | 3 | 0 | - |
| a21oi_1 | max_transition | 9 | 0 | - |
| a21oi_1 | output fall_power | 45 | 0 | - |
| a21oi_1 | output rise_power | 45 | 0 | - |
| a21oi_1 | pin fall_power | 27 | 27 | ss_100C_1v60 B1 when A1&A2 fall_power at 0.025 ns: 0.000130 vs 0.003714 (0.035x) |
| a21oi_1 | pin rise_power | 27 | 27 | ff_n40C_1v95 A2 when !A1&!B1 rise_power at 0.025 ns: -0.000117 vs -0.005013 (0.023x) |
| a21oi_1 | related_power_pin | 3 | 0 | - |
| a21oi_1 | rise_capacitance | 9 | 0 | - |
| a21oi_1 | rise_transition | 45 | 0 | - |
| a21oi_1 | timing arc | 6 | 6 | ff_n40C_1v95 B1->Y at A1=1 A2=0: arc: missing vs negative_unate combinational arc measured |
| a21oi_1 | timing_sense | 9 | 0 | - |
| a21oi_1 | timing_type | 9 | 0 | - |
| bufkapwr_1 | always_on | 3 | 0 | - |
| bufkapwr_1 | capacitance | 3 | 0 | - |
| bufkapwr_1 | cell_fall | 15 | 0 | - |
| bufkapwr_1 | cell_leakage_power | 3 | 0 | - |
| bufkapwr_1 | cell_rise | 15 | 0 | - |
| bufkapwr_1 | fall_capacitance | 3 | 0 | - |
| bufkapwr_1 | fall_transition | 15 | 0 | - |
| bufkapwr_1 | function | 3 | 0 | - |
| bufkapwr_1 | leakage_power | 9 | 0 | - |
| bufkapwr_1 | max_capacitance | 3 | 0 | - |
| bufkapwr_1 | max_transition | 3 | 0 | - |
| bufkapwr_1 | output fall_power | 15 | 0 | - |
| bufkapwr_1 | output rise_power | 15 | 0 | - |
| bufkapwr_1 | related_power_pin | 3 | 0 | - |
| bufkapwr_1 | rise_capacitance | 3 | 0 | - |
| bufkapwr_1 | rise_transition | 15 | 0 | - |
| bufkapwr_1 | timing_sense | 3 | 0 | - |
| bufkapwr_1 | timing_type | 3 | 0 | - |
| conb_1 | always_on | 3 | 0 | - |
| conb_1 | cell_leakage_power | 3 | 0 | - |
| conb_1 | function | 6 | 0 | - |
| conb_1 | related_power_pin | 3 | 0 | - |
| dfrtp_1 | behaviour | 39 | 0 | - |
| dfrtp_1 | capacitance | 9 | 6 | ff_n40C_1v95 D capacitance: 0.004042 vs 0.004302 (0.939x) |
| dfrtp_1 | cell_fall | 18 | 0 | - |
| dfrtp_1 | cell_leakage_power | 3 | 3 | ff_n40C_1v95 cell_leakage_power (mean over input states): 1.834163 vs 0.189717 (9.668x) |
| dfrtp_1 | cell_rise | 9 | 0 | - |
| dfrtp_1 | constraint | 18 | 0 | - |
| dfrtp_1 | constraint push-out | 18 | 11 | ss_100C_1v60 RESET_B recovery_rising rise_constraint vs CLK at 0.05 / 0.05 ns (10 % push-out): 0.010011 vs >= 0.260293 (0.038x) |
| dfrtp_1 | fall_capacitance | 9 | 6 | ff_n40C_1v95 D fall_capacitance: 0.004042 vs 0.004293 (0.942x) |
| dfrtp_1 | fall_transition | 18 | 3 | ss_100C_1v60 RESET_B->Q fall_transition at 0.05 ns / 0.05 pF: 0.284880 vs 0.301761 (0.944x) |
| dfrtp_1 | leakage_power | 30 | 26 | ff_n40C_1v95 leakage_power when !CLK&!D&RESET_B&Q: 3.898070 vs 0.094148 (41.404x) |
| dfrtp_1 | max_capacitance | 3 | 0 | - |
| dfrtp_1 | max_transition | 9 | 0 | - |
| dfrtp_1 | min_pulse_width | 6 | 0 | - |
| dfrtp_1 | output fall_power | 18 | 9 | ss_100C_1v60 CLK->Q fall_power at 0.025 ns / 0.002 pF: 0.041486 vs 0.026623 (1.558x) |
| dfrtp_1 | output rise_power | 9 | 9 | ff_n40C_1v95 CLK->Q rise_power at 0.1 ns / 0.0005 pF: 0.098709 vs 0.042161 (2.341x) |
| dfrtp_1 | pin fall_power | 6 | 6 | ss_100C_1v60 D fall_power at 0.1 ns: 0.019858 vs 0.010127 (1.961x) |
| dfrtp_1 | pin power | 3 | 3 | ff_n40C_1v95 RESET_B internal_power: missing vs edges that move no output measured |
| dfrtp_1 | pin rise_power | 6 | 4 | ff_n40C_1v95 D rise_power at 0.1 ns: 0.021175 vs 0.006794 (3.117x) |
| dfrtp_1 | rise_capacitance | 9 | 3 | ff_n40C_1v95 D rise_capacitance: 0.004042 vs 0.004302 (0.939x) |
| dfrtp_1 | rise_transition | 9 | 0 | - |
| dfrtp_1 | timing_sense | 3 | 0 | - |
| dfrtp_1 | timing_type | 6 | 0 | - |
| dfstp_1 | behaviour | 39 | 0 | - |
| dfstp_1 | capacitance | 9 | 4 | ss_100C_1v60 SET_B capacitance: 0.007329 vs 0.006555 (1.118x) |
| dfstp_1 | cell_fall | 9 | 0 | - |
| dfstp_1 | cell_leakage_power | 3 | 3 | ff_n40C_1v95 cell_leakage_power (mean over input states): 1.508997 vs 0.137944 (10.939x) |
| dfstp_1 | cell_rise | 18 | 9 | ss_100C_1v60 SET_B->Q cell_rise at 0.025 ns / 0.002 pF: 0.305811 vs 0.648681 (0.471x) |
| dfstp_1 | constraint | 18 | 0 | - |
| dfstp_1 | constraint push-out | 18 | 13 | ss_100C_1v60 D setup_rising rise_constraint vs CLK at 0.05 / 0.05 ns (10 % push-out): 0.000000 vs >= 0.250282 (0.000x) |
| dfstp_1 | fall_capacitance | 9 | 4 | ss_100C_1v60 SET_B fall_capacitance: 0.007329 vs 0.006555 (1.118x) |
| dfstp_1 | fall_transition | 9 | 0 | - |
| dfstp_1 | leakage_power | 30 | 28 | ff_n40C_1v95 leakage_power when !CLK&!D&!SET_B&Q: 2.727329 vs 0.036882 (73.947x) |
| dfstp_1 | max_capacitance | 3 | 0 | - |
| dfstp_1 | max_transition | 9 | 0 | - |
| dfstp_1 | min_pulse_width | 6 | 3 | ss_100C_1v60 CLK min_pulse_width_high: 0.211183 vs 0.301497 (0.700x) |
| dfstp_1 | output fall_power | 9 | 9 | ss_100C_1v60 CLK->Q fall_power at 0.025 ns / 0.002 pF: 0.041647 vs 0.027493 (1.515x) |
| dfstp_1 | output rise_power | 18 | 18 | ss_100C_1v60 CLK->Q rise_power at 0.05 ns / 0.05 pF: 0.064046 vs 0.027032 (2.369x) |
| dfstp_1 | pin fall_power | 6 | 6 | ff_n40C_1v95 D fall_power at 0.1 ns: 0.030370 vs 0.018633 (1.630x) |
| dfstp_1 | pin power | 3 | 3 | ff_n40C_1v95 SET_B internal_power: missing vs edges that move no output measured |
| dfstp_1 | pin rise_power | 6 | 6 | ss_100C_1v60 D rise_power at 0.1 ns: 0.014377 vs 0.008018 (1.793x) |
| dfstp_1 | rise_capacitance | 9 | 4 | ss_100C_1v60 SET_B rise_capacitance: 0.007329 vs 0.006451 (1.136x) |
| dfstp_1 | rise_transition | 18 | 0 | - |
| dfstp_1 | timing_sense | 3 | 0 | - |
| dfstp_1 | timing_type | 6 | 0 | - |
| dfxtp_1 | behaviour | 27 | 0 | - |
| dfxtp_1 | capacitance | 6 | 1 | ss_100C_1v60 CLK capacitance: 0.008622 vs 0.007816 (1.103x) |
| dfxtp_1 | cell_fall | 9 | 0 | - |
| dfxtp_1 | cell_leakage_power | 3 | 3 | ff_n40C_1v95 cell_leakage_power (mean over input states): 1.418949 vs 0.152688 (9.293x) |
| dfxtp_1 | cell_rise | 9 | 0 | - |
| dfxtp_1 | constraint | 12 | 0 | - |
| dfxtp_1 | constraint push-out | 12 | 9 | ss_100C_1v60 D hold_rising rise_constraint vs CLK at 0.05 / 0.05 ns (10 % push-out): 0.000000 vs >= 0.025028 (0.000x) |
| dfxtp_1 | fall_capacitance | 6 | 1 | ss_100C_1v60 CLK fall_capacitance: 0.008622 vs 0.007816 (1.103x) |
| dfxtp_1 | fall_transition | 9 | 0 | - |
| dfxtp_1 | leakage_power | 18 | 15 | ff_n40C_1v95 leakage_power when !CLK&D&Q: 2.353572 vs 0.073429 (32.052x) |
| dfxtp_1 | max_capacitance | 3 | 0 | - |
| dfxtp_1 | max_transition | 6 | 0 | - |
| dfxtp_1 | min_pulse_width | 6 | 4 | ss_100C_1v60 CLK min_pulse_width_high: 0.205290 vs 0.276729 (0.742x) |
| dfxtp_1 | output fall_power | 9 | 9 | tt_025C_1v80 CLK->Q fall_power at 0.05 ns / 0.05 pF: 0.048587 vs 0.028437 (1.709x) |
| dfxtp_1 | output rise_power | 9 | 9 | ss_100C_1v60 CLK->Q rise_power at 0.05 ns / 0.05 pF: 0.063272 vs 0.025684 (2.463x) |
| dfxtp_1 | pin fall_power | 6 | 6 | tt_025C_1v80 CLK fall_power at 0.1 ns: 0.018877 vs 0.028339 (0.666x) |
| dfxtp_1 | pin rise_power | 6 | 6 | ss_100C_1v60 D rise_power at 0.1 ns: 0.014378 vs 0.008168 (1.760x) |
| dfxtp_1 | rise_capacitance | 6 | 1 | ss_100C_1v60 CLK rise_capacitance: 0.008622 vs 0.007756 (1.112x) |
| dfxtp_1 | rise_transition | 9 | 0 | - |
| dfxtp_1 | timing_type | 3 | 0 | - |
| dlclkp_1 | behaviour | 21 | 0 | - |
| dlclkp_1 | capacitance | 6 | 3 | ss_100C_1v60 CLK capacitance: 0.006348 vs 0.006644 (0.955x) |
| dlclkp_1 | cell_fall | 9 | 0 | - |
| dlclkp_1 | cell_leakage_power | 3 | 3 | ff_n40C_1v95 cell_leakage_power (mean over input states): 0.827052 vs 0.155171 (5.330x) |
| dlclkp_1 | cell_rise | 9 | 0 | - |
| dlclkp_1 | clock_gating_integrated_cell | 3 | 0 | - |
| dlclkp_1 | constraint | 12 | 0 | - |
| dlclkp_1 | constraint push-out | 12 | 6 | tt_025C_1v80 GATE setup_rising rise_constraint vs CLK at 0.05 / 0.05 ns (10 % push-out): 0.112500 vs >= 0.221875 (0.507x) |
| dlclkp_1 | fall_capacitance | 6 | 3 | ss_100C_1v60 CLK fall_capacitance: 0.006348 vs 0.006644 (0.955x) |
| dlclkp_1 | fall_transition | 9 | 0 | - |
| dlclkp_1 | leakage_power | 12 | 10 | ff_n40C_1v95 leakage_power when !CLK&GATE: 1.860887 vs 0.198134 (9.392x) |
| dlclkp_1 | max_capacitance | 3 | 0 | - |
| dlclkp_1 | max_transition | 6 | 0 | - |
| dlclkp_1 | min_pulse_width | 6 | 5 | ss_100C_1v60 CLK min_pulse_width_high: 0.128688 vs 0.190041 (0.677x) |
| dlclkp_1 | output fall_power | 9 | 0 | - |
| dlclkp_1 | output rise_power | 9 | 0 | - |
| dlclkp_1 | pin fall_power | 6 | 6 | ss_100C_1v60 GATE fall_power at 0.1 ns: 0.001897 vs 0.013311 (0.143x) |
| dlclkp_1 | pin rise_power | 6 | 3 | ff_n40C_1v95 GATE rise_power at 0.1 ns: -0.002833 vs 0.011769 (-0.241x) |
| dlclkp_1 | rise_capacitance | 6 | 0 | - |
| dlclkp_1 | rise_transition | 9 | 0 | - |
| dlclkp_1 | timing_sense | 3 | 0 | - |
| dlclkp_1 | timing_type | 3 | 0 | - |
| dlxtp_1 | behaviour | 21 | 0 | - |
| dlxtp_1 | capacitance | 6 | 0 | - |
| dlxtp_1 | cell_fall | 18 | 0 | - |
| dlxtp_1 | cell_leakage_power | 3 | 3 | ff_n40C_1v95 cell_leakage_power (mean over input states): 0.745989 vs 0.111045 (6.718x) |
| dlxtp_1 | cell_rise | 18 | 0 | - |
| dlxtp_1 | constraint | 12 | 0 | - |
| dlxtp_1 | constraint push-out | 12 | 9 | ff_n40C_1v95 D setup_falling rise_constraint vs GATE at 0.05 / 0.05 ns (10 % push-out): 0.081250 vs >= 0.237500 (0.342x) |
| dlxtp_1 | fall_capacitance | 6 | 0 | - |
| dlxtp_1 | fall_transition | 18 | 0 | - |
| dlxtp_1 | leakage_power | 18 | 12 | ff_n40C_1v95 leakage_power when D&GATE&Q: 1.488004 vs 0.073161 (20.339x) |
| dlxtp_1 | max_capacitance | 3 | 0 | - |
| dlxtp_1 | max_transition | 6 | 0 | - |
| dlxtp_1 | min_pulse_width | 3 | 0 | - |
| dlxtp_1 | output fall_power | 18 | 9 | ss_100C_1v60 GATE->Q fall_power at 0.05 ns / 0.05 pF: 0.030733 vs 0.019997 (1.537x) |
| dlxtp_1 | output rise_power | 18 | 9 | ss_100C_1v60 GATE->Q rise_power at 0.05 ns / 0.05 pF: 0.046893 vs 0.030038 (1.561x) |
| dlxtp_1 | pin fall_power | 6 | 3 | tt_025C_1v80 GATE fall_power at 0.1 ns: 0.012394 vs 0.014636 (0.847x) |
| dlxtp_1 | pin rise_power | 6 | 4 | ff_n40C_1v95 GATE rise_power at 0.1 ns: -0.000401 vs 0.010080 (-0.040x) |
| dlxtp_1 | rise_capacitance | 6 | 0 | - |
| dlxtp_1 | rise_transition | 18 | 0 | - |
| dlxtp_1 | timing_sense | 3 | 0 | - |
| dlxtp_1 | timing_type | 6 | 0 | - |
| hdrsleep_1 | capacitance | 3 | 0 | - |
| hdrsleep_1 | cell_leakage_power | 3 | 3 | ss_100C_1v60 cell_leakage_power (mean over input states): 0.016744 vs 0.006504 (2.574x) |
| hdrsleep_1 | fall_capacitance | 3 | 0 | - |
| hdrsleep_1 | leakage_power | 3 | 3 | ss_100C_1v60 leakage_power when SLEEP: 0.016744 vs 0.006504 (2.574x) |
| hdrsleep_1 | max_transition | 3 | 0 | - |
| hdrsleep_1 | pg_function | 3 | 0 | - |
| hdrsleep_1 | pin power | 3 | 3 | ff_n40C_1v95 SLEEP internal_power: missing vs edges that move no output measured |
| hdrsleep_1 | rise_capacitance | 3 | 0 | - |
| hdrsleep_1 | switch | 3 | 0 | - |
| hdrsleep_1 | switch_cell_type | 3 | 0 | - |
| hdrsleep_1 | switch_function | 3 | 0 | - |
| hdrsleep_1 | switch_pin | 3 | 0 | - |
| inv_1 | always_on | 3 | 0 | - |
| inv_1 | capacitance | 3 | 0 | - |
| inv_1 | cell_fall | 15 | 0 | - |
| inv_1 | cell_leakage_power | 3 | 0 | - |
| inv_1 | cell_rise | 15 | 0 | - |
| inv_1 | fall_capacitance | 3 | 0 | - |
| inv_1 | fall_transition | 15 | 0 | - |
| inv_1 | function | 3 | 0 | - |
| inv_1 | leakage_power | 6 | 3 | ff_n40C_1v95 leakage_power when !A: 0.003811 vs 0.000008 (451.910x) |
| inv_1 | max_capacitance | 3 | 0 | - |
| inv_1 | max_transition | 3 | 0 | - |
| inv_1 | output fall_power | 15 | 0 | - |
| inv_1 | output rise_power | 15 | 0 | - |
| inv_1 | related_power_pin | 3 | 0 | - |
| inv_1 | rise_capacitance | 3 | 0 | - |
| inv_1 | rise_transition | 15 | 0 | - |
| inv_1 | timing_sense | 3 | 0 | - |
| inv_1 | timing_type | 3 | 0 | - |
| mux2_1 | always_on | 3 | 0 | - |
| mux2_1 | capacitance | 9 | 0 | - |
| mux2_1 | cell_fall | 60 | 6 | tt_025C_1v80 A0->X when !A1&!S cell_fall at 0.025 ns / 0.002 pF: 0.121143 vs 0.126415 (0.958x) |
| mux2_1 | cell_leakage_power | 3 | 0 | - |
| mux2_1 | cell_rise | 60 | 0 | - |
| mux2_1 | fall_capacitance | 9 | 0 | - |
| mux2_1 | fall_transition | 60 | 0 | - |
| mux2_1 | function | 3 | 0 | - |
| mux2_1 | leakage_power | 24 | 4 | ff_n40C_1v95 leakage_power when A0&!A1&!S: 0.085663 vs 0.059912 (1.430x) |
| mux2_1 | max_capacitance | 3 | 0 | - |
| mux2_1 | max_transition | 9 | 0 | - |
| mux2_1 | output fall_power | 60 | 0 | - |
| mux2_1 | output rise_power | 60 | 0 | - |
| mux2_1 | pin fall_power | 27 | 26 | ff_n40C_1v95 A0 when !A1&S fall_power at 0.025 ns: 0.000419 vs 0.006604 (0.063x) |
| mux2_1 | pin rise_power | 27 | 27 | ss_100C_1v60 S when !A0&!A1 rise_power at 0.5 ns: 0.002457 vs -0.001035 (-2.373x) |
| mux2_1 | related_power_pin | 3 | 0 | - |
| mux2_1 | rise_capacitance | 9 | 0 | - |
| mux2_1 | rise_transition | 60 | 0 | - |
| mux2_1 | timing arc | 6 | 6 | ff_n40C_1v95 A1->X at A0=1 S=1: arc: missing vs positive_unate combinational arc measured |
| mux2_1 | timing_sense | 12 | 0 | - |
| mux2_1 | timing_type | 12 | 0 | - |
| nand2_1 | always_on | 3 | 0 | - |
| nand2_1 | capacitance | 6 | 0 | - |
| nand2_1 | cell_fall | 30 | 0 | - |
| nand2_1 | cell_leakage_power | 3 | 1 | ff_n40C_1v95 cell_leakage_power (mean over input states): 0.069585 vs 0.063201 (1.101x) |
| nand2_1 | cell_rise | 30 | 0 | - |
| nand2_1 | fall_capacitance | 6 | 0 | - |
| nand2_1 | fall_transition | 30 | 0 | - |
| nand2_1 | function | 3 | 0 | - |
| nand2_1 | leakage_power | 12 | 8 | ff_n40C_1v95 leakage_power when !A&!B: 0.003908 vs 0.000010 (408.084x) |
| nand2_1 | max_capacitance | 3 | 0 | - |
| nand2_1 | max_transition | 6 | 0 | - |
| nand2_1 | output fall_power | 30 | 0 | - |
| nand2_1 | output rise_power | 30 | 0 | - |
| nand2_1 | pin fall_power | 18 | 18 | tt_025C_1v80 A when !B fall_power at 0.025 ns: 0.000226 vs 0.004424 (0.051x) |
| nand2_1 | pin rise_power | 18 | 18 | ss_100C_1v60 B when !A rise_power at 0.025 ns: -0.000057 vs -0.003173 (0.018x) |
| nand2_1 | related_power_pin | 3 | 0 | - |
| nand2_1 | rise_capacitance | 6 | 0 | - |
| nand2_1 | rise_transition | 30 | 0 | - |
| nand2_1 | timing_sense | 6 | 0 | - |
| nand2_1 | timing_type | 6 | 0 | - |
| srdfxtp_1 | behaviour | 30 | 0 | - |
| srdfxtp_1 | capacitance | 12 | 3 | ss_100C_1v60 SAVE capacitance: 0.005509 vs 0.005832 (0.945x) |
| srdfxtp_1 | cell_fall | 9 | 0 | - |
| srdfxtp_1 | cell_leakage_power | 3 | 3 | ff_n40C_1v95 cell_leakage_power (mean over input states): 1.897600 vs 0.194277 (9.767x) |
| srdfxtp_1 | cell_rise | 9 | 0 | - |
| srdfxtp_1 | constraint | 15 | 3 | ff_n40C_1v95 SAVE non_seq_hold_rising rise_constraint vs CLK at 0.05 / 0.05 ns (stated criterion): 0.197656 vs 0.269661 (0.733x) |
| srdfxtp_1 | constraint push-out | 15 | 13 | ff_n40C_1v95 D hold_rising fall_constraint vs CLK at 0.05 / 0.05 ns (10 % push-out): -0.006250 vs >= 0.009375 (-0.667x) |
| srdfxtp_1 | fall_capacitance | 12 | 3 | ss_100C_1v60 SAVE fall_capacitance: 0.005509 vs 0.005820 (0.947x) |
| srdfxtp_1 | fall_transition | 9 | 0 | - |
| srdfxtp_1 | leakage_power | 21 | 21 | ff_n40C_1v95 leakage_power of KAPWR: missing vs 0.024450 nW (mean over states) |
| srdfxtp_1 | max_capacitance | 3 | 0 | - |
| srdfxtp_1 | max_transition | 12 | 0 | - |
| srdfxtp_1 | min_pulse_width | 12 | 5 | ss_100C_1v60 CLK min_pulse_width_low: 0.134581 vs 0.177657 (0.758x) |
| srdfxtp_1 | output fall_power | 9 | 9 | tt_025C_1v80 CLK->Q fall_power at 0.05 ns / 0.05 pF: 0.059387 vs 0.037098 (1.601x) |
| srdfxtp_1 | output rise_power | 9 | 9 | ff_n40C_1v95 CLK->Q rise_power at 0.1 ns / 0.0005 pF: 0.080569 vs 0.033313 (2.419x) |
| srdfxtp_1 | pin fall_power | 6 | 6 | ff_n40C_1v95 D fall_power at 0.1 ns: 0.018742 vs 0.010331 (1.814x) |
| srdfxtp_1 | pin power | 6 | 6 | ff_n40C_1v95 SAVE internal_power: missing vs edges that move no output measured |
| srdfxtp_1 | pin rise_power | 6 | 6 | ss_100C_1v60 CLK rise_power at 0.1 ns: -0.001010 vs 0.000013 (-80.403x) |
| srdfxtp_1 | retention_cell | 3 | 0 | - |
| srdfxtp_1 | retention_pin | 6 | 6 | ff_n40C_1v95 SAVE retention_pin (save) disable value: 1 vs 0 |
| srdfxtp_1 | rise_capacitance | 12 | 3 | ss_100C_1v60 SAVE rise_capacitance: 0.005509 vs 0.005832 (0.945x) |
| srdfxtp_1 | rise_transition | 9 | 0 | - |
| srdfxtp_1 | timing_type | 3 | 0 | - |
| xor2_1 | always_on | 3 | 0 | - |
| xor2_1 | capacitance | 6 | 0 | - |
| xor2_1 | cell_fall | 60 | 0 | - |
| xor2_1 | cell_leakage_power | 3 | 1 | ff_n40C_1v95 cell_leakage_power (mean over input states): 0.102080 vs 0.086620 (1.178x) |
| xor2_1 | cell_rise | 60 | 6 | ss_100C_1v60 B->X when A cell_rise at 0.1 ns / 0.0005 pF: 0.120567 vs 0.127094 (0.949x) |
| xor2_1 | fall_capacitance | 6 | 0 | - |
| xor2_1 | fall_transition | 60 | 0 | - |
| xor2_1 | function | 3 | 0 | - |
| xor2_1 | leakage_power | 12 | 3 | ff_n40C_1v95 leakage_power when A&!B: 0.046914 vs 0.030230 (1.552x) |
| xor2_1 | max_capacitance | 3 | 0 | - |
| xor2_1 | max_transition | 6 | 0 | - |
| xor2_1 | output fall_power | 60 | 0 | - |
| xor2_1 | output rise_power | 60 | 14 | ss_100C_1v60 B->X when A rise_power at 0.05 ns / 0.05 pF: 0.013935 vs 0.015366 (0.907x) |
| xor2_1 | related_power_pin | 3 | 0 | - |
| xor2_1 | rise_capacitance | 6 | 0 | - |
| xor2_1 | rise_transition | 60 | 0 | - |
| xor2_1 | timing_sense | 12 | 0 | - |
| xor2_1 | timing_type | 12 | 0 | - |

**3282 entries compared, 669 out of tolerance** (each cell and entry type with one stands on reports/unmet.md).

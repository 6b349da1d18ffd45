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
| a21oi_1 | cell_leakage_power | 3 | 0 | - |
| a21oi_1 | cell_rise | 45 | 0 | - |
| a21oi_1 | fall_capacitance | 9 | 0 | - |
| a21oi_1 | fall_transition | 45 | 0 | - |
| a21oi_1 | function | 3 | 0 | - |
| a21oi_1 | leakage_power | 24 | 0 | - |
| a21oi_1 | max_capacitance | 3 | 0 | - |
| a21oi_1 | max_transition | 9 | 0 | - |
| a21oi_1 | output fall_power | 45 | 0 | - |
| a21oi_1 | output rise_power | 45 | 0 | - |
| a21oi_1 | pin fall_power | 27 | 0 | - |
| a21oi_1 | pin rise_power | 27 | 0 | - |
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
| dfrtp_1 | capacitance | 9 | 5 | ff_n40C_1v95 D capacitance: 0.004042 vs 0.004302 (0.939x) |
| dfrtp_1 | cell_fall | 18 | 0 | - |
| dfrtp_1 | cell_leakage_power | 3 | 0 | - |
| dfrtp_1 | cell_rise | 9 | 0 | - |
| dfrtp_1 | constraint | 18 | 0 | - |
| dfrtp_1 | constraint capture | 18 | 0 | - |
| dfrtp_1 | fall_capacitance | 9 | 5 | ff_n40C_1v95 D fall_capacitance: 0.004042 vs 0.004293 (0.942x) |
| dfrtp_1 | fall_transition | 18 | 0 | - |
| dfrtp_1 | leakage_power | 30 | 0 | - |
| dfrtp_1 | max_capacitance | 3 | 0 | - |
| dfrtp_1 | max_transition | 9 | 0 | - |
| dfrtp_1 | min_pulse_width | 9 | 0 | - |
| dfrtp_1 | output fall_power | 18 | 0 | - |
| dfrtp_1 | output rise_power | 9 | 0 | - |
| dfrtp_1 | pin fall_power | 48 | 2 | ff_n40C_1v95 D when CLK&RESET_B&!Q fall_power at 0.1 ns: 0.003916 vs 0.003696 (1.060x) |
| dfrtp_1 | pin rise_power | 42 | 13 | tt_025C_1v80 RESET_B when !CLK&D&!Q rise_power at 0.1 ns: 0.006027 vs 0.007280 (0.828x) |
| dfrtp_1 | rise_capacitance | 9 | 4 | ff_n40C_1v95 D rise_capacitance: 0.004042 vs 0.004302 (0.939x) |
| dfrtp_1 | rise_transition | 9 | 0 | - |
| dfrtp_1 | timing_sense | 3 | 0 | - |
| dfrtp_1 | timing_type | 6 | 0 | - |
| dfstp_1 | behaviour | 39 | 0 | - |
| dfstp_1 | capacitance | 9 | 3 | ff_n40C_1v95 CLK capacitance: 0.005153 vs 0.005470 (0.942x) |
| dfstp_1 | cell_fall | 9 | 0 | - |
| dfstp_1 | cell_leakage_power | 3 | 0 | - |
| dfstp_1 | cell_rise | 18 | 0 | - |
| dfstp_1 | constraint | 18 | 2 | tt_025C_1v80 SET_B recovery_rising rise_constraint vs CLK at 0.05 / 0.05 ns (10 % push-out): 0.028125 vs 0.045313 (0.621x) |
| dfstp_1 | constraint capture | 18 | 0 | - |
| dfstp_1 | fall_capacitance | 9 | 3 | ff_n40C_1v95 CLK fall_capacitance: 0.005153 vs 0.005468 (0.942x) |
| dfstp_1 | fall_transition | 9 | 0 | - |
| dfstp_1 | leakage_power | 30 | 0 | - |
| dfstp_1 | max_capacitance | 3 | 0 | - |
| dfstp_1 | max_transition | 9 | 0 | - |
| dfstp_1 | min_pulse_width | 9 | 0 | - |
| dfstp_1 | output fall_power | 9 | 0 | - |
| dfstp_1 | output rise_power | 18 | 0 | - |
| dfstp_1 | pin fall_power | 48 | 7 | tt_025C_1v80 CLK when D&!SET_B&Q fall_power at 0.1 ns: 0.017959 vs 0.019762 (0.909x) |
| dfstp_1 | pin rise_power | 42 | 6 | ff_n40C_1v95 SET_B when CLK&!D&Q rise_power at 0.1 ns: -0.009879 vs -0.007645 (1.292x) |
| dfstp_1 | rise_capacitance | 9 | 3 | ff_n40C_1v95 CLK rise_capacitance: 0.005153 vs 0.005470 (0.942x) |
| dfstp_1 | rise_transition | 18 | 0 | - |
| dfstp_1 | timing_sense | 3 | 0 | - |
| dfstp_1 | timing_type | 6 | 0 | - |
| dfxtp_1 | behaviour | 27 | 0 | - |
| dfxtp_1 | capacitance | 6 | 0 | - |
| dfxtp_1 | cell_fall | 9 | 0 | - |
| dfxtp_1 | cell_leakage_power | 3 | 0 | - |
| dfxtp_1 | cell_rise | 9 | 0 | - |
| dfxtp_1 | constraint | 12 | 2 | ss_100C_1v60 D hold_rising rise_constraint vs CLK at 0.05 / 0.05 ns (10 % push-out): 0.012514 vs 0.027531 (0.455x) |
| dfxtp_1 | constraint capture | 12 | 0 | - |
| dfxtp_1 | fall_capacitance | 6 | 0 | - |
| dfxtp_1 | fall_transition | 9 | 0 | - |
| dfxtp_1 | leakage_power | 18 | 0 | - |
| dfxtp_1 | max_capacitance | 3 | 0 | - |
| dfxtp_1 | max_transition | 6 | 0 | - |
| dfxtp_1 | min_pulse_width | 6 | 0 | - |
| dfxtp_1 | output fall_power | 9 | 0 | - |
| dfxtp_1 | output rise_power | 9 | 0 | - |
| dfxtp_1 | pin fall_power | 24 | 0 | - |
| dfxtp_1 | pin rise_power | 18 | 3 | ss_100C_1v60 D when !CLK&!Q rise_power at 0.1 ns: 0.013346 vs 0.014470 (0.922x) |
| dfxtp_1 | rise_capacitance | 6 | 0 | - |
| dfxtp_1 | rise_transition | 9 | 0 | - |
| dfxtp_1 | timing_type | 3 | 0 | - |
| dlclkp_1 | behaviour | 21 | 0 | - |
| dlclkp_1 | capacitance | 6 | 3 | ff_n40C_1v95 CLK capacitance: 0.006468 vs 0.006765 (0.956x) |
| dlclkp_1 | cell_fall | 9 | 0 | - |
| dlclkp_1 | cell_leakage_power | 3 | 0 | - |
| dlclkp_1 | cell_rise | 9 | 0 | - |
| dlclkp_1 | clock_gating_integrated_cell | 3 | 0 | - |
| dlclkp_1 | constraint | 12 | 0 | - |
| dlclkp_1 | constraint capture | 12 | 0 | - |
| dlclkp_1 | fall_capacitance | 6 | 3 | ff_n40C_1v95 CLK fall_capacitance: 0.006468 vs 0.006765 (0.956x) |
| dlclkp_1 | fall_transition | 9 | 0 | - |
| dlclkp_1 | leakage_power | 12 | 0 | - |
| dlclkp_1 | max_capacitance | 3 | 0 | - |
| dlclkp_1 | max_transition | 6 | 0 | - |
| dlclkp_1 | min_pulse_width | 6 | 3 | ss_100C_1v60 CLK min_pulse_width_low: 0.323054 vs 0.239577 (1.348x) |
| dlclkp_1 | output fall_power | 9 | 0 | - |
| dlclkp_1 | output rise_power | 9 | 0 | - |
| dlclkp_1 | pin fall_power | 15 | 0 | - |
| dlclkp_1 | pin rise_power | 12 | 2 | ff_n40C_1v95 GATE when CLK&!GCLK rise_power at 0.1 ns: -0.002871 vs -0.002667 (1.077x) |
| dlclkp_1 | rise_capacitance | 6 | 0 | - |
| dlclkp_1 | rise_transition | 9 | 0 | - |
| dlclkp_1 | timing_sense | 3 | 0 | - |
| dlclkp_1 | timing_type | 3 | 0 | - |
| dlxtp_1 | behaviour | 21 | 0 | - |
| dlxtp_1 | capacitance | 6 | 0 | - |
| dlxtp_1 | cell_fall | 18 | 0 | - |
| dlxtp_1 | cell_leakage_power | 3 | 0 | - |
| dlxtp_1 | cell_rise | 18 | 0 | - |
| dlxtp_1 | constraint | 12 | 5 | ff_n40C_1v95 D setup_falling rise_constraint vs GATE at 0.05 / 0.05 ns (10 % push-out): 0.256250 vs 0.236328 (1.084x) |
| dlxtp_1 | constraint capture | 12 | 0 | - |
| dlxtp_1 | fall_capacitance | 6 | 0 | - |
| dlxtp_1 | fall_transition | 18 | 0 | - |
| dlxtp_1 | leakage_power | 18 | 0 | - |
| dlxtp_1 | max_capacitance | 3 | 0 | - |
| dlxtp_1 | max_transition | 6 | 0 | - |
| dlxtp_1 | min_pulse_width | 3 | 0 | - |
| dlxtp_1 | output fall_power | 18 | 0 | - |
| dlxtp_1 | output rise_power | 18 | 0 | - |
| dlxtp_1 | pin fall_power | 12 | 0 | - |
| dlxtp_1 | pin rise_power | 12 | 3 | ss_100C_1v60 GATE when !D&!Q rise_power at 0.1 ns: -0.000194 vs -0.000296 (0.656x) |
| dlxtp_1 | rise_capacitance | 6 | 0 | - |
| dlxtp_1 | rise_transition | 18 | 0 | - |
| dlxtp_1 | timing_sense | 3 | 0 | - |
| dlxtp_1 | timing_type | 6 | 0 | - |
| hdrsleep_1 | capacitance | 3 | 0 | - |
| hdrsleep_1 | cell_leakage_power | 3 | 0 | - |
| hdrsleep_1 | fall_capacitance | 3 | 0 | - |
| hdrsleep_1 | leakage_power | 3 | 0 | - |
| hdrsleep_1 | max_transition | 3 | 0 | - |
| hdrsleep_1 | pg_function | 3 | 0 | - |
| hdrsleep_1 | pin fall_power | 3 | 0 | - |
| hdrsleep_1 | pin rise_power | 3 | 0 | - |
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
| inv_1 | leakage_power | 6 | 0 | - |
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
| mux2_1 | cell_fall | 60 | 0 | - |
| mux2_1 | cell_leakage_power | 3 | 0 | - |
| mux2_1 | cell_rise | 60 | 0 | - |
| mux2_1 | fall_capacitance | 9 | 0 | - |
| mux2_1 | fall_transition | 60 | 0 | - |
| mux2_1 | function | 3 | 0 | - |
| mux2_1 | leakage_power | 24 | 0 | - |
| mux2_1 | max_capacitance | 3 | 0 | - |
| mux2_1 | max_transition | 9 | 0 | - |
| mux2_1 | output fall_power | 60 | 0 | - |
| mux2_1 | output rise_power | 60 | 0 | - |
| mux2_1 | pin fall_power | 27 | 0 | - |
| mux2_1 | pin rise_power | 27 | 0 | - |
| mux2_1 | related_power_pin | 3 | 0 | - |
| mux2_1 | rise_capacitance | 9 | 0 | - |
| mux2_1 | rise_transition | 60 | 0 | - |
| mux2_1 | timing arc | 6 | 6 | ff_n40C_1v95 A1->X at A0=1 S=1: arc: missing vs positive_unate combinational arc measured |
| mux2_1 | timing_sense | 12 | 0 | - |
| mux2_1 | timing_type | 12 | 0 | - |
| nand2_1 | always_on | 3 | 0 | - |
| nand2_1 | capacitance | 6 | 0 | - |
| nand2_1 | cell_fall | 30 | 0 | - |
| nand2_1 | cell_leakage_power | 3 | 0 | - |
| nand2_1 | cell_rise | 30 | 0 | - |
| nand2_1 | fall_capacitance | 6 | 0 | - |
| nand2_1 | fall_transition | 30 | 0 | - |
| nand2_1 | function | 3 | 0 | - |
| nand2_1 | leakage_power | 12 | 0 | - |
| nand2_1 | max_capacitance | 3 | 0 | - |
| nand2_1 | max_transition | 6 | 0 | - |
| nand2_1 | output fall_power | 30 | 0 | - |
| nand2_1 | output rise_power | 30 | 0 | - |
| nand2_1 | pin fall_power | 18 | 0 | - |
| nand2_1 | pin rise_power | 18 | 0 | - |
| nand2_1 | related_power_pin | 3 | 0 | - |
| nand2_1 | rise_capacitance | 6 | 0 | - |
| nand2_1 | rise_transition | 30 | 0 | - |
| nand2_1 | timing_sense | 6 | 0 | - |
| nand2_1 | timing_type | 6 | 0 | - |
| srdfxtp_1 | behaviour | 30 | 0 | - |
| srdfxtp_1 | capacitance | 12 | 4 | ss_100C_1v60 CLK capacitance: 0.009438 vs 0.008878 (1.063x) |
| srdfxtp_1 | cell_fall | 9 | 0 | - |
| srdfxtp_1 | cell_leakage_power | 3 | 1 | ss_100C_1v60 cell_leakage_power (mean over input states): 6.679397 vs 5.788770 (1.154x) |
| srdfxtp_1 | cell_rise | 9 | 0 | - |
| srdfxtp_1 | constraint | 15 | 2 | ff_n40C_1v95 SAVE non_seq_hold_rising rise_constraint vs CLK at 0.05 / 0.05 ns (10 % push-out): 0.296875 vs 0.269661 (1.101x) |
| srdfxtp_1 | constraint capture | 15 | 1 | ss_100C_1v60 SAVE non_seq_hold_rising rise_constraint vs CLK at 0.05 / 0.05 ns (right capture): 0.576988 vs >= 0.591306 (0.976x) |
| srdfxtp_1 | fall_capacitance | 12 | 4 | ss_100C_1v60 CLK fall_capacitance: 0.009438 vs 0.008579 (1.100x) |
| srdfxtp_1 | fall_transition | 9 | 0 | - |
| srdfxtp_1 | leakage_power | 39 | 6 | ss_100C_1v60 leakage_power when !CLK&D&Q: 2.401540 vs 1.434881 (1.674x) |
| srdfxtp_1 | max_capacitance | 3 | 0 | - |
| srdfxtp_1 | max_transition | 12 | 0 | - |
| srdfxtp_1 | min_pulse_width | 12 | 0 | - |
| srdfxtp_1 | output fall_power | 9 | 2 | ss_100C_1v60 CLK->Q fall_power at 0.05 ns / 0.05 pF: 0.029202 vs 0.031729 (0.920x) |
| srdfxtp_1 | output rise_power | 9 | 2 | ff_n40C_1v95 CLK->Q rise_power at 0.05 ns / 0.05 pF: 0.036094 vs 0.033464 (1.079x) |
| srdfxtp_1 | pin fall_power | 30 | 5 | ff_n40C_1v95 CLK when D&Q fall_power at 0.1 ns: 0.023636 vs 0.025862 (0.914x) |
| srdfxtp_1 | pin rise_power | 24 | 11 | ss_100C_1v60 CLK when D&Q rise_power at 0.1 ns: 0.000595 vs 0.000879 (0.677x) |
| srdfxtp_1 | retention_cell | 3 | 0 | - |
| srdfxtp_1 | retention_pin | 6 | 0 | - |
| srdfxtp_1 | rise_capacitance | 12 | 4 | ss_100C_1v60 CLK rise_capacitance: 0.009438 vs 0.008878 (1.063x) |
| srdfxtp_1 | rise_transition | 9 | 0 | - |
| srdfxtp_1 | timing_type | 3 | 0 | - |
| xor2_1 | always_on | 3 | 0 | - |
| xor2_1 | capacitance | 6 | 0 | - |
| xor2_1 | cell_fall | 60 | 0 | - |
| xor2_1 | cell_leakage_power | 3 | 0 | - |
| xor2_1 | cell_rise | 60 | 0 | - |
| xor2_1 | fall_capacitance | 6 | 0 | - |
| xor2_1 | fall_transition | 60 | 0 | - |
| xor2_1 | function | 3 | 0 | - |
| xor2_1 | leakage_power | 12 | 0 | - |
| xor2_1 | max_capacitance | 3 | 0 | - |
| xor2_1 | max_transition | 6 | 0 | - |
| xor2_1 | output fall_power | 60 | 0 | - |
| xor2_1 | output rise_power | 60 | 0 | - |
| xor2_1 | related_power_pin | 3 | 0 | - |
| xor2_1 | rise_capacitance | 6 | 0 | - |
| xor2_1 | rise_transition | 60 | 0 | - |
| xor2_1 | timing_sense | 12 | 0 | - |
| xor2_1 | timing_type | 12 | 0 | - |

**3552 entries compared, 131 out of tolerance** (each cell and entry type with one stands on reports/unmet.md).

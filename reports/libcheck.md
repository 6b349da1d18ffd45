# thimble libcheck: Liberty across corners

Written by `make libcheck` (scripts/libcheck.sh); every finding in build/libcheck/{hd,thm_sc}.txt.
Rules, tolerances and their reasons: docs/checks.md, "Liberty across corners".
What the findings are: reports/libcheck_notes.md.

## sky130_fd_sc_hd (/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib)

16 libraries (ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80), 428 cells; 44 corner pairs ordered by the device models (slower > faster): ff_100C_1v65 > ff_100C_1v95, ff_100C_1v65 > ff_n40C_1v95, ff_n40C_1v56 > ff_n40C_1v65, ff_n40C_1v56 > ff_n40C_1v76, ff_n40C_1v56 > ff_n40C_1v95, ff_n40C_1v65 > ff_n40C_1v76, ff_n40C_1v65 > ff_n40C_1v95, ff_n40C_1v76 > ff_n40C_1v95, ss_100C_1v40 > ff_100C_1v65, ss_100C_1v40 > ff_100C_1v95, ss_100C_1v40 > ff_n40C_1v56, ss_100C_1v40 > ff_n40C_1v65, ss_100C_1v40 > ff_n40C_1v76, ss_100C_1v40 > ff_n40C_1v95, ss_100C_1v40 > ss_100C_1v60, ss_100C_1v40 > ss_n40C_1v76, ss_100C_1v40 > tt_025C_1v80, ss_100C_1v40 > tt_100C_1v80, ss_100C_1v60 > ff_100C_1v65, ss_100C_1v60 > ff_100C_1v95, ss_100C_1v60 > ff_n40C_1v65, ss_100C_1v60 > ff_n40C_1v76, ss_100C_1v60 > ff_n40C_1v95, ss_100C_1v60 > tt_025C_1v80, ss_100C_1v60 > tt_100C_1v80, ss_n40C_1v44 > ff_100C_1v95, ss_n40C_1v44 > ff_n40C_1v56, ss_n40C_1v44 > ff_n40C_1v65, ss_n40C_1v44 > ff_n40C_1v76, ss_n40C_1v44 > ff_n40C_1v95, ss_n40C_1v44 > ss_n40C_1v60, ss_n40C_1v44 > ss_n40C_1v76, ss_n40C_1v44 > tt_025C_1v80, ss_n40C_1v60 > ff_n40C_1v56, ss_n40C_1v60 > ff_n40C_1v65, ss_n40C_1v60 > ff_n40C_1v76, ss_n40C_1v60 > ff_n40C_1v95, ss_n40C_1v60 > ss_n40C_1v76, ss_n40C_1v76 > ff_n40C_1v65, ss_n40C_1v76 > ff_n40C_1v76, ss_n40C_1v76 > ff_n40C_1v95, tt_025C_1v80 > ff_n40C_1v95, tt_100C_1v80 > ff_100C_1v95, tt_100C_1v80 > ff_n40C_1v95.

| rule | findings | cells with findings |
|---|---:|---:|
| units | 0 | 0 |
| corner | 0 | 0 |
| structure | 0 | 0 |
| table | 0 | 0 |
| negative | 0 | 0 |
| monotonic | 8 | 2 |
| order | 44 | 15 |
| leakage-temperature | 14 | 4 |
| **total** | **66** | |

**monotonic**: 8 finding(s); the first 8:

    monotonic ff_n40C_1v65 sky130_fd_sc_hd__xor3_1/X/A:combinational:positive_unate/fall_transition falls from 0.0801 ns to 0.0783 ns as the load grows at point (3,1)
    monotonic ff_n40C_1v95 sky130_fd_sc_hd__fahcon_1/COUT_N/B:combinational:negative_unate/fall_transition falls from 0.0569 ns to 0.0543 ns as the load grows at point (3,1)
    monotonic ss_n40C_1v40 sky130_fd_sc_hd__fahcon_1/COUT_N/A:combinational:negative_unate/fall_transition falls from 0.3955 ns to 0.3032 ns as the load grows at point (1,2)
    monotonic ss_n40C_1v40 sky130_fd_sc_hd__fahcon_1/COUT_N/B:combinational:negative_unate/fall_transition falls from 0.3081 ns to 0.2671 ns as the load grows at point (3,1)
    monotonic ss_n40C_1v44 sky130_fd_sc_hd__fahcon_1/COUT_N/A:combinational:negative_unate/fall_transition falls from 0.3728 ns to 0.3022 ns as the load grows at point (2,3)
    monotonic ss_n40C_1v44 sky130_fd_sc_hd__fahcon_1/COUT_N/B:combinational:negative_unate/fall_transition falls from 0.2979 ns to 0.2571 ns as the load grows at point (3,2)
    monotonic ss_n40C_1v60 sky130_fd_sc_hd__fahcon_1/COUT_N/A:combinational:negative_unate/fall_transition falls from 0.2961 ns to 0.2863 ns as the load grows at point (2,3)
    monotonic ss_n40C_1v60 sky130_fd_sc_hd__fahcon_1/COUT_N/B:combinational:negative_unate/fall_transition falls from 0.2237 ns to 0.2190 ns as the load grows at point (3,2)

**order**: 44 finding(s); the first 8:

    order ff_n40C_1v56 sky130_fd_sc_hd__fah_1/SUM/CI:combinational:positive_unate/fall_transition 0.0416 ns at point (1,1) is faster than ff_n40C_1v65 at 0.0462 ns (interpolated; the models order ff_n40C_1v56 slower, allowed 0.0015 ns)
    order ff_n40C_1v56 sky130_fd_sc_hd__xnor3_1/X/A:combinational:positive_unate/fall_transition 0.0541 ns at point (1,1) is faster than ff_n40C_1v65 at 0.0600 ns (interpolated; the models order ff_n40C_1v56 slower, allowed 0.0016 ns)
    order ff_n40C_1v56 sky130_fd_sc_hd__xor3_1/X/A:combinational:positive_unate/fall_transition 0.0665 ns at point (3,1) is faster than ff_n40C_1v65 at 0.0801 ns (interpolated; the models order ff_n40C_1v56 slower, allowed 0.0042 ns)
    order ff_n40C_1v56 sky130_fd_sc_hd__xor3_2/X/A:combinational:positive_unate/fall_transition 0.0815 ns at point (1,2) is faster than ff_n40C_1v65 at 0.0875 ns (interpolated; the models order ff_n40C_1v56 slower, allowed 0.0019 ns)
    order ff_n40C_1v56 sky130_fd_sc_hd__fah_1/SUM/CI:combinational:positive_unate/fall_transition 0.0436 ns at point (1,2) is faster than ff_n40C_1v76 at 0.0459 ns (interpolated; the models order ff_n40C_1v56 slower, allowed 0.0021 ns)
    order ff_n40C_1v56 sky130_fd_sc_hd__xnor3_1/X/A:combinational:positive_unate/fall_transition 0.0541 ns at point (3,1) is faster than ff_n40C_1v76 at 0.0613 ns (interpolated; the models order ff_n40C_1v56 slower, allowed 0.0071 ns)
    order ff_n40C_1v56 sky130_fd_sc_hd__xor3_1/X/A:combinational:positive_unate/fall_transition 0.0669 ns at point (2,2) is faster than ff_n40C_1v76 at 0.0782 ns (interpolated; the models order ff_n40C_1v56 slower, allowed 0.0039 ns)
    order ff_n40C_1v56 sky130_fd_sc_hd__o41ai_4/Y/A1:combinational:negative_unate/fall_transition 0.0319 ns at point (1,1) is faster than ff_n40C_1v95 at 0.0353 ns (interpolated; the models order ff_n40C_1v56 slower, allowed 0.0028 ns)

**leakage-temperature**: 14 finding(s); the first 8:

    leakage-temperature ff_100C_1v65 sky130_fd_sc_hd__lpflow_bleeder_1 cell_leakage_power 5.4556e-5 W at 100 C is below 6.6725e-5 W at -40 C (ff_n40C_1v65)
    leakage-temperature ff_100C_1v65 sky130_fd_sc_hd__lpflow_bleeder_1 leakage_power when 'SHORT' 1.0911e-4 W at 100 C is below 1.3345e-4 W at -40 C (ff_n40C_1v65)
    leakage-temperature ff_100C_1v95 sky130_fd_sc_hd__lpflow_bleeder_1 cell_leakage_power 8.9362e-5 W at 100 C is below 1.1287e-4 W at -40 C (ff_n40C_1v95)
    leakage-temperature ff_100C_1v95 sky130_fd_sc_hd__lpflow_bleeder_1 leakage_power when 'SHORT' 1.7872e-4 W at 100 C is below 2.2575e-4 W at -40 C (ff_n40C_1v95)
    leakage-temperature ss_100C_1v40 sky130_fd_sc_hd__lpflow_bleeder_1 cell_leakage_power 3.1886e-5 W at 100 C is below 3.7124e-5 W at -40 C (ss_n40C_1v40)
    leakage-temperature ss_100C_1v40 sky130_fd_sc_hd__lpflow_bleeder_1 leakage_power when 'SHORT' 6.3773e-5 W at 100 C is below 7.4249e-5 W at -40 C (ss_n40C_1v40)
    leakage-temperature ss_100C_1v60 sky130_fd_sc_hd__lpflow_bleeder_1 cell_leakage_power 4.9548e-5 W at 100 C is below 6.0144e-5 W at -40 C (ss_n40C_1v60)
    leakage-temperature ss_100C_1v60 sky130_fd_sc_hd__lpflow_bleeder_1 leakage_power when 'SHORT' 9.9097e-5 W at 100 C is below 1.2029e-4 W at -40 C (ss_n40C_1v60)

## thm_sc (lib/)

7 libraries (ff_100C_1v65, ff_100C_1v95, ff_n40C_1v95, ss_100C_1v60, ss_n40C_1v60, tt_025C_1v80, tt_100C_1v80), 74 cells; 11 corner pairs ordered by the device models (slower > faster): ff_100C_1v65 > ff_100C_1v95, ff_100C_1v65 > ff_n40C_1v95, ss_100C_1v60 > ff_100C_1v65, ss_100C_1v60 > ff_100C_1v95, ss_100C_1v60 > ff_n40C_1v95, ss_100C_1v60 > tt_025C_1v80, ss_100C_1v60 > tt_100C_1v80, ss_n40C_1v60 > ff_n40C_1v95, tt_025C_1v80 > ff_n40C_1v95, tt_100C_1v80 > ff_100C_1v95, tt_100C_1v80 > ff_n40C_1v95.

| rule | findings | cells with findings |
|---|---:|---:|
| units | 0 | 0 |
| corner | 0 | 0 |
| structure | 0 | 0 |
| table | 0 | 0 |
| negative | 0 | 0 |
| monotonic | 0 | 0 |
| order | 0 | 0 |
| leakage-temperature | 0 | 0 |
| **total** | **0** | |


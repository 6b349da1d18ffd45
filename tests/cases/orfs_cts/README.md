# CTS log excerpts for flow/orfs/cts_check.sh

The lines of OpenROAD's 4_1_cts.log that the check reads (the command, CTS-0050
root buffer, CTS-0051 sink buffer, CTS-0052 list), written by hand for
`make orfs-config-test`:

| case | root | list | verdict |
|---|---|---|---|
| strongest_first | clkbuf_16 | 16 8 4 2 1 | pass |
| weakest_first | clkbuf_1 | 1 2 4 8 16 | fail: root not the strongest |
| name_order | clkbuf_1 | 1 16 2 4 8 (the list as sorted by name) | fail: root not the strongest |
| second_strongest | clkbuf_8 | 8 16 4 2 1 | fail: root one step short of the strongest |
| foreign | clkbuf_16 | 16 8 buf_16 4 | fail: a buffer that is not a clock buffer |
| no_root | (none) | 16 8 | bad input: exit 2, one line |

# Mismatch

Generated file, written by scripts/mismatch.tcl from the run of `make mismatch` on commit e236730. Run that command again to renew it, and do not edit it by hand.

The conversion bench runs at the typical corner over fixed-seed mismatch samples of every device, with the sign-off's limits. Sigma is the sample standard deviation. CI runs 8 of these samples and never this table.

| Row | Limit | Samples | Mean | Sigma | Worst | Worst sample | Inside the limit |
|---|---|---|---|---|---|---|---|
| cg_hg_mismatch | at least 12 dB | 300 | 15.79 | 0.2095 | 15 | typ sample 99 | 100.0% |
| if_offset | at least -25, at most 25 mV | 300 | 0.2284 | 8.254 | -24.76 | typ sample 103 | 100.0% |
| lo_leak | at most 20 mV | 300 | 3.751 | 2.655 | 13.97 | typ sample 295 | 100.0% |

A worst sample outside the limit is marked with an asterisk.
rf_stage and quad are simulated from their extracted layouts (capacitance only), every other cell from its schematic.

# NIC sinks 26 mV over saturation at ff MOS, 1.08 V and 125 C

The sinks should keep at least 50 mV of V_DS over their saturation voltage at every locked
and crossed corner. An operating point of the nic_stopped testbench with the clock held
(scratch copy of commit f4ed138 with `op` and the PSP vdss of XK1 printed, schematic core)
gave:

| Corner | Node CM (V) | VBB (V) | V_DSAT (V) | Margin (mV) |
| --- | --- | --- | --- | --- |
| tt | 0.2432 | 0.2263 | 0.1437 | 99 |
| ss_hot | 0.2447 | 0.2343 | 0.1861 | 59 |
| ss_cold | 0.2354 | 0.2078 | 0.1128 | 123 |
| ff_cold | 0.2504 | 0.2325 | 0.1172 | 133 |
| ff_hot_low | 0.2083 | 0.2278 | 0.1822 | 26 |
| ss_cold_low_bcs | 0.2656 | 0.2366 | 0.1177 | 148 |
| ff_cold_high_wcs | 0.2201 | 0.2039 | 0.1122 | 108 |
| sf | 0.2486 | 0.2288 | 0.1451 | 104 |
| fs | 0.2378 | 0.2235 | 0.1423 | 96 |

Two things add up at ff_hot_low. The VBB reference follows about 0.43 of the sinks' V_DSAT
instead of 0.5 (vbb_replica_tracking.md), so VBB itself sits only 46 mV over V_DSAT there.
The NIC common-mode loop has a DC loop gain near 3, so the node common mode sits between
20 mV below and 29 mV above VBB over the corners, and at ff_hot_low it is the 20 mV below.
Every locked row and both crossed-corner rows are met at that corner (nic_pm_cm 89.9 degrees),
so the sinks are still saturated, but the 50 mV target is missed there.

Open: a CM loop with more DC gain (a wider, higher-current CM pair with a smaller fixed share)
and a VBB that tracks the full half of V_DSAT at hot corners would each take back about
20 mV. Neither was tried.

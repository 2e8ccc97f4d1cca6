# TIA noise at 3.2 units of the source's, against a target of 1.1

The gain-stage TIA gives 3.15 units of the source's output noise at tt in the noise
testbench (share_tia / share_source, extracted core, working tree of the commit that adds
this note), down from 91. The target was 1.1 units. Per device at tt:

| Part | Units |
| --- | --- |
| input pair, both devices | 1.49 |
| R_m, both | 0.88 |
| R_L, both | 0.20 |
| R_F, both | 0.18 |
| output stage, four devices | 0.32 |

The pair's noise alone is above the target. A single 720 um by 0.3 um device reads an
excess-noise factor near 1.5 at 5 MHz. With R_m and the loads as they are, 1.1 units would
need about three times the pair's g_m, and so about three times its current, which the
8 mW of both TIAs does not allow. A wider
pair at the same current gains little g_m in weak inversion and compresses under the
blocker (tia_pair_compression.md).

R_m is the integrator's input element. Its noise referred to the input is
1 / (A1 2 pi f_u C_c) per pair, so at f_u near 30 MHz and C_c = 10 pF it only falls with A1,
and A1 is held near 3 by the 0.3 V that the loads may drop above the Miller nodes' level. An
active stage in its place carries bias current whose noise is larger still, because its
linear range must take A1 times the 40 to 50 mV of blocker at the nodes.

The NIC now gives about 74% of the output noise at tt, so the estimate (12.7 dB) moves by
about 0.24 dB per unit of TIA noise.

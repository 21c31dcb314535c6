# Sensed drop settled slowly at the slow, hot, low-supply crossing

## Symptom
At the crossing ss_hot_lv (slow HBT and MOS, slow passives, 105 C, VCC 3.0 V, VDD_LOGIC 1.08 V) the sensed drop was still 0.520% from its final value 200 ns after the step from code 32 to 16 (`make crossings` on commit ddfa03b, limit 0.5%). With the driver at 6.1 mA it read 0.518% (`signoff sim bench/crossings.toml settling --corner ss_hot_lv`, commit 44b8dd8). Both runs had both RF cores extracted.

## Cause
The DAC's gate line rang after each code step. A cell that switches on or off moves the line through its gate-source capacitance, and the line is held by the NMOS follower from the IBIAS node. The follower and the high-impedance IBIAS node form a two-pole loop, and at slow MOS and 105 C the 8 um follower had too little gm for it. The line was still 3.9 mV low 100 ns after the step and 0.56 mV low at 200 ns, and Iq and the drop followed it.

## Attempts
| Change | ss_hot_lv | Kept |
|---|---|---|
| driver bias leg from 40 uA to 10 uA, which takes gate capacitance off the line | 0.644% to 0.520% | yes |
| xccomp at REF from 3.8 pF to 2.4 pF or 1.4 pF | 0.496% and 0.480% | no, the capacitor damps the follower's inductive output at RF and barely moved the drop |
| follower xmfollow from 8 um to 16 um (two fingers) | 0.217% | yes |

Every figure in the table is from `signoff sim bench/crossings.toml settling --corner ss_hot_lv`, with both RF cores extracted. The first row is from the crossings record.

## Fix
xmfollow is now 16 um wide. The same bench then read 0.161% at ff_hot_lv and 0.173% at ff_slowrc_hot_hv, and `signoff sim signoff/tiara.toml settling --corner tt,ss_cold,ff_hot` read at most 0.170% (ff_hot), down from 0.401%. At tt the IBIAS pin settles at 2.02 V (2.11 V before) and peaks at 4.02 V during the supply ramp (3.96 V before), from the startup bench of bench/crossings.toml. At tt the calibration, the fast-ramp start-up and the IBIAS-low case were unchanged (Iq error -0.07% and -0.06%, 7 cycles).

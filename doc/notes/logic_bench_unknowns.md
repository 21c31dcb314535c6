# Logic testbench saw unknown outputs that were known

## Symptom
The first run of the cal_sar testbench in Icarus 13 failed 2376 checks. Every search ended at the ideal code with the right FAULT on the 7th rising edge, yet each check of known outputs failed, while the printed code, EN, DONE and FAULT held no X.

## Cause
The check called `$isunknown` on the concatenation `{code, en, done, fault}`. In Icarus 13, `$isunknown` of a concatenation returns 1 for some fully known values (`{a, b}` with a = 0 and b = 1 reads 1), while the same bits in one vector variable read 0.

## Fix
Both benches count unknown bits themselves. They copy the outputs into one 9-bit vector and test each bit against 0 and 1 with `!==`, which also counts Z. A copy of cal_sar without the reset of FAULT then read 43 unknown output bits in the reset test, one at each instant before DONE sets FAULT.

A related trap is met at power-up. The flip-flops of cal_sar act on an edge of RST_N or CLK, so in simulation a reset that is already low at time zero (a declaration initialiser) with CLK stopped leaves every output X until the first rising CLK edge. The reset test therefore holds every input at X until a case starts and then drives RST_N low, as a pin does while the logic supply comes up.

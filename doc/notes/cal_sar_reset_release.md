# Reset release that locks the search

## Symptom
The earlier cal_sar reset every flip-flop from RST_N and released them all at once. A release close to a rising CLK edge can let some flip-flops take that edge while the others stay in reset. If EN takes the edge and the trial register does not, EN is high with no bit under trial. That cal_sar then kept its code and shifted a trial of zero on every edge, so DONE never rose and EN held the DAC's half-step cell off. In Icarus, with the earlier cal_sar and its trial register forced to zero for 1 ns after the first rising edge, EN stayed high and DONE low through 40 more rising edges.

The logic testbench, the reset test and the calibration bench all released RST_N on a falling CLK edge, and the flow timed RST_N as an input 0 to 20 ns after the falling edge, so none of them could reach the state.

## Cause
RST_N comes from a power-on reset with no relation to CLK, but it reached the asynchronous reset of every flip-flop directly, so the release had no recovery or removal time against CLK. The search also had no way out of a state with EN high and no bit under trial.

## Fix
RST_N now clears two synchroniser flip-flops, and the output of the second one clears and releases every other flip-flop just after a rising edge. The flow treats rst_n as a false path and checks recovery and removal at the 17 released flip-flops at both corners (rows logic_recovery_slow to logic_removal_fast). Reset presets the trial to code 32, and EN is the synchroniser's output while DONE is low, so EN rises on the edge that presents the first trial and DONE still rises on the 8th rising edge after the release. A search with EN high and no bit under trial restarts at code 32 on the next rising edge. The logic testbench releases RST_N at 19 phases of CLK, down to 1 ps from either side of a rising edge, and clears the trial register with EN high after each of rising edges 2 to 7.

# Driver run at 8 uA refused at ff_hot

## Symptom
With the driver's AM-AM taken at 8, 10 and 12 uA of IBIAS, the model bench stopped at ff_hot in the 8 uA run: "held step 7 (-4 dBm) has not settled: mean i_output moved 0.50% between its last two sets of 10 periods". The run was `signoff sim signoff/tiara.toml model --corner ss_cold,ff_hot -j 2` on commit ba2b8d6, in which the driver run checked both the driver's collector current and the output stage's mean current in each held step.

## Cause
The output stage's mean current is read at the board's Iq ammeter, in series with the collector choke. At -4 dBm and 8 uA the driver compresses by about 2.6 dB and the output stage's mean current steps up by about 20%, and the choke current follows it with a ringing of the choke against the output network that had not died away after 60 periods. In the same step the drive at DRIVE, which is all the driver's table takes, moved by 0.14% (0.013 dB), and the driver's own collector current by 0.09%.

| Held step (dBm) | Driver current moved | Output-stage mean moved | Drive moved |
|---|---|---|---|
| -8 | 0.04% | 0.11% | 0.003% |
| -6 | 0.07% | 0.28% | 0.04% |
| -4 | 0.09% | 0.50% | 0.14% |

## Fix
The driver run now refuses a held step whose driver current or drive fundamental moved by 0.5% or more over its last ten periods, the same share as before. The output stage's mean current is still checked, and a step where it moved by 0.5% or more is printed as a note, because the driver's table does not take it. The held steps keep their 60 periods, so the bench's run time does not grow.

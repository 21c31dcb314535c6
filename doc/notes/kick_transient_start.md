# Kick bench transient fails to start at ff_hot and 105 C

## Symptom
After the driver and the output stage moved to rppd resistors (commit b250dcd), the kick bench stopped at its first transient step at ff_hot and 105 C, with 0.3 nH and 0.45 nH of ground return: "Timestep too small; time = 1e-14 ... trouble with node ven#branch" and, with a 0.5 ps step, at the emitter of the divider diode XQD2. The other 16 corner, temperature and ground-return points ran.

## Cause
The operating point that the transient starts from was reached only with the default gmin of 1e-12 S across every junction, and the first step without it did not converge. The trim search's operating points before it converged.

## Fix
The deck sets `option gmin=1e-15` just before the ring-down. A smaller gmin leaves less artificial conductance in the circuit, so the ringing is measured no less strictly. All 18 points then ran, with kick_decay from 8.4e-7 to 4.3e-6 (`signoff sim signoff/tiara.toml kick --corner tt,ss_cold,ff_hot --at temp=-40,27,105 --at lgnd=0.3n,0.45n` on commit 699806c).

These did not help: a 0.5 ps step cap, and a fresh operating point after the code was set.

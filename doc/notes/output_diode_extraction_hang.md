# Extraction of pa_output hangs on the divider diodes

## Symptom
The first `signoff run signoff/pa_output.toml --only drc,lvs` on the drawn pa_output stopped LVS after 60 minutes with Magic still running, and DRC reported two M1.b notches beside the collector strips of the divider diodes. Magic had written the whole extraction file in seconds. Its netlist writer was looping on a coupling capacitance of inf between each diode's base node and a small collector sliver.

## Cause
QD1 and QD2 are diode-connected fixed npn13G2 cells. Their base and collector strips were joined by Metal1 that left both strips sideways, beside the collector strip, to a short bar next to the cell. With that short, Magic splits the collector diffusion into a sliver of 0.44 um2 that it leaves off the joined node and gives an infinite coupling to it, and ext2spice never finishes formatting that value. The sideways collector extension also started 10 nm below the collector strip, which made the notch.

## Fix
Each diode's base leaves straight down and its collector straight up, and the two join in a loop away from the cell. Magic then sees one node, extraction of the whole core takes 4 s, LVS matches and DRC is clean (signoff run --only drc,lvs,pex, extracted layout). A separate test cell with one diode confirmed that the sideways short alone triggers the hang.

# Fill blockage over pa_output and Magic's extraction

## Symptom
With the fill blockage of `no_fill()` (one box of the core's outline on each nofill layer, datatype 23) drawn over pa_output, DRC reported GFil.i once, and LVS found the MIMs but no npn13G2, rppd or rsil (`signoff run signoff/pa_output.toml --only drc,lvs`). A first repair that kept the metal nofill layers passed DRC and LVS, but the extracted capacitance of every net fell: IN from 60.9 fF to 3.6 fF, OUT from 86.9 fF to 11.2 fF, VCASC from 152 fF to 71 fF (`signoff extract signoff/pa_output.toml`, summed capacitor values), and S21 at ss_cold and 105 C rose from 16.12 dB to 16.44 dB.

## Cause
The redrawn core is 432 um wide, and the kit's deck refuses a GatPoly:nofill shape larger than 400 um on either side (GFil.i). Magic's GDS input reads every nofill layer as an obstruction type in the plane of its layer, wherever that layer has no shape. Activ:nofill then lies in the plane that also holds poly and the HBT layers, so Magic extracts none of those devices under it. The Metal and TopMetal nofill layers fill the empty space of every metal plane, and Magic then counts no capacitance through them, so most of the wiring capacitance is lost without any warning. Each layer was tried alone on a copy of the GDS with `signoff extract`: GatPoly:nofill changed nothing, and NoMetFiller (160/0), which Magic reads as a comment, changed nothing either.

## Fix
layout/drawing.py has a second primitive, `block_fill()`, which pa_output calls just before it writes the GDS. It blocks the metal fill of every metal with one NoMetFiller box over the outline, which the kit's metal and top-metal filler scripts honour. GatPoly:nofill covers the outline in equal tiles of at most 400 um a side, one grid step apart. Activ:nofill covers the same tiles with a hole over every placed device that has Activ or poly (the HBT cells, the resistors and the taps), where the fill rules leave no room for fill anyway. DRC is clean, LVS matches, and the extracted capacitance is within 0.3% of the extraction without any blockage. `no_fill()` itself is unchanged, and its metal nofill layers should not be used on a core that signoff extracts with Magic.

A hole in the Activ blockage over only the poly brought back the resistors but not the HBTs, and a hole over only the HBTs' TRANS layer did the reverse, so the holes follow the device cells.

# Fill blockage breaks Magic's extraction

## Symptom
The first no-fill blockage of pa_driver drew the kit's no-fill purpose of Activ, GatPoly and every metal (layer n/23) over the whole core. `signoff run signoff/pa_driver.toml` then failed LVS: Magic found no npn13G2, rhigh or rppd, and each PMOS finger's gate became a net of its own. With the Activ blockage kept off the devices, LVS matched, but the extracted wiring capacitance fell from 905 fF to 546 fF. VCC to damp fell from 70 fF to 4 fF and OUT to VSS from 47 fF to 16 fF, so every bench would have simulated a core with less capacitance than it has. pa_output showed the same: with the metal blockages kept, IN fell from 60.9 fF to 3.6 fF and OUT from 86.9 fF to 11.2 fF, and S21 at ss_cold and 105 C rose by 0.32 dB. Its outline, 432 um wide, also broke GFil.i, because the kit's deck refuses a GatPoly no-fill shape over 400 um on a side.

## Cause
Magic's GDS input reads each n/23 layer as an obstruction type (obsactive, obspoly, obsm1 to obsm7) in the plane of the drawn layer, wherever that layer is not drawn. In the active plane it replaces the device types and poly contacts under it. In the metal planes it fills the space beside every wire, so the sidewall and fringe capacitance that reaches across that space is lost.

## Fix
layout/drawing.py now blocks metal fill with NoMetFiller (160/0), which the kit's metal and top-metal fillers honour on every metal and which Magic reads into its comment plane. The Activ and GatPoly no-fill layers stay 1.1 um off Activ, GatPoly, Cont and TRANS, which is as far as the kit's Activ and GatPoly fillers keep from them by themselves, and off the poly resistor bodies (PolyRes). With this blockage pa_driver passes DRC and LVS, and its extraction differs from that of the same core without the blockage by at most 2.6 fF on any net of the circuit (damp moves 2.6 fF from VCC to VSS). The floating nets that Magic gives the rsil bodies lose 21 fF, which reaches no terminal. These figures come from `signoff extract` of the drawn core of commit e87a406 with and without `no_fill()`. The Activ and GatPoly blockages are cut into tiles of at most 400 um a side, a grid step apart, for GFil.i. pa_output's extraction with this blockage matches the one without it on every signal net (IN 60.9 fF, OUT 86.9 fF, VCASC 151.7 fF) and differs by 12 fF on VSS (`signoff extract signoff/pa_output.toml` of commit 19d5dd7 with and without `no_fill()`).

## What did not work
- Clearing only the Activ blockage off the devices kept the metal blockages, and the capacitance loss above.
- A GatPoly blockage over the whole core took 6 fF off VCC to damp and added 3 fF to OUT to VSS.
- Clearing the blockages 1.1 um off Activ, GatPoly, Cont and TRANS but not off PolyRes lost every rsil in LVS, because an rsil body is drawn on PolyRes without GatPoly.
- In pa_output, a hole in the Activ blockage over only the poly brought back the resistors but not the HBTs, and a hole over only the HBTs' TRANS layer did the reverse.

## Open
The kit's Activ filler keeps off GatPoly but does not read PolyRes, and the blockage must leave the rsil bodies open. In pa_driver only XRSI (4 um by 10.2 um) is wide enough to take a 3.4 um Activ fill cell under its body. Check the chip's fill there.

* PA driver stage

.subckt pa_driver RFIN OUT VCC VSS PBIAS

* Input
XCIN RFIN input cap_cmim w=60u l=60u        ; 5.4 pF DC block, 12 ohm at 2.4 GHz, absorbed in the board match
XRS input base VSS rsil w=2u l=10.2u        ; 40 ohm base stopper against negative input resistance near 10 GHz
* Return the input snubber to VCC, because VSS carries the ground-return bounce and a snubber there exposes RFIN to it.
XRSI RFIN isnub VSS rsil w=4u l=10.2u       ; 20 ohm, loss above 5 GHz for the stability factor
XCSI isnub VCC cap_cmim w=15u l=15u         ; 0.34 pF, the MIM corner moved S21 by 0.26 dB for each 10% at 0.6 pF

* Common-emitter stage
XQ1 OUT base emit VSS npn13G2 Nx=4          ; 6.1 mA from the current source, ikf 9 mA
* Degeneration, the AC load and the output stage's emitter resistors are all rppd, so the chain gain follows neither
* the resistor corner nor temperature. The degeneration also sets the ground-return loop, which grows as it shrinks.
XRE emit VSS VSS rppd w=24.2u l=3.27u       ; 38 ohm
XRB OUT base VSS rppd w=1u l=21.4u          ; 5.6 kohm collector-feedback bias, Vce near Vbe + 0.1 V

* Shunt feedback
XRF OUT fb VSS rsil w=2u l=130u             ; 455 ohm, sets the input resistance and the driver gain; its corner lowers the fast gain
XCF fb base cap_cmim w=60u l=60u            ; 5.4 pF DC block

* Interstage load
XRL OUT load VSS rppd w=2u l=3.35u          ; 468 ohm, the driver load now that the source is high impedance
XCL load VSS cap_cmim w=50u l=50u           ; 3.75 pF DC block
XCD OUT VSS cap_cmim w=16u l=16u            ; 0.4 pF roll-off above the band

* Collector current source
* A PMOS mirror of IBIAS sets Ic, so the driver's current and gain no longer follow VCC, the resistor corners
* and temperature. It feeds OUT through the damping resistor, and its drain capacitance to VCC (a few tenths of a pF as drawn)
* takes the place of the damping capacitor, which above the band ties DRIVE to the bench ground held by VCC.
XMP0 PBIAS PBIAS VCC VCC sg13_hv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; diode of the 10 uA leg
XMP1 damp PBIAS VCC VCC sg13_hv_pmos w=1297.2u l=1u ng=47 ad=246.47p as=246.47p pd=1315.06u ps=1315.06u ; 648 times the diode, 6.1 mA
XCPB PBIAS VCC cap_cmim w=26u l=26u         ; 1 pF, holds the gate against the drain swing
* XRDMP carries the whole collector current. An rsil wide enough for its contacts put 0.18 pF of body on OUT,
* so it is rppd, whose contact bars carry 6.2 mA at 9 um and whose body is 60 um2.
XRDMP OUT damp VSS rppd w=9u l=6.66u         ; 200 ohm, isolates the source's capacitance in the band

.ends pa_driver

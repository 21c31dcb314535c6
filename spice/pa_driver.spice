* PA driver stage

.subckt pa_driver RFIN OUT VCC VSS PBIAS

* Input
XCIN RFIN input cap_cmim w=60u l=60u        ; 5.4 pF DC block, 12 ohm at 2.4 GHz, absorbed in the board match
XRS input base VSS rsil w=2u l=10.2u        ; 40 ohm base stopper against negative input resistance near 10 GHz
* Return the input snubber to VCC, because VSS carries the ground-return bounce and a snubber there exposes RFIN to it.
XRSI RFIN isnub VSS rsil w=4u l=10.2u       ; 20 ohm, loss above 5 GHz for the stability factor
XCSI isnub VCC cap_cmim w=20u l=20u         ; 0.6 pF, -j110 ohm at 2.4 GHz

* Common-emitter stage
XQ1 OUT base emit VSS npn13G2 Nx=4          ; 6.1 mA from the current source, ikf 9 mA
* The rhigh part falls with temperature while the output stage's rsil emitter resistors rise, so the chain gain stays flat.
XRE emit emit_mid VSS rppd w=24.2u l=0.6u   ; 9.3 ohm of the 32.5 ohm degeneration, stable part
XRE2 emit_mid VSS VSS rhigh w=63.1u l=0.96u ; 23.2 ohm, rhigh for its -2300 ppm/K, at the shortest length its PCell draws
XRB OUT base VSS rppd w=1u l=21.4u          ; 5.6 kohm collector-feedback bias, Vce near Vbe + 0.1 V

* Shunt feedback
XRF OUT fb VSS rsil w=2u l=106u             ; 375 ohm, sets the input resistance and the driver gain
XCF fb base cap_cmim w=60u l=60u            ; 5.4 pF DC block

* Interstage load
* The AC load is rsil so that the driver gain rises with the output stage's rsil emitter resistors and cancels their spread.
XRL OUT load VSS rsil w=2u l=113u           ; 400 ohm, the driver load now that the source is high impedance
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

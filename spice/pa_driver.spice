* PA driver stage

.subckt pa_driver RFIN OUT VCC VSS PBIAS GAIN VDD_LOGIC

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

* Low-gain step
* Both branches hang on MIMs and return to VSS through a switch, so the DC point of the stage, DRIVE's DC level
* and the charge on the output stage's coupling MIMs are the same in both modes. A keeper holds each switch drain
* at VSS while it is open, so closing it moves no charge through the MIM.
XCGO OUT gout cap_cmim w=50u l=50u          ; 3.75 pF, 18 ohm at 2.4 GHz
XRGO gout gosw VSS rppd w=10u l=0.8u        ; 21 ohm, with the switch about 35 ohm on OUT, which with the base branch takes 10 dB
XMGO gosw gsw VSS VSS sg13_hv_nmos w=60u l=0.45u ng=8 ad=10.8p as=10.8p pd=67.2u ps=67.2u ; about 15 ohm closed, small drain capacitance open
XRKO gosw VSS VSS rhigh w=0.5u l=7.5u       ; 20 kohm keeper
XCGB base gbase cap_cmim w=50u l=50u        ; 3.75 pF
XRGB gbase gbsw VSS rppd w=4u l=1.8u        ; 117 ohm on the base, which restores the input match that the OUT branch upsets
XMGB gbsw gsw VSS VSS sg13_hv_nmos w=30u l=0.45u ng=4 ad=5.4p as=5.4p pd=33.6u ps=33.6u ; half the OUT switch
XRKB gbsw VSS VSS rhigh w=0.5u l=7.5u       ; 20 kohm keeper

* GAIN level shifter
* Every device is sg13_hv, because the input stage must switch at 1.08 V and -40 C and the rest sees VCC.
XMGIP gainb GAIN VDD_LOGIC VDD_LOGIC sg13_hv_pmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; complement for the shifter
XMGIN gainb GAIN VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMLSP1 glow ghigh VCC VCC sg13_hv_pmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u         ; weak, so a 1.08 V gate on the NMOS side still flips it
XMLSP2 ghigh glow VCC VCC sg13_hv_pmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u
XMLSN1 glow GAIN VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u        ; 8 times the PMOS W/L
XMLSN2 ghigh gainb VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u
* The switch gates close when GAIN is low.
* Their channel charge reaches DRIVE through the MIMs, and a fast edge pushed it into the output stage's bases
* as an Iq step of 1.5%, so the gates are driven through 100 kohm and move over some 60 ns.
XMGDP gdrive ghigh VCC VCC sg13_hv_pmos w=2u l=1u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMGDN gdrive ghigh VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u
XRGD gdrive gsw VSS rhigh w=0.5u l=36.8u     ; 100 kohm into 0.2 pF of switch gates

.ends pa_driver

* Tiara-bias current DAC and HBT bias mirror
.subckt bias_dac IBIAS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN VBIAS VCC VDD_LOGIC VSS PBIAS

* input device and gate-line follower
* Every NMOS of the mirror uses 2 um by 10 um fingers, so the ratios hold at any corner.
XMIN IBIAS ngate sin VSS sg13_hv_nmos w=16u l=10u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u
* dummy switch, same drop as a cell switch that is on
XMSIN sin VDD_LOGIC VSS VSS sg13_hv_nmos w=16u l=0.5u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u
* A cell that switches on pulls charge from the gate line through its Cgs. The follower and its 40 uA sink
* give the line about 2 kohm, so it recovers in a few ns instead of the 100 ns of a plain diode.
* At 8 um the follower and the IBIAS node rang for 250 ns after a code step at the slow, hot, low-supply point.
XMFOLLOW VCC IBIAS ngate VSS sg13_hv_nmos w=16u l=1u ng=2 ad=9.6p as=9.6p pd=33.2u ps=33.2u
XMSINK ngate ngate VSS VSS sg13_hv_nmos w=64u l=10u ng=32 ad=38.4p as=38.4p pd=129.2u ps=129.2u
* IBIAS clamp
* The follower's drain is VCC, so while VCC is below about 1 V the IBIAS pin had no path and the 10 uA source
* drove it to 14 V. Two stacked diodes to the gate line bound it near 3.4 V and leak under 1 nA in operation.
XMCLAMPA IBIAS IBIAS clampmid VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u
XMCLAMPB clampmid clampmid ngate VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u

* binary cells
* Each cell is switched at its source, so a 1.08 V gate drives a switch whose source is at VSS.
XMCELL0 sum ngate scell0 VSS sg13_hv_nmos w=2u l=10u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMSW0 scell0 CODE0 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMCELL1 sum ngate scell1 VSS sg13_hv_nmos w=4u l=10u ng=2 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMSW1 scell1 CODE1 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMCELL2 sum ngate scell2 VSS sg13_hv_nmos w=8u l=10u ng=4 ad=4.8p as=4.8p pd=17.2u ps=17.2u
XMSW2 scell2 CODE2 VSS VSS sg13_hv_nmos w=8u l=0.5u ng=4 ad=4.8p as=4.8p pd=17.2u ps=17.2u
XMCELL3 sum ngate scell3 VSS sg13_hv_nmos w=16u l=10u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u
XMSW3 scell3 CODE3 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u
XMCELL4 sum ngate scell4 VSS sg13_hv_nmos w=32u l=10u ng=16 ad=19.2p as=19.2p pd=65.2u ps=65.2u
XMSW4 scell4 CODE4 VSS VSS sg13_hv_nmos w=32u l=0.5u ng=16 ad=19.2p as=19.2p pd=65.2u ps=65.2u
XMCELL5 sum ngate scell5 VSS sg13_hv_nmos w=64u l=10u ng=32 ad=38.4p as=38.4p pd=129.2u ps=129.2u
XMSW5 scell5 CODE5 VSS VSS sg13_hv_nmos w=64u l=0.5u ng=32 ad=38.4p as=38.4p pd=129.2u ps=129.2u

* half-step cell, off while EN is high
* The search keeps the largest code at or below the target. Half a step added once EN falls centres the result.
* Two unit devices in series make half a unit without a narrow device.
XMHALFA sum ngate shalf VSS sg13_hv_nmos w=2u l=10u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMHALFB shalf ngate shalfsw VSS sg13_hv_nmos w=2u l=10u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMSHALF shalfsw halfon VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMHALFINVP halfon EN VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u ; the kit's inverter sizes, ample for one switch gate
XMHALFINVN halfon EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u                 ; thin oxide, so it switches at 1.08 V and -40 C

* base cell, 47 units, puts code 32 at the target at tt
XMBASE sum ngate sbase VSS sg13_hv_nmos w=94u l=10u ng=47 ad=56.4p as=56.4p pd=189.2u ps=189.2u
XMSBASE sbase VDD_LOGIC VSS VSS sg13_hv_nmos w=94u l=0.5u ng=47 ad=56.4p as=56.4p pd=189.2u ps=189.2u

* driver bias leg, 8 units, sinks 10 uA from the driver's PMOS mirror
* A larger leg loads the gate line and slows Iq's settling after a code step at hot corners.
XMDRV PBIAS ngate sdrv VSS sg13_hv_nmos w=16u l=10u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u
XMSDRV sdrv VDD_LOGIC VSS VSS sg13_hv_nmos w=16u l=0.5u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u

* PMOS fold, gain 2.4
XMPIN sum sum VCC VCC sg13_hv_pmos w=50u l=2u ng=5 ad=30p as=30p pd=101.2u ps=101.2u
XMPOUT ref sum VCC VCC sg13_hv_pmos w=120u l=2u ng=12 ad=72p as=72p pd=241.2u ps=241.2u

* reference HBT, one seventh of an output instance
* Its emitter and ballast resistors are 7 units of the output array's own resistors in series, so both track over corners.
XQREF cref bref eref VSS npn13G2 Nx=1
* Drop about 0.5 V in the collector to keep Vce near the output array's and below 1.6 V at -40 C.
XRCREF ref cref VSS rppd w=1u l=7.5u
XRB1 VBIAS b1 VSS rppd w=1u l=7.5u
XRB2 b1 b2 VSS rppd w=1u l=7.5u
XRB3 b2 b3 VSS rppd w=1u l=7.5u
XRB4 b3 b4 VSS rppd w=1u l=7.5u
XRB5 b4 b5 VSS rppd w=1u l=7.5u
XRB6 b5 b6 VSS rppd w=1u l=7.5u
XRB7 b6 bref VSS rppd w=1u l=7.5u
XRE1 eref e1 VSS rppd w=8u l=2.2u
XRE2 e1 e2 VSS rppd w=8u l=2.2u
XRE3 e2 e3 VSS rppd w=8u l=2.2u
XRE4 e3 e4 VSS rppd w=8u l=2.2u
XRE5 e4 e5 VSS rppd w=8u l=2.2u
XRE6 e5 e6 VSS rppd w=8u l=2.2u
XRE7 e6 VSS VSS rppd w=8u l=2.2u

* follower and pull-down
XQFOLLOW VCC ref VBIAS VSS npn13G2 Nx=1
* 100 uA pull-down, so VBIAS can fall when the base current demand falls
XMPULL VBIAS ngate VSS VSS sg13_hv_nmos w=32u l=2u ng=4 ad=19.2p as=19.2p pd=65.2u ps=65.2u

* compensation and RF bypass
* 3.8 pF at ref makes it the dominant pole of the mirror loop and damps the follower's inductive
* output against the 3.8 pF bypass at VBIAS (17 ohm at 2.4 GHz), whose peak would otherwise reach 570 ohm.
XCCOMP ref VSS cap_cmim w=50u l=50u
XCBYPASS VBIAS VSS cap_cmim w=50u l=50u

* estimated wire loads
CWSUM sum VSS 10f
CWSIN sin VSS 2f
CWSCELL0 scell0 VSS 1f
CWSCELL1 scell1 VSS 1f
CWSCELL2 scell2 VSS 2f
CWSCELL3 scell3 VSS 2f
CWSCELL4 scell4 VSS 3f
CWSCELL5 scell5 VSS 5f
CWSHALF shalf VSS 1f
CWSHALFSW shalfsw VSS 1f
CWHALFON halfon VSS 1f
CWSBASE sbase VSS 5f
CWB1 b1 VSS 1f
CWB2 b2 VSS 1f
CWB3 b3 VSS 1f
CWB4 b4 VSS 1f
CWB5 b5 VSS 1f
CWB6 b6 VSS 1f
CWE1 e1 VSS 1f
CWE2 e2 VSS 1f
CWE3 e3 VSS 1f
CWE4 e4 VSS 1f
CWE5 e5 VSS 1f
CWE6 e6 VSS 1f
CWREF ref VSS 5f
CWCREF cref VSS 2f
CWBREF bref VSS 2f
CWEREF eref VSS 2f
CWIBIAS IBIAS VSS 5f
CWGATE ngate VSS 10f
CWCLAMP clampmid VSS 1f
CWSDRV sdrv VSS 3f
.ends bias_dac

* Tiara-bias current DAC and HBT bias mirror
.subckt bias_dac IBIAS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN VBIAS VCC VDD_LOGIC VSS PBIAS

* input device and gate-line follower
* Every NMOS of the mirror uses 2 um by 10 um fingers, so the ratios hold at any corner.
xmin IBIAS NGATE sin VSS sg13_hv_nmos w=16u l=10u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u
* dummy switch, same drop as a cell switch that is on
xmsin sin VDD_LOGIC VSS VSS sg13_hv_nmos w=16u l=0.5u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u
* A cell that switches on pulls charge from the gate line through its Cgs. The follower and its 40 uA sink
* give the line about 2 kohm, so it recovers in a few ns instead of the 100 ns of a plain diode.
* At 8 um the follower and the IBIAS node rang for 250 ns after a code step at the slow, hot, low-supply point.
xmfollow VCC IBIAS NGATE VSS sg13_hv_nmos w=16u l=1u ng=2 ad=9.6p as=9.6p pd=33.2u ps=33.2u
xmsink NGATE NGATE VSS VSS sg13_hv_nmos w=64u l=10u ng=32 ad=38.4p as=38.4p pd=129.2u ps=129.2u
* IBIAS clamp
* The follower's drain is VCC, so while VCC is below about 1 V the IBIAS pin had no path and the 10 uA source
* drove it to 14 V. Two stacked diodes to the gate line bound it near 3.4 V and leak under 1 nA in operation.
xmclampa IBIAS IBIAS clampmid VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u
xmclampb clampmid clampmid NGATE VSS sg13_hv_nmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u

* binary cells
* Each cell is switched at its source, so a 1.08 V gate drives a switch whose source is at VSS.
xmcell0 SUM NGATE scell0 VSS sg13_hv_nmos w=2u l=10u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
xmsw0 scell0 CODE0 VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
xmcell1 SUM NGATE scell1 VSS sg13_hv_nmos w=4u l=10u ng=2 ad=2.4p as=2.4p pd=9.2u ps=9.2u
xmsw1 scell1 CODE1 VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2 ad=2.4p as=2.4p pd=9.2u ps=9.2u
xmcell2 SUM NGATE scell2 VSS sg13_hv_nmos w=8u l=10u ng=4 ad=4.8p as=4.8p pd=17.2u ps=17.2u
xmsw2 scell2 CODE2 VSS VSS sg13_hv_nmos w=8u l=0.5u ng=4 ad=4.8p as=4.8p pd=17.2u ps=17.2u
xmcell3 SUM NGATE scell3 VSS sg13_hv_nmos w=16u l=10u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u
xmsw3 scell3 CODE3 VSS VSS sg13_hv_nmos w=16u l=0.5u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u
xmcell4 SUM NGATE scell4 VSS sg13_hv_nmos w=32u l=10u ng=16 ad=19.2p as=19.2p pd=65.2u ps=65.2u
xmsw4 scell4 CODE4 VSS VSS sg13_hv_nmos w=32u l=0.5u ng=16 ad=19.2p as=19.2p pd=65.2u ps=65.2u
xmcell5 SUM NGATE scell5 VSS sg13_hv_nmos w=64u l=10u ng=32 ad=38.4p as=38.4p pd=129.2u ps=129.2u
xmsw5 scell5 CODE5 VSS VSS sg13_hv_nmos w=64u l=0.5u ng=32 ad=38.4p as=38.4p pd=129.2u ps=129.2u

* half-step cell, off while EN is high
* The search keeps the largest code at or below the target. Half a step added once EN falls centres the result.
* Two unit devices in series make half a unit without a narrow device.
xmhalfa SUM NGATE shalf VSS sg13_hv_nmos w=2u l=10u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
xmhalfb shalf NGATE shalfsw VSS sg13_hv_nmos w=2u l=10u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
xmshalf shalfsw halfon VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
xmhalfinvp halfon EN VDD_LOGIC VDD_LOGIC sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u ; the kit's inverter sizes, ample for one switch gate
xmhalfinvn halfon EN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u                 ; thin oxide, so it switches at 1.08 V and -40 C

* base cell, 51 units, puts code 32 at the target at tt
xmbase SUM NGATE sbase VSS sg13_hv_nmos w=102u l=10u ng=51 ad=61.2p as=61.2p pd=205.2u ps=205.2u
xmsbase sbase VDD_LOGIC VSS VSS sg13_hv_nmos w=102u l=0.5u ng=51 ad=61.2p as=61.2p pd=205.2u ps=205.2u

* driver bias leg, 8 units, sinks 10 uA from the driver's PMOS mirror
* A larger leg loads the gate line and slows Iq's settling after a code step at hot corners.
xmdrv PBIAS NGATE sdrv VSS sg13_hv_nmos w=16u l=10u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u
xmsdrv sdrv VDD_LOGIC VSS VSS sg13_hv_nmos w=16u l=0.5u ng=8 ad=9.6p as=9.6p pd=33.2u ps=33.2u

* PMOS fold, gain 2.4
xmpin SUM SUM VCC VCC sg13_hv_pmos w=50u l=2u ng=5 ad=30p as=30p pd=101.2u ps=101.2u
xmpout REF SUM VCC VCC sg13_hv_pmos w=120u l=2u ng=12 ad=72p as=72p pd=241.2u ps=241.2u

* reference HBT, one seventh of an output instance
* Its emitter and ballast resistors are 7 units of the output array's own resistors in series, so both track over corners.
xqref CREF BREF EREF VSS npn13G2 Nx=1
* Drop about 0.5 V in the collector to keep Vce near the output array's and below 1.6 V at -40 C.
xrcref REF CREF VSS rppd w=1u l=7.5u
xrb1 VBIAS b1 VSS rppd w=1u l=7.5u
xrb2 b1 b2 VSS rppd w=1u l=7.5u
xrb3 b2 b3 VSS rppd w=1u l=7.5u
xrb4 b3 b4 VSS rppd w=1u l=7.5u
xrb5 b4 b5 VSS rppd w=1u l=7.5u
xrb6 b5 b6 VSS rppd w=1u l=7.5u
xrb7 b6 BREF VSS rppd w=1u l=7.5u
xre1 EREF e1 VSS rsil w=2u l=17.2u
xre2 e1 e2 VSS rsil w=2u l=17.2u
xre3 e2 e3 VSS rsil w=2u l=17.2u
xre4 e3 e4 VSS rsil w=2u l=17.2u
xre5 e4 e5 VSS rsil w=2u l=17.2u
xre6 e5 e6 VSS rsil w=2u l=17.2u
xre7 e6 VSS VSS rsil w=2u l=17.2u

* follower and pull-down
xqfollow VCC REF VBIAS VSS npn13G2 Nx=1
* 100 uA pull-down, so VBIAS can fall when the base current demand falls
xmpull VBIAS NGATE VSS VSS sg13_hv_nmos w=32u l=2u ng=4 ad=19.2p as=19.2p pd=65.2u ps=65.2u

* compensation and RF bypass
* 3.8 pF at REF makes it the dominant pole of the mirror loop and damps the follower's inductive
* output against the 3.8 pF bypass at VBIAS (17 ohm at 2.4 GHz), whose peak would otherwise reach 570 ohm.
xccomp REF VSS cap_cmim w=50u l=50u
xcbypass VBIAS VSS cap_cmim w=50u l=50u

* estimated wire loads
cwsum SUM VSS 10f
cwsin sin VSS 2f
cwscell0 scell0 VSS 1f
cwscell1 scell1 VSS 1f
cwscell2 scell2 VSS 2f
cwscell3 scell3 VSS 2f
cwscell4 scell4 VSS 3f
cwscell5 scell5 VSS 5f
cwshalf shalf VSS 1f
cwshalfsw shalfsw VSS 1f
cwhalfon halfon VSS 1f
cwsbase sbase VSS 5f
cwb1 b1 VSS 1f
cwb2 b2 VSS 1f
cwb3 b3 VSS 1f
cwb4 b4 VSS 1f
cwb5 b5 VSS 1f
cwb6 b6 VSS 1f
cwe1 e1 VSS 1f
cwe2 e2 VSS 1f
cwe3 e3 VSS 1f
cwe4 e4 VSS 1f
cwe5 e5 VSS 1f
cwe6 e6 VSS 1f
cwref REF VSS 5f
cwcref CREF VSS 2f
cwbref BREF VSS 2f
cweref EREF VSS 2f
cwibias IBIAS VSS 5f
cwgate NGATE VSS 10f
cwclamp clampmid VSS 1f
cwsdrv sdrv VSS 3f
.ends bias_dac

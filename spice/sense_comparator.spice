* Tiara-bias Iq sense comparator
.subckt sense_comparator VCC VCCPA IREF CLK EN OUT VDD_LOGIC VSS

* Rsense, 10 units in parallel
* Rsense and Rref use one unit geometry, so their ratio holds at any corner.
XRS0 VCC VCCPA VSS rsil w=4u l=67.5u        ; 120 ohm unit, 1.5 mA at most at code 63
XRS1 VCC VCCPA VSS rsil w=4u l=67.5u
XRS2 VCC VCCPA VSS rsil w=4u l=67.5u
XRS3 VCC VCCPA VSS rsil w=4u l=67.5u
XRS4 VCC VCCPA VSS rsil w=4u l=67.5u
XRS5 VCC VCCPA VSS rsil w=4u l=67.5u
XRS6 VCC VCCPA VSS rsil w=4u l=67.5u
XRS7 VCC VCCPA VSS rsil w=4u l=67.5u
XRS8 VCC VCCPA VSS rsil w=4u l=67.5u
XRS9 VCC VCCPA VSS rsil w=4u l=67.5u

* Rref, 10 units in series
XRR0 VCC ref1 VSS rsil w=4u l=67.5u         ; same unit as Rsense, 1.2 kohm in all, 120 mV at 100 uA
XRR1 ref1 ref2 VSS rsil w=4u l=67.5u
XRR2 ref2 ref3 VSS rsil w=4u l=67.5u
XRR3 ref3 ref4 VSS rsil w=4u l=67.5u
XRR4 ref4 ref5 VSS rsil w=4u l=67.5u
XRR5 ref5 ref6 VSS rsil w=4u l=67.5u
XRR6 ref6 ref7 VSS rsil w=4u l=67.5u
XRR7 ref7 ref8 VSS rsil w=4u l=67.5u
XRR8 ref8 ref9 VSS rsil w=4u l=67.5u
XRR9 ref9 IREF VSS rsil w=4u l=67.5u

* Strobe and enable logic at VDD_LOGIC
* Every device is sg13_hv, because it must still switch at 1.08 V and -40 C and also take the VCC-level gates below.
XMENBP enbl EN VDD_LOGIC VDD_LOGIC sg13_hv_pmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u      ; PMOS twice the NMOS, ample at 2 MHz
XMENBN enbl EN VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u                   ; minimum length
XMNORPA norm CLK VDD_LOGIC VDD_LOGIC sg13_hv_pmos w=8u l=0.5u ng=1 ad=4.8p as=4.8p pd=17.2u ps=17.2u   ; doubled again for the series pair
XMNORPB strl enbl norm VDD_LOGIC sg13_hv_pmos w=8u l=0.5u ng=1 ad=4.8p as=4.8p pd=17.2u ps=17.2u
XMNORNA strl CLK VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u                 ; strobe is CLK low while EN is high
XMNORNB strl enbl VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMSTRBP strbl strl VDD_LOGIC VDD_LOGIC sg13_hv_pmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u   ; complement for the level shifter
XMSTRBN strbl strl VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u

* Strobe level shifter
XMLSP1 strbh strh VCC VCC sg13_hv_pmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u          ; weak, so a 1.08 V gate on the NMOS side still flips it
XMLSP2 strh strbh VCC VCC sg13_hv_pmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u
XMLSN1 strbh strl VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u        ; 8 times the PMOS W/L
XMLSN2 strh strbl VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u
* The strobe driver has an equal dummy load on the other side, so the shifter sees one load in both states.
XMSTRP strobe strbh VCC VCC sg13_hv_pmos w=8u l=0.5u ng=1 ad=4.8p as=4.8p pd=17.2u ps=17.2u    ; drives the latch tail and four reset PMOS
XMSTRN strobe strbh VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMSTRDP strdummy strh VCC VCC sg13_hv_pmos w=8u l=0.5u ng=1 ad=4.8p as=4.8p pd=17.2u ps=17.2u  ; dummy, same as the driver
XMSTRDN strdummy strh VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u

* Enable level shifter
XMLSP3 enbh enh VCC VCC sg13_hv_pmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u            ; same as the strobe shifter
XMLSP4 enh enbh VCC VCC sg13_hv_pmos w=1u l=1u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u
XMLSN3 enbh EN VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMLSN4 enh enbl VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u

* Preamplifier bias, off while EN is low
* The loads below are the same rhigh as this chain, so the stage drops track over corners.
XMBIASSW bsw enbh VCC VCC sg13_hv_pmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u         ; switch, small drop at 10 uA
XRB0 bsw rb1 VSS rhigh w=1u l=17u                                                             ; 23 kohm unit, 230 kohm in all for about 10 uA
XRB1 rb1 rb2 VSS rhigh w=1u l=17u
XRB2 rb2 rb3 VSS rhigh w=1u l=17u
XRB3 rb3 rb4 VSS rhigh w=1u l=17u
XRB4 rb4 rb5 VSS rhigh w=1u l=17u
XRB5 rb5 rb6 VSS rhigh w=1u l=17u
XRB6 rb6 rb7 VSS rhigh w=1u l=17u
XRB7 rb7 rb8 VSS rhigh w=1u l=17u
XRB8 rb8 rb9 VSS rhigh w=1u l=17u
XRB9 rb9 nbias VSS rhigh w=1u l=17u
XMBIAS nbias nbias VSS VSS sg13_hv_nmos w=2u l=2u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u        ; mirror input, the tails copy it by 4
XMBIASOFF nbias enbh VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u    ; holds the tails off while EN is low

* First gain stage
XMTAIL1 tail1 nbias VSS VSS sg13_hv_nmos w=8u l=2u ng=1 ad=4.8p as=4.8p pd=17.2u ps=17.2u      ; 40 uA
XMINM pre1m VCCPA tail1 VSS sg13_hv_nmos w=400u l=2.5u ng=40 ad=240p as=240p pd=801.2u ps=801.2u ; 1000 um2 for about 0.3 mV of own offset, near weak inversion for a high gm/Id
XMINP pre1p IREF tail1 VSS sg13_hv_nmos w=400u l=2.5u ng=40 ad=240p as=240p pd=801.2u ps=801.2u
XRL1M VCC pre1m VSS rhigh w=8u l=136u       ; 23 kohm, 8 um wide because the kit's 10 nm width mismatch is 1% at 1 um
XRL1P VCC pre1p VSS rhigh w=8u l=136u

* Second gain stage
XMTAIL2 tail2 nbias VSS VSS sg13_hv_nmos w=8u l=2u ng=1 ad=4.8p as=4.8p pd=17.2u ps=17.2u      ; 40 uA
XM2M prem pre1p tail2 VSS sg13_hv_nmos w=40u l=2u ng=4 ad=24p as=24p pd=81.2u ps=81.2u         ; lifts the preamplifier gain to 47 at tt
XM2P prep pre1m tail2 VSS sg13_hv_nmos w=40u l=2u ng=4 ad=24p as=24p pd=81.2u ps=81.2u
XRL2M VCC prem VSS rhigh w=4u l=68u         ; 23 kohm
XRL2P VCC prep VSS rhigh w=4u l=68u
* Each output holds the latch's kickback well below the signal. Without it the side that the signal favours is
* kicked furthest and the latch flips.
XCPREM VCC prem cap_cmim w=18u l=18u        ; 0.5 pF
XCPREP VCC prep cap_cmim w=18u l=18u

* Regenerative latch, evaluates while the strobe is high
* Its own offset is about 10 mV (sigma), which the preamplifier gain divides to 0.2 mV at the input.
XMLTAIL ltail strobe VSS VSS sg13_hv_nmos w=8u l=0.5u ng=1 ad=4.8p as=4.8p pd=17.2u ps=17.2u   ; fast tail switch
XMLINP xp prep ltail VSS sg13_hv_nmos w=8u l=2u ng=1 ad=4.8p as=4.8p pd=17.2u ps=17.2u         ; long gates for matching
XMLINM xm prem ltail VSS sg13_hv_nmos w=8u l=2u ng=1 ad=4.8p as=4.8p pd=17.2u ps=17.2u
XMLNP lp lm xp VSS sg13_hv_nmos w=4u l=1u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u                 ; cross-coupled pairs
XMLNM lm lp xm VSS sg13_hv_nmos w=4u l=1u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMLPP lp lm VCC VCC sg13_hv_pmos w=4u l=1u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMLPM lm lp VCC VCC sg13_hv_pmos w=4u l=1u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMRLP lp strobe VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u           ; resets every latch node to VCC while the strobe is low
XMRLM lm strobe VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMRXP xp strobe VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMRXM xm strobe VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u

* Latch output buffers
* The SR gates' input load depends on the state they hold, so equal inverters keep it off the latch nodes.
XMBUFPP setp lp VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u          ; small load on the latch
XMBUFPN setp lp VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u
XMBUFMP setm lm VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMBUFMN setm lm VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u

* Decision hold
* A NOR SR latch takes the decision when one latch side falls and keeps it while the latch is reset,
* so OUT stays valid across the rising CLK edge and until the next strobe regenerates.
XMQP1 qx setp VCC VCC sg13_hv_pmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u            ; series PMOS at four times the NMOS width
XMQP2 q qb qx VCC sg13_hv_pmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMQN1 q setp VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u              ; minimum
XMQN2 q qb VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u
XMQBP1 qbx setm VCC VCC sg13_hv_pmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMQBP2 qb q qbx VCC sg13_hv_pmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u
XMQBN1 qb setm VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u
XMQBN2 qb q VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.6p as=0.6p pd=3.2u ps=3.2u

* Output at VDD_LOGIC
* The first inverter runs from VDD_LOGIC with a VCC-level gate, so its PMOS is held off by the full VCC - VDD_LOGIC.
XMOUTAP outb q VDD_LOGIC VDD_LOGIC sg13_hv_pmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u ; PMOS twice the NMOS
XMOUTAN outb q VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=1.2p as=1.2p pd=5.2u ps=5.2u
XMOUTBP OUT outb VDD_LOGIC VDD_LOGIC sg13_hv_pmos w=8u l=0.5u ng=1 ad=4.8p as=4.8p pd=17.2u ps=17.2u ; drives the pin and the logic input
XMOUTBN OUT outb VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=2.4p as=2.4p pd=9.2u ps=9.2u

* Estimated wire loads
CWREF1 ref1 VSS 2f
CWREF2 ref2 VSS 2f
CWREF3 ref3 VSS 2f
CWREF4 ref4 VSS 2f
CWREF5 ref5 VSS 2f
CWREF6 ref6 VSS 2f
CWREF7 ref7 VSS 2f
CWREF8 ref8 VSS 2f
CWREF9 ref9 VSS 2f
CWRB1 rb1 VSS 1f
CWRB2 rb2 VSS 1f
CWRB3 rb3 VSS 1f
CWRB4 rb4 VSS 1f
CWRB5 rb5 VSS 1f
CWRB6 rb6 VSS 1f
CWRB7 rb7 VSS 1f
CWRB8 rb8 VSS 1f
CWRB9 rb9 VSS 1f
CWVCCPA VCCPA VSS 20f
CWIREF IREF VSS 10f
CWENBL enbl VSS 3f
CWNORM norm VSS 1f
CWSTRL strl VSS 3f
CWSTRBL strbl VSS 3f
CWSTRH strh VSS 3f
CWSTRBH strbh VSS 3f
CWSTROBE strobe VSS 8f
CWSTRDUMMY strdummy VSS 1f
CWENH enh VSS 2f
CWENBH enbh VSS 4f
CWBSW bsw VSS 2f
CWNBIAS nbias VSS 3f
CWTAIL1 tail1 VSS 5f
CWTAIL2 tail2 VSS 3f
CWPRE1M pre1m VSS 5f
CWPRE1P pre1p VSS 5f
CWPREM prem VSS 5f
CWPREP prep VSS 5f
CWLTAIL ltail VSS 2f
CWXP xp VSS 2f
CWXM xm VSS 2f
CWLP lp VSS 3f
CWLM lm VSS 3f
CWQ q VSS 3f
CWQB qb VSS 3f
CWSETP setp VSS 2f
CWSETM setm VSS 2f
CWQX qx VSS 1f
CWQBX qbx VSS 1f
CWOUTB outb VSS 2f
CWOUT OUT VSS 5f

.ends sense_comparator

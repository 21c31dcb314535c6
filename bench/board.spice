* Tiara-bias test board

* Ground return of every bench, 0.3 nH unless a run sets lgnd (signoff sim ... --at lgnd=0.45n)
.param lgnd = 0.3n

.subckt board RFSRC RFIN RFOUT RFLOAD VCC VCCPA VSS VDD_LOGIC IBIAS IREF ramp=0 tramp=0.5u iref=100u ibias=10u probe=0
+ lin=6.5n cin=0.4p lchoke=10n cout=0.74p lout=3.7n lgnd=0.3n

* Ground return
* The probe source is 0 V and carries AC only with probe=1, so other benches are unchanged.
Vprobe VSS gnd_probe DC 0 AC {probe}
Lgnd gnd_probe 0 {lgnd}

* Input match
Lin RFSRC in_l {lin}
Rin_loss in_l RFIN {6.2832*2.4e9*lin/30}
Cin RFSRC 0 {cin}

* Collector choke and Iq ammeter
Viq VCCPA choke_top DC 0
Lchoke choke_top choke_r {lchoke}
Rchoke_loss choke_r RFOUT {6.2832*2.4e9*lchoke/30}
Cvccpa VCCPA 0 1n

* Output match
* Cout is small because the choke and the chip's snubber also load RFOUT. The three together present about 100 ohm.
Cout RFOUT 0 {cout}
Lout RFOUT out_l {lout}
Rout_loss out_l out_dc {6.2832*2.4e9*lout/30}
Cblock out_dc RFLOAD 100p

* Supplies
Vvcc vcc_src 0 DC {vdd} PWL(0 {vdd*(1-ramp)} {tramp} {vdd})
Rvcc vcc_src vcc_board 0.1
Cvcc vcc_board 0 100n
Vicc vcc_board VCC DC 0
Vlogic logic_src 0 DC {vdd_logic} PWL(0 {vdd_logic*(1-ramp)} {tramp} {vdd_logic})
Rlogic logic_src logic_board 0.1
Clogic logic_board 0 100n
Vilogic logic_board VDD_LOGIC DC 0

* Reference currents
Ibias 0 IBIAS DC {ibias}
Rbias_leak IBIAS 0 300Meg
Cbias IBIAS 0 1p
Iref IREF 0 DC {iref}
Rref_leak IREF 0 300Meg
Cref IREF 0 1p

.ends board

* Tiara-bias calibration tone at a 1 ps step

.include spice/tiara_bias.spice
.include bench/board.spice

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board lgnd={lgnd}

* Logic levels through 1 kohm
.include bench/code_drive.inc

* The calibration bench's tone, 20 periods from 2 ns after the operating point
.param tone_dbm=-25
.param f0=2.4e9
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}
Vtone tone_emf 0 DC 0 SIN(0 {tone_emf} {f0} 2n 0)
Rsource tone_emf rfsrc 50
Rload rfload 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(iref) v(vccpa) v(level) v(rfload)
set failed = 0

* Find the calibrated code
.include bench/trim_search.inc
if $failed > 0
  echo "error: tone bench failed"
  quit 1
end

* Tone at the calibration bench's step cap, then at 1 ps
tran 0.1n 10.3333333n 0 0.5n
let v_load = v(rfload)
wrdata tone_capped.dat v_load
tran 1p 10.3333333n 0 1p
let v_load = v(rfload)
wrdata tone_1ps.dat v_load
quit 0
.endc

.end

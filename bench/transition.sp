* Tiara-bias gain-step transition

.include spice/tiara_bias.spice
.include bench/board.spice

.param f0=2.4e9
.param tone_dbm=-25
.param tone_emf={2*sqrt(2*50*1e-3*pwr(10, tone_dbm/10))}

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board lgnd={lgnd}

* Logic levels through 1 kohm
.include bench/code_drive.inc

* GAIN falls at 150 ns and rises at 550 ns, each edge followed by 400 ns
* These follow the include, because a later .param replaces its defaults.
.param gain_low_from=150n
.param gain_low_to=550n

* Tone from the start, load
Vtone tone_emf 0 DC 0 SIN(0 {tone_emf} {f0} 0 0)
Rsource tone_emf rfsrc 50
Rload rfload 0 50

.control
set num_threads=1
save v(iref) v(vccpa) v(level) v(gain) v(rfload) v.xboard.viq#branch
set failed = 0

* Find the calibrated code
.include bench/trim_search.inc

* Both GAIN edges under the tone
* The step is capped at a tenth of a carrier period, so the envelope is read from whole periods.
tran 10p 950n 0 40p
if length(time) < 2
  echo "error: transient did not run"
  quit 1
end
let stop_reached = time[length(time) - 1]
if stop_reached < 949n
  echo "error: transient stopped at $&stop_reached s"
  quit 1
end

* Keep the tone, Iq and GAIN for the post script
let v_load = v(rfload)
let iq = i(v.xboard.viq)
let v_gain = v(gain)
set wr_singlescale
set wr_vecnames
wrdata transition.dat v_load iq v_gain
echo "transition.dat written"
quit 0
.endc

.end

* Whole-circuit compression at the steps around the model's P1dB
* The bench includes the drive envelope (venv, t_stop) before this file.

.include ../../spice/tiara_bias.spice
.include ../../bench/board.spice

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board lgnd={lgnd}

* Logic levels through 1 kohm
.include ../../bench/code_drive.inc

* Drive through 50 ohm
.param f0=2.4e9
bdrive emf_tran 0 v = v(env)*sin(2*pi*f0*time)
vsmall emf emf_tran dc 0 ac 0
rsource emf rfsrc 50
rload rfload 0 50

* The step is the compression deck's.
.tran 4p {t_stop} 0 4p
vstop stop_time 0 dc {t_stop}

.control
set num_threads=1
save v(stop_time) v(iref) v(vccpa) v(level) v(rfload) v(vss) v(vcc) v(vdd_logic)
save v.xboard.viq#branch v.xboard.vicc#branch v.xboard.vilogic#branch v(xdut.drive) @q.xdut.xdriver.xq1.qnpn13g2[ic]
set failed = 0

* Find the calibrated code
.include ../../bench/trim_search.inc
if $failed > 0
  quit 1
end

* Small-signal gain step, the load voltage over the source EMF at GAIN high and low
alter vsmall ac = 1
ac lin 1 2.4G 2.4G
let chain_high = mag(v(rfload))
set chain_high = "$&chain_high"
alter vgain dc = 0
ac lin 1 2.4G 2.4G
let chain_step = 20*log10($chain_high/mag(v(rfload)))
echo "chain_gain_step $&chain_step"
alter vgain dc = $vl
alter vsmall ac = 0

* Stepped drive at the calibrated code
let stop_value = v(stop_time)
set stop_wanted = "$&stop_value"
run
if length(time) lt 2
  echo "error: transient did not run"
  quit 1
end
let stop_reached = time[length(time) - 1]
if stop_reached lt 0.999*$stop_wanted
  echo "error: transient stopped at $&stop_reached s of $stop_wanted s"
  quit 1
end

let v_load = v(rfload)
let p_supply = v(vcc)*i(v.xboard.vicc) + v(vdd_logic)*i(v.xboard.vilogic)
let i_output = i(v.xboard.viq)
let i_driver = @q.xdut.xdriver.xq1.qnpn13g2[ic]
let v_drive = v(xdut.drive) - v(vss)
set wr_singlescale
set wr_vecnames
wrdata compression_bracket.dat v_load p_supply i_output i_driver v_drive
echo "compression_bracket.dat written"
quit 0
.endc

* Output stage at the calibrated code: Iq, DC transconductance, RF transconductance, collector load and AM-AM
* The bench sets the code bits (code5 to code0, 0 or 1) and includes the drive envelope (venv, t_stop)
* before this file.

.include ../../bench/board.spice

* Board: ground return, supplies, IBIAS, collector choke and output match
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board lgnd={lgnd}
rsource rfsrc 0 50
rrfload rfload 0 50

* Stand-ins for the sense resistors, so that the board's choke and IREF source have their DC paths
rsense vcc vccpa 12
rref vcc iref 1.2k

* DAC at the calibrated code, EN low as after the search
vcode5 code5 0 dc {code5*vdd_logic}
vcode4 code4 0 dc {code4*vdd_logic}
vcode3 code3 0 dc {code3*vdd_logic}
vcode2 code2 0 dc {code2*vdd_logic}
vcode1 code1 0 dc {code1*vdd_logic}
vcode0 code0 0 dc {code0*vdd_logic}
ven en 0 dc 0
xdac ibias code5 code4 code3 code2 code1 code0 en vbias_dac vcc vdd_logic vss pbias bias_dac
rleg vcc pbias 100k

* Bias step for the DC transconductance, 0 V except while it is measured
vstep vbias_dac vbias dc 0

* Output stage driven at IN against VSS, with a current injection at OUT for the collector load
* A drive against VSS leaves out the ground-return bounce, which the driver rides on in the chain.
xout in vbias rfout vcc vss pa_output
.param f0=2.4e9
bdrive drive_tran vss v = v(env)*sin(2*pi*f0*time)
vin in drive_tran dc 0 ac 0
iinj 0 rfout dc 0 ac 0

vstop stop_time 0 dc {t_stop}

.control
set num_threads=1
save v(stop_time) v(in) v(vss) v(rfout) v(rfload) v(xout.e1) v.xboard.viq#branch

* Quiescent point
op
let iq = i(v.xboard.viq)
let vout = v(rfout)
let vemit = v(xout.e1)
echo "output_op $&iq $&vout $&vemit"
let stop_value = v(stop_time)
set stop_wanted = "$&stop_value"

* DC transconductance from a 2 mV step of VBIAS either side
alter vstep dc = 2m
op
let iq_up = i(v.xboard.viq)
set iq_up = "$&iq_up"
alter vstep dc = -2m
op
let iq_down = i(v.xboard.viq)
set iq_down = "$&iq_down"
alter vstep dc = 0
let gm_dc = ($iq_up - $iq_down)/4m
echo "output_gm_dc $&gm_dc"

* RF drive at IN, then a current into OUT with IN held
alter vin ac = 1
ac lin 1 2.4G 2.4G
let drive_re = real(v(in) - v(vss))
let drive_im = imag(v(in) - v(vss))
let load_re = real(v(rfload))
let load_im = imag(v(rfload))
echo "output_drive $&drive_re $&drive_im $&load_re $&load_im"
alter vin ac = 0
alter iinj ac = 1
ac lin 1 2.4G 2.4G
let out_re = real(v(rfout))
let out_im = imag(v(rfout))
let load_re = real(v(rfload))
let load_im = imag(v(rfload))
echo "output_injection $&out_re $&out_im $&load_re $&load_im"
alter iinj ac = 0

* Stepped drive, with the step of the compression deck
tran 4p $stop_wanted 0 4p
if length(time) lt 2
  echo "error: transient did not run"
  quit 1
end
let stop_reached = time[length(time) - 1]
if stop_reached lt 0.999*$stop_wanted
  echo "error: transient stopped at $&stop_reached s of $stop_wanted s"
  quit 1
end
let v_drive = v(in) - v(vss)
let v_load = v(rfload)
let i_output = i(v.xboard.viq)
set wr_singlescale
set wr_vecnames
wrdata output_amam.dat v_drive v_load i_output
echo "output_amam.dat written"
quit 0
.endc

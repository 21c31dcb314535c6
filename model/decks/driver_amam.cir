* PA driver AM-AM, stepped drive through the board's input match, loaded by pa_output's input
* pa_output has its board output network, as in the driver gain bench, so its input is loaded as in the chain.
* The bench sets the code bits, IBIAS (ibias_current, A) and the data file (datafile), and includes the
* drive envelope (venv, t_stop) before this file.

* Device, its bias from the DAC's driver leg, and the output stage as its load
xdrv rfin drive vcc vss pbias gain vdd_logic pa_driver
xload drive vbias rfout vcc vss pa_output
xdac ibias code5 code4 code3 code2 code1 code0 en vbias vcc vdd_logic vss pbias bias_dac
cdrive drive vss 12f
cvbias vbias vss 8f
cpbias pbias vss 6f

.include ../../bench/board.spice

* Board: input match, ground return, supplies and the bench references
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board lgnd={lgnd} ibias={ibias_current}

* Stand-ins for the sense resistors, so that the board's choke and IREF source have their DC paths
rsense vcc vccpa 12
rref vcc iref 1.2k
rrfload rfload 0 50

* Code at DC, EN low as after the search
vcode5 code5 0 dc {code5*vdd_logic}
vcode4 code4 0 dc {code4*vdd_logic}
vcode3 code3 0 dc {code3*vdd_logic}
vcode2 code2 0 dc {code2*vdd_logic}
vcode1 code1 0 dc {code1*vdd_logic}
vcode0 code0 0 dc {code0*vdd_logic}
ven en 0 dc 0

* GAIN high for the stepped drive, low for one AC point
vgain gain 0 dc {vdd_logic}

* Drive through 50 ohm, envelope from the step table, with a series source for the AC gain
.param f0=2.4e9
bdrive emf_tran 0 v = v(env)*sin(2*pi*f0*time)
vsmall emf emf_tran dc 0 ac 0
rsource emf rfsrc 50

* The step is the compression deck's, so both read the fundamental alike.
.tran 4p {t_stop} 0 4p
vstop stop_time 0 dc {t_stop}

.control
set num_threads=1
save v(stop_time) v(drive) v(vss) v(gain) v.xboard.viq#branch @q.xdrv.xq1.qnpn13g2[ic]

* Small-signal gain, DRIVE against VSS over the source EMF
op
let driver_ic = @q.xdrv.xq1.qnpn13g2[ic]
let load_iq = i(v.xboard.viq)
echo "driver_op $&driver_ic $&load_iq"
alter vsmall ac = 1
ac lin 1 2.4G 2.4G
let gain_re = real(v(drive) - v(vss))
let gain_im = imag(v(drive) - v(vss))
echo "driver_ac $&gain_re $&gain_im"
alter vsmall ac = 0

* Stepped drive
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
let v_drive = v(drive) - v(vss)
let i_driver = @q.xdrv.xq1.qnpn13g2[ic]
let i_output = i(v.xboard.viq)
set wr_singlescale
set wr_vecnames
wrdata $datafile v_drive i_driver i_output
echo "$datafile written"

* Small-signal gain at GAIN low, after the stepped drive
* Run before it, with GAIN set high again for the transient, the 8 uA transient at ss_cold stopped at its
* first step with a too-small timestep.
alter vsmall ac = 1
alter vgain dc = 0
ac lin 1 2.4G 2.4G
let gain_re = real(v(drive) - v(vss))
let gain_im = imag(v(drive) - v(vss))
echo "driver_ac_low $&gain_re $&gain_im"
quit 0
.endc

* Tiara-bias small-signal S-parameters

.include spice/tiara_bias.spice
.include bench/board.spice

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board lgnd={lgnd}

* Logic levels through 1 kohm
.include bench/code_drive.inc

* RF ports
Vport1 rfsrc 0 DC 0 AC 1 portnum 1 z0 50
Vport2 rfload 0 DC 0 AC 1 portnum 2 z0 50

.control
set num_threads=1
save v(iref) v(vccpa) v(level) v(xdut.drive) v(xdut.xdriver.emit) v(xdut.xoutput.vcasc) v.xboard.viq#branch
save v(xdut.xoutput.c1) v(xdut.xoutput.c2) v(xdut.xoutput.c3) v(xdut.xoutput.c4) v(xdut.xoutput.c5) v(xdut.xoutput.c6) v(xdut.xoutput.c7) v(xdut.xoutput.c8)
save v(xdut.xoutput.e1) v(xdut.xoutput.e2) v(xdut.xoutput.e3) v(xdut.xoutput.e4) v(xdut.xoutput.e5) v(xdut.xoutput.e6) v(xdut.xoutput.e7) v(xdut.xoutput.e8)
set failed = 0

* Find the calibrated code
.include bench/trim_search.inc

* Operating point at the calibrated code
op
let driver_ic_ma = 1000*@q.xdut.xdriver.xq1.qnpn13g2[ic]
let driver_vce_v = v(xdut.drive) - v(xdut.xdriver.emit)
let vcasc_v = v(xdut.xoutput.vcasc)
let ib_cascode = @q.xdut.xoutput.xqc1.qnpn13g2[ib] + @q.xdut.xoutput.xqc2.qnpn13g2[ib] + @q.xdut.xoutput.xqc3.qnpn13g2[ib] + @q.xdut.xoutput.xqc4.qnpn13g2[ib] + @q.xdut.xoutput.xqc5.qnpn13g2[ib] + @q.xdut.xoutput.xqc6.qnpn13g2[ib] + @q.xdut.xoutput.xqc7.qnpn13g2[ib] + @q.xdut.xoutput.xqc8.qnpn13g2[ib]
let follower_ie = @q.xdut.xoutput.xqf.qnpn13g2[ic] + @q.xdut.xoutput.xqf.qnpn13g2[ib]
let vcasc_sink_ma = 1000*(follower_ie - ib_cascode)
let cascode_ib_ua = 1e6*ib_cascode
let vce_out = vector(8)
let vce_out[0] = v(xdut.xoutput.c1) - v(xdut.xoutput.e1)
let vce_out[1] = v(xdut.xoutput.c2) - v(xdut.xoutput.e2)
let vce_out[2] = v(xdut.xoutput.c3) - v(xdut.xoutput.e3)
let vce_out[3] = v(xdut.xoutput.c4) - v(xdut.xoutput.e4)
let vce_out[4] = v(xdut.xoutput.c5) - v(xdut.xoutput.e5)
let vce_out[5] = v(xdut.xoutput.c6) - v(xdut.xoutput.e6)
let vce_out[6] = v(xdut.xoutput.c7) - v(xdut.xoutput.e7)
let vce_out[7] = v(xdut.xoutput.c8) - v(xdut.xoutput.e8)
let output_vce_min_v = vecmin(vce_out)
let output_vce_max_v = vecmax(vce_out)
let iq_ma = 1000*i(v.xboard.viq)
echo "driver_ic_ma = $&driver_ic_ma"
echo "driver_vce_v = $&driver_vce_v"
echo "vcasc_v = $&vcasc_v"
echo "vcasc_sink_ma = $&vcasc_sink_ma"
echo "cascode_ib_ua = $&cascode_ib_ua"
echo "output_vce_min_v = $&output_vce_min_v"
echo "output_vce_max_v = $&output_vce_max_v"
echo "iq_ma = $&iq_ma"
set iq_high = "$&iq_ma"

* S-parameters at the calibrated code
save all
sp dec 40 0.1G 10G
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_cal = vecmin(mu)
set mu_cal = "$&mu_cal"
.include bench/mu_where.inc
set mu_cal_freq = "$&mu_freq_ghz"
set mu_cal_band = "$&mu_band"
let s21_db = -999
let s11_db = -999
let s22_db = -999
meas sp s21_db find vdb(s_2_1) at=2.4e9
meas sp s11_db find vdb(s_1_1) at=2.4e9
meas sp s22_db find vdb(s_2_2) at=2.4e9
if s21_db = -999 | s11_db = -999
  echo "error: S-parameter measurement failed"
  set failed = 1
end
* Keep the traces at the calibrated code for the datasheet
let s21_trace = vdb(s_2_1)
let s11_trace = vdb(s_1_1)
let mu_trace = mu
set wr_singlescale
set wr_vecnames
wrdata sparam.dat s21_trace s11_trace mu_trace
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
echo "s22_db = $&s22_db"

* Low gain at the calibrated code, from the same run
* Each analysis starts a new plot, so the high-gain figures are carried in variables.
set s21_high = "$&s21_db"
alter vgain dc = 0
op
let iq_low_ma = 1000*i(v.xboard.viq)
let iq_gain_shift_pct = 100*(iq_low_ma/$iq_high - 1)
echo "iq_low_ma = $&iq_low_ma"
echo "iq_gain_shift_pct = $&iq_gain_shift_pct"
save all
sp dec 40 0.1G 10G
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_low_cal = vecmin(mu)
set mu_low_cal = "$&mu_low_cal"
let s21_low_db = -999
let s11_low_db = -999
meas sp s21_low_db find vdb(s_2_1) at=2.4e9
meas sp s11_low_db find vdb(s_1_1) at=2.4e9
if s21_low_db = -999 | s11_low_db = -999
  echo "error: low-gain S-parameter measurement failed"
  set failed = 1
end
let gain_step_db = $s21_high - s21_low_db
let s21_low_trace = vdb(s_2_1)
let s11_low_trace = vdb(s_1_1)
let mu_low_trace = mu
wrdata sparam_low.dat s21_low_trace s11_low_trace mu_low_trace
echo "s21_low_db = $&s21_low_db"
echo "s11_low_db = $&s11_low_db"
echo "gain_step_db = $&gain_step_db"

* Stability at code 63, low gain first
foreach n 5 4 3 2 1 0
  alter vcode$n dc = $vl
end
save all
sp dec 40 0.1G 10G
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_low_min = vecmin(mu)
if $mu_low_cal < mu_low_min
  let mu_low_min = $mu_low_cal
end
echo "mu_low_min = $&mu_low_min"
alter vgain dc = $vl
save all
sp dec 40 0.1G 10G
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let mu_63 = vecmin(mu)
.include bench/mu_where.inc
let mu_min = mu_63
let mu_min_freq_ghz = mu_freq_ghz
if $mu_cal < mu_63
  let mu_min = $mu_cal
  let mu_min_freq_ghz = $mu_cal_freq
end
let mu_band_min = mu_band
if $mu_cal_band < mu_band
  let mu_band_min = $mu_cal_band
end
echo "mu_cal = $mu_cal"
echo "mu_63 = $&mu_63"
echo "mu_min = $&mu_min"
echo "mu_min_freq_ghz = $&mu_min_freq_ghz"
echo "mu_band_min = $&mu_band_min"

if $failed > 0
  echo "error: sparam bench failed"
  quit 1
end
quit 0
.endc

.end

* Tiara-bias start-up of the self-biased blocks

.include spice/tiara_bias.spice
.include bench/board.spice

* Device and board, supplies ramped from zero in 0.5 us
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board ramp=1 lgnd={lgnd}

* Logic levels through 1 kohm, code 32
.include bench/code_drive.inc
.csparam logic_level={vdd_logic}

* Source and load, no drive
Rsource rfsrc 0 50
Rload rfload 0 50

.control
set num_threads=1
save v(vcc) v(ibias) v(xdut.vbias) v(xdut.xdac.ref) v(xdut.xoutput.vcasc) v(xdut.drive) v.xboard.viq#branch

* Hold code 32, the reset code
alter vcode5 dc = $&logic_level

* Ramp the supplies from zero
tran 0.2n 3u 0 1n
let last = length(time) - 1
if time[last] < 2.999u
  echo "error: transient stopped early"
  quit 1
end

* Read each block's settled value and the last time it was more than 1% away from it
* The pa_driver collector stands for its collector-feedback bias, VCASC for the pa_output divider and follower,
* and REF and VBIAS for the bias_dac mirror and follower loop. Iq shows the output stage that they bias.
let iq = 1000*i(v.xboard.viq)
let drive_v = v(xdut.drive)[last]
let drive_settle_us = 1e6*vecmax(time*(abs(v(xdut.drive) - drive_v) gt 0.01*drive_v))
let vcasc_v = v(xdut.xoutput.vcasc)[last]
let vcasc_settle_us = 1e6*vecmax(time*(abs(v(xdut.xoutput.vcasc) - vcasc_v) gt 0.01*vcasc_v))
let ref_v = v(xdut.xdac.ref)[last]
let ref_settle_us = 1e6*vecmax(time*(abs(v(xdut.xdac.ref) - ref_v) gt 0.01*ref_v))
let vbias_v = v(xdut.vbias)[last]
let vbias_settle_us = 1e6*vecmax(time*(abs(v(xdut.vbias) - vbias_v) gt 0.01*vbias_v))
let iq_ma = iq[last]
let iq_settle_us = 1e6*vecmax(time*(abs(iq - iq_ma) gt 0.01*iq_ma))
let ibias_peak_v = vecmax(v(ibias))
let ibias_v = v(ibias)[last]

* Print the figures
echo "drive_v = $&drive_v"
echo "drive_settle_us = $&drive_settle_us"
echo "vcasc_v = $&vcasc_v"
echo "vcasc_settle_us = $&vcasc_settle_us"
echo "ref_v = $&ref_v"
echo "ref_settle_us = $&ref_settle_us"
echo "vbias_v = $&vbias_v"
echo "vbias_settle_us = $&vbias_settle_us"
echo "startup_iq_ma = $&iq_ma"
echo "iq_settle_us = $&iq_settle_us"
echo "ibias_peak_v = $&ibias_peak_v"
echo "ibias_v = $&ibias_v"

* Fail a block that is still moving in the last half microsecond
if (drive_settle_us > 2.5) | (vcasc_settle_us > 2.5) | (ref_settle_us > 2.5) | (vbias_settle_us > 2.5) | (iq_settle_us > 2.5)
  echo "error: a self-biased block has not settled by 2.5 us"
  quit 1
end
quit 0
.endc

.end

* Tiara-bias Iq drift after calibration

.include spice/tiara_bias.spice
.include bench/board.spice

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board lgnd={lgnd}

* Logic levels through 1 kohm
.include bench/code_drive.inc

* Source and load, no drive
Rsource rfsrc 0 50
Rload rfload 0 50

.control
set num_threads=1
save v(iref) v(vccpa) v(level) v.xboard.viq#branch
set failed = 0

* Calibrate at 27 C
* The corner's own temperature is replaced here, so the code is the one a part trimmed at room temperature holds.
option temp=27
.include bench/trim_search.inc

* Hold the code and step the temperature
set worst_low = 1e9
set worst_high = -1e9
foreach temperature -40 -20 0 27 50 75 105
  option temp=$temperature
  op
  let iq_ma = 1000*i(v.xboard.viq)
  let error = (iq_ma/10 - 1)*100
  echo "temp $temperature C: iq $&iq_ma mA, error $&error %"
  if error < $worst_low
    set worst_low = "$&error"
  end
  if error > $worst_high
    set worst_high = "$&error"
  end
end

echo "drift_code = $code"
echo "iq_drift_min_pct = $worst_low"
echo "iq_drift_max_pct = $worst_high"
if $failed > 0
  echo "error: drift bench failed"
  quit 1
end
quit 0
.endc

.end

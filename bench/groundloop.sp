* Tiara-bias ground-return loop probe

.include spice/tiara_bias.spice
.include bench/board.spice

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board probe=1 lgnd={lgnd}

* Logic levels through 1 kohm
.include bench/code_drive.inc

* Source and load
Rsource rfsrc 0 50
Rload rfload 0 50

.control
set num_threads=1
save v(iref) v(vccpa) v(level) v(vss) v(xboard.gnd_probe) v(xdut.xdriver.emit) v(xdut.xoutput.vcasc)
save v(xdut.xoutput.e1) v(xdut.xoutput.e2) v(xdut.xoutput.e3) v(xdut.xoutput.e4) v(xdut.xoutput.e5) v(xdut.xoutput.e6) v(xdut.xoutput.e7) v(xdut.xoutput.e8)
set failed = 0

* Find the calibrated code
.include bench/trim_search.inc

* Measure the active loop at the calibrated code, then code 63
* Only the probe carries AC, so every signal in the IP follows V(VSS). T is the current that the RF
* chain's transistors return into VSS per volt of V(VSS), times the impedance of the 0.3 nH, and
* T = +1 at zero phase means a rise of VSS sustains itself. The ratio across the probe (-Zgnd/Zvss)
* and the loaded ratio (T with every other path at VSS in parallel with the 0.3 nH) also count the
* damped passive resonance with the capacitance to board-held nets, so they are for information only.
set tmax = 0
set tcross = 0
set zmax = 0
set lmax = 0
set lcross = 0
foreach pass 1 2
  set label = calibrated
  if $pass = 2
    set label = code63
    foreach n 5 4 3 2 1 0
      alter vcode$n dc = $vl
    end
  end

  * Take each emitter-side resistance at the operating point, so the resistor corners are included
  op
  let lgnd = @l.xboard.lgnd[inductance]
  set lgnd = "$&lgnd"
  let lgnd_nh = 1e9*lgnd
  echo "ground_return_nh = $&lgnd_nh"
  let ie = @q.xdut.xdriver.xq1.qnpn13g2[ic] + @q.xdut.xdriver.xq1.qnpn13g2[ib]
  let r = (v(xdut.xdriver.emit) - v(vss))/ie
  set r_driver = "$&r"
  if r < 10 | r > 200
    echo "error: driver emitter resistance $r_driver ohm out of range"
    set failed = 1
  end
  let r_output = vector(8)
  let ie = @q.xdut.xoutput.xq1.qnpn13g2[ic] + @q.xdut.xoutput.xq1.qnpn13g2[ib]
  let r_output[0] = (v(xdut.xoutput.e1) - v(vss))/ie
  let r = r_output[0]
  set r_output1 = "$&r"
  let ie = @q.xdut.xoutput.xq2.qnpn13g2[ic] + @q.xdut.xoutput.xq2.qnpn13g2[ib]
  let r_output[1] = (v(xdut.xoutput.e2) - v(vss))/ie
  let r = r_output[1]
  set r_output2 = "$&r"
  let ie = @q.xdut.xoutput.xq3.qnpn13g2[ic] + @q.xdut.xoutput.xq3.qnpn13g2[ib]
  let r_output[2] = (v(xdut.xoutput.e3) - v(vss))/ie
  let r = r_output[2]
  set r_output3 = "$&r"
  let ie = @q.xdut.xoutput.xq4.qnpn13g2[ic] + @q.xdut.xoutput.xq4.qnpn13g2[ib]
  let r_output[3] = (v(xdut.xoutput.e4) - v(vss))/ie
  let r = r_output[3]
  set r_output4 = "$&r"
  let ie = @q.xdut.xoutput.xq5.qnpn13g2[ic] + @q.xdut.xoutput.xq5.qnpn13g2[ib]
  let r_output[4] = (v(xdut.xoutput.e5) - v(vss))/ie
  let r = r_output[4]
  set r_output5 = "$&r"
  let ie = @q.xdut.xoutput.xq6.qnpn13g2[ic] + @q.xdut.xoutput.xq6.qnpn13g2[ib]
  let r_output[5] = (v(xdut.xoutput.e6) - v(vss))/ie
  let r = r_output[5]
  set r_output6 = "$&r"
  let ie = @q.xdut.xoutput.xq7.qnpn13g2[ic] + @q.xdut.xoutput.xq7.qnpn13g2[ib]
  let r_output[6] = (v(xdut.xoutput.e7) - v(vss))/ie
  let r = r_output[6]
  set r_output7 = "$&r"
  let ie = @q.xdut.xoutput.xq8.qnpn13g2[ic] + @q.xdut.xoutput.xq8.qnpn13g2[ib]
  let r_output[7] = (v(xdut.xoutput.e8) - v(vss))/ie
  let r = r_output[7]
  set r_output8 = "$&r"
  if vecmin(r_output) < 30 | vecmax(r_output) > 150
    echo "error: output cell emitter resistance out of range"
    set failed = 1
  end

  * Pull-down current is the follower's emitter current less the cascode base currents
  let ie = @q.xdut.xoutput.xqf.qnpn13g2[ic] + @q.xdut.xoutput.xqf.qnpn13g2[ib]
  let ie = ie - @q.xdut.xoutput.xqc1.qnpn13g2[ib] - @q.xdut.xoutput.xqc2.qnpn13g2[ib] - @q.xdut.xoutput.xqc3.qnpn13g2[ib]
  let ie = ie - @q.xdut.xoutput.xqc4.qnpn13g2[ib] - @q.xdut.xoutput.xqc5.qnpn13g2[ib] - @q.xdut.xoutput.xqc6.qnpn13g2[ib]
  let ie = ie - @q.xdut.xoutput.xqc7.qnpn13g2[ib] - @q.xdut.xoutput.xqc8.qnpn13g2[ib]
  let r = (v(xdut.xoutput.vcasc) - v(vss))/ie
  set r_pulldown = "$&r"
  if r < 200 | r > 3000
    echo "error: VCASC pull-down resistance $r_pulldown ohm out of range"
    set failed = 1
  end
  echo "emitter_resistance_$label: driver $r_driver, cell1 $r_output1, cell8 $r_output8, pull-down $r_pulldown ohm"

  * Sum the transistor currents returned into VSS
  ac dec 100 0.1G 10G
  let i_driver = (v(xdut.xdriver.emit) - v(vss))/$r_driver
  let i_output = (v(xdut.xoutput.e1) - v(vss))/$r_output1 + (v(xdut.xoutput.e2) - v(vss))/$r_output2
  let i_output = i_output + (v(xdut.xoutput.e3) - v(vss))/$r_output3 + (v(xdut.xoutput.e4) - v(vss))/$r_output4
  let i_output = i_output + (v(xdut.xoutput.e5) - v(vss))/$r_output5 + (v(xdut.xoutput.e6) - v(vss))/$r_output6
  let i_output = i_output + (v(xdut.xoutput.e7) - v(vss))/$r_output7 + (v(xdut.xoutput.e8) - v(vss))/$r_output8
  let i_pulldown = (v(xdut.xoutput.vcasc) - v(vss))/$r_pulldown
  let zgnd = j(2*pi*real(frequency)*$lgnd)
  let t = zgnd*(i_driver + i_output + i_pulldown)/v(vss)
  let tmag = mag(t)
  let tre = real(t)
  let tim = imag(t)
  let peak = vecmax(tmag)
  echo "return_ratio_max_$label = $&peak"
  if peak > $tmax
    set tmax = "$&peak"
  end

  * Report the parts at 2.4 GHz for a hand check
  * The sweep has 100 points a decade from 0.1 GHz, so point 138 lies at 2.399 GHz.
  let k24 = 138
  if abs(real(frequency[k24])/2.4e9 - 1) > 0.01
    echo "error: no sweep point at 2.4 GHz"
    set failed = 1
  end
  let t24 = tmag[k24]
  let phase24 = 180/pi*ph(t[k24])
  let driver24 = mag(zgnd[k24]*i_driver[k24]/v(vss)[k24])
  let output24 = mag(zgnd[k24]*i_output[k24]/v(vss)[k24])
  let pulldown24 = mag(zgnd[k24]*i_pulldown[k24]/v(vss)[k24])
  echo "at 2.4 GHz, $label: |T| $&t24 at $&phase24 deg, driver $&driver24, output cells $&output24, pull-down $&pulldown24"

  * Find zero-phase crossings: the imaginary part changes sign while the real part is positive
  let zratio = v(xboard.gnd_probe)/v(vss)
  let loaded = t/(1 - zratio + t)
  let cross = 0
  let lcross_pass = 0
  let count = length(t)
  let k = 1
  while k < count
    if tre[k] > 0
      if tim[k]*tim[k-1] <= 0
        let cross = max(cross, max(tmag[k], tmag[k-1]))
      end
    end
    if real(loaded[k]) > 0
      if imag(loaded[k])*imag(loaded[k-1]) <= 0
        let lcross_pass = max(lcross_pass, max(mag(loaded[k]), mag(loaded[k-1])))
      end
    end
    let k = k + 1
  end
  echo "return_ratio_at_phase_cross_$label = $&cross"
  if cross > $tcross
    set tcross = "$&cross"
  end

  * Keep the ratio across the probe and the loaded ratio for information
  let zpeak = vecmax(mag(zratio))
  let lpeak = vecmax(mag(loaded))
  echo "ground_impedance_ratio_max_$label = $&zpeak"
  echo "loaded_return_ratio_max_$label = $&lpeak"
  echo "loaded_return_ratio_at_phase_cross_$label = $&lcross_pass"
  if zpeak > $zmax
    set zmax = "$&zpeak"
  end
  if lpeak > $lmax
    set lmax = "$&lpeak"
  end
  if lcross_pass > $lcross
    set lcross = "$&lcross_pass"
  end
end

echo "return_ratio_max = $tmax"
echo "return_ratio_at_phase_cross = $tcross"
echo "ground_impedance_ratio_max = $zmax"
echo "loaded_return_ratio_max = $lmax"
echo "loaded_return_ratio_at_phase_cross = $lcross"
if $tmax = 0
  echo "error: no return ratio was measured"
  set failed = 1
end
if $failed > 0
  echo "error: groundloop bench failed"
  quit 1
end
quit 0
.endc

.end

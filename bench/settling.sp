* Tiara-bias Iq settling after code steps

.include spice/tiara_bias.spice
.include bench/board.spice

* Code steps at 1 us intervals: 32, 48, 32, 16, 32
.param hold=1u
.param step1=1u
.param step2={step1+hold}
.param step3={step2+hold}
.param step4={step3+hold}
.param stop={step4+hold}
.csparam hold_time={hold}
.csparam first_step={step1}
.csparam stop_time={stop}

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board ramp=0 lgnd={lgnd}

* Source and load, no drive
Rsource rfsrc 0 50
Rload rfload 0 50

* Comparator idle
Vclk clk_drv 0 DC {vdd_logic}
Rclk clk_drv clk 1k
Ven en_drv 0 DC 0
Ren en_drv en 1k

* GAIN high
Vgain gain_drv 0 DC {vdd_logic}
Rgain gain_drv gain 1k

* Code pattern with 1 ns edges
Vcode5 code5_q 0 PWL(0 {vdd_logic} {step3} {vdd_logic} {step3+1n} 0 {step4} 0 {step4+1n} {vdd_logic})
Vcode4 code4_q 0 PWL(0 0 {step1} 0 {step1+1n} {vdd_logic} {step2} {vdd_logic} {step2+1n} 0
+ {step3} 0 {step3+1n} {vdd_logic} {step4} {vdd_logic} {step4+1n} 0)
Vcode3 code3_q 0 DC 0
Vcode2 code2_q 0 DC 0
Vcode1 code1_q 0 DC 0
Vcode0 code0_q 0 DC 0

* Code buffers on VDD_LOGIC
xbuf5 code5 code5_q vdd_logic vss sg13g2_buf_1
xbuf4 code4 code4_q vdd_logic vss sg13g2_buf_1
xbuf3 code3 code3_q vdd_logic vss sg13g2_buf_1
xbuf2 code2 code2_q vdd_logic vss sg13g2_buf_1
xbuf1 code1 code1_q vdd_logic vss sg13g2_buf_1
xbuf0 code0 code0_q vdd_logic vss sg13g2_buf_1

.control
set num_threads=1
save v(vcc) v(vccpa) v.xboard.viq#branch
set failed = 0

tran 0.5n $&stop_time 0 1n
let drop = v(vcc) - v(vccpa)
let iq = i(v.xboard.viq)

* Compare each step 200 ns in with its end
* The sensed drop is judged, not Iq, because the board's 1 nF on VCCPA (the largest allowed) lags it behind Iq.
compose code_from values 32 48 32 16
compose code_to values 48 32 16 32
let worst_drop = 0
let worst_iq = 0
let index = 0
repeat 4
  let change = first_step + index*hold_time + 0.5n
  let early = change + 200n
  let late = change + hold_time - 2n
  let previous = change - 2n
  let drop_before = -1
  let drop_early = -1
  let drop_late = -1
  let iq_early = -1
  let iq_late = -1
  meas tran drop_before find drop at=$&previous
  meas tran drop_early find drop at=$&early
  meas tran drop_late find drop at=$&late
  meas tran iq_early find iq at=$&early
  meas tran iq_late find iq at=$&late
  let from = code_from[index]
  let to = code_to[index]
  let index = index + 1
  if drop_before <= 0 | drop_early <= 0 | drop_late <= 0 | iq_early <= 0 | iq_late <= 0
    echo "error: step $&index measurement failed"
    set failed = 1
  else
    let drop_error = 100*abs(drop_early - drop_late)/drop_late
    let iq_error = 100*abs(iq_early - iq_late)/iq_late
    let before_mv = 1000*drop_before
    let late_mv = 1000*drop_late
    echo "step $&index, code $&from to $&to: drop $&before_mv mV to $&late_mv mV, error at 200 ns $&drop_error % (drop), $&iq_error % (Iq)"
    if abs(drop_late - drop_before) < 0.1*drop_before
      echo "error: step $&index did not move the sensed drop"
      set failed = 1
    end
    if drop_error > worst_drop
      let worst_drop = drop_error
    end
    if iq_error > worst_iq
      let worst_iq = iq_error
    end
  end
end

echo "iq_settle_error_pct = $&worst_drop"
echo "iq_current_settle_error_pct = $&worst_iq"

if $failed > 0
  echo "error: settling bench failed"
  quit 1
end
quit 0
.endc

.end

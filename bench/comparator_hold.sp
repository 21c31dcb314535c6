* Tiara-bias comparator decision hold

.include spice/tiara_bias.spice
.include bench/board.spice

* Input step at IREF, set around the trip point below
* trim nulls the input difference at code 32, and delta is rescaled to Rref so that the input is +-1.5 mV.
* The trip point is taken at zero input, which holds without mismatch only, so run the bench without samples.
.param trim=0
.param delta=1.25u
.param input_step=1.5m
.param period=500n
.csparam clock_period={period}
.csparam delta_current={delta}
.csparam input_target={input_step}
.csparam logic_level={vdd_logic}

* Device and board
xdut rfin rfout vcc vccpa vss vdd_logic ibias iref code5 code4 code3 code2 code1 code0 clk en cmp gain tiara_bias
xboard rfsrc rfin rfout rfload vcc vccpa vss vdd_logic ibias iref board ramp=0 lgnd={lgnd}

* Source and load, no drive
Rsource rfsrc 0 50
Rload rfload 0 50

* Code 32 through the kit buffers
Vcode5 code5_q 0 DC {vdd_logic}
Vcode4 code4_q 0 DC 0
Vcode3 code3_q 0 DC 0
Vcode2 code2_q 0 DC 0
Vcode1 code1_q 0 DC 0
Vcode0 code0_q 0 DC 0
xbuf5 code5 code5_q vdd_logic vss sg13g2_buf_1
xbuf4 code4 code4_q vdd_logic vss sg13g2_buf_1
xbuf3 code3 code3_q vdd_logic vss sg13g2_buf_1
xbuf2 code2 code2_q vdd_logic vss sg13g2_buf_1
xbuf1 code1 code1_q vdd_logic vss sg13g2_buf_1
xbuf0 code0 code0_q vdd_logic vss sg13g2_buf_1

* Clock at 2 MHz, falling at 250 ns and then every 500 ns
Vclk clk_src 0 PULSE({vdd_logic} 0 250n 1n 1n 249n {period})
Rclk clk_src clk 100
Ven en_src 0 DC {vdd_logic}
Ren en_src en 100

* GAIN high
Vgain gain_drv 0 DC {vdd_logic}
Rgain gain_drv gain 1k

* Logic input load on CMP
Ccmp cmp 0 10f

* Input sign flips on every rising CLK edge, starting positive
Iinput iref 0 PWL(0 {trim-delta}
+ 500n {trim-delta} 501n {trim+delta} 1000n {trim+delta} 1001n {trim-delta}
+ 1500n {trim-delta} 1501n {trim+delta} 2000n {trim+delta} 2001n {trim-delta}
+ 2500n {trim-delta} 2501n {trim+delta} 3000n {trim+delta} 3001n {trim-delta}
+ 3500n {trim-delta} 3501n {trim+delta} 4000n {trim+delta} 4001n {trim-delta})

.control
set num_threads=1
save v(clk) v(cmp) v(iref) v(vccpa) v(vcc)
set failed = 0

* Null the input difference at the operating point
* The step source already draws -delta here, its value at time zero.
op
let difference = v(iref) - v(vccpa)
let drawn = -delta_current
let rref = (v(vcc) - v(iref))/(100u + drawn)
let trim_value = drawn + difference/rref
let delta_value = input_target/rref
let difference_mv = 1000*(difference + drawn*rref)
echo "untrimmed input $&difference_mv mV, trim current $&trim_value A, step $&delta_value A"
alterparam trim = $&trim_value
alterparam delta = $&delta_value
reset

tran 0.1n 4.25u 0 0.2n
let vin = v(iref) - v(vccpa)
let half = logic_level/2
let valid_high = 0.9*logic_level
let valid_low = 0.1*logic_level
let hold_high = 0.8*logic_level
let hold_low = 0.2*logic_level

* Check every strobe at its decision and across the next rising edge
let hold_failures = 0
let decision_worst = 0
let timed = 0
let strobe = 0
repeat 8
  let nominal = 250.5n + strobe*clock_period
  let strobe = strobe + 1
  let search = nominal - 5n
  let fall = -1
  meas tran fall when v(clk)=$&half fall=1 from=$&search
  if fall < 0
    echo "error: strobe $&strobe has no falling CLK edge"
    set failed = 1
  else
    let decided = fall + 30n
    let rise = nominal + 250n
    let rise_1ns = rise + 1n
    let rise_100ns = rise + 100n
    let rise_late = rise + 200n
    let input = 0
    let out_decided = -1
    let out_rise = -1
    let out_rise_1ns = -1
    let out_rise_100ns = -1
    let out_rise_200ns = -1
    let out_min = -1
    let out_max = -1
    let out_before = -1
    meas tran input find vin at=$&fall
    meas tran out_before find v(cmp) at=$&fall
    meas tran out_decided find v(cmp) at=$&decided
    meas tran out_rise find v(cmp) at=$&rise
    meas tran out_rise_1ns find v(cmp) at=$&rise_1ns
    meas tran out_rise_100ns find v(cmp) at=$&rise_100ns
    meas tran out_rise_200ns find v(cmp) at=$&rise_late
    meas tran out_min min v(cmp) from=$&decided to=$&rise_late
    meas tran out_max max v(cmp) from=$&decided to=$&rise_late
    if out_decided < -0.5 | out_rise_200ns < -0.5 | out_min < -0.5 | out_max < -0.5
      echo "error: strobe $&strobe measurement failed"
      set failed = 1
    end
    let input_mv = 1000*input
    if abs(input_mv) < 1 | abs(input_mv) > 2
      echo "error: strobe $&strobe input $&input_mv mV is off the +-1.5 mV target"
      set failed = 1
    end

*   Judge the level expected from the sign of the input
    let wrong = 0
    if input > 0
      if out_decided < valid_high | out_rise < valid_high | out_rise_1ns < valid_high
        let wrong = 1
      end
      if out_rise_100ns < valid_high | out_rise_200ns < valid_high | out_min < hold_high
        let wrong = 1
      end
    else
      if out_decided > valid_low | out_rise > valid_low | out_rise_1ns > valid_low
        let wrong = 1
      end
      if out_rise_100ns > valid_low | out_rise_200ns > valid_low | out_max > hold_low
        let wrong = 1
      end
    end
    let hold_failures = hold_failures + wrong

*   Time the decision where OUT has to move
    let decision = -1
    if (input > 0) & (out_before < valid_high)
      let settled = -1
      meas tran settled when v(cmp)=$&valid_high rise=1 from=$&fall
      if settled > fall
        let decision = 1e9*(settled - fall)
      end
    end
    if (input < 0) & (out_before > valid_low)
      let settled = -1
      meas tran settled when v(cmp)=$&valid_low fall=1 from=$&fall
      if settled > fall
        let decision = 1e9*(settled - fall)
      end
    end
    if decision > 0
      let timed = timed + 1
      if decision > decision_worst
        let decision_worst = decision
      end
    end
    echo "strobe $&strobe: input $&input_mv mV, OUT $&out_decided V at 30 ns, $&out_rise_200ns V at 200 ns past the rising edge, decision $&decision ns, failed $&wrong"
  end
end

echo "hold_failures = $&hold_failures"
if timed = 0
  echo "error: no decision could be timed"
  set failed = 1
else
  echo "decision_ns = $&decision_worst"
end

if $failed > 0
  echo "error: comparator hold bench failed"
  quit 1
end
quit 0
.endc

.end

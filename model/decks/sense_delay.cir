* Comparator decision delay, sense_comparator alone with Iq stepped either side of its threshold
* The bench sets threshold (A, Iq at the trip point), rsense (ohm), large and small (V, the overdrives
* at the input) before this file.

.param step_large={large/rsense}
.param step_small={small/rsense}

* Supplies
vvcc vcc 0 {vdd}
vlogic vlogic 0 {vdd_logic}

* Iq into Rsense, moved on each rising CLK edge: low, high, low at the large overdrive, then high, low at the small one
isense vccpa 0 PWL(0 {threshold - step_large}
+ 500n {threshold - step_large} 501n {threshold + step_large}
+ 1000n {threshold + step_large} 1001n {threshold - step_large}
+ 1500n {threshold - step_large} 1501n {threshold + step_small}
+ 2000n {threshold + step_small} 2001n {threshold - step_small})
iiref iref 0 dc 100u

* Clock at 2 MHz through 100 ohm with 1 ns edges, falling at 250 ns and then every 500 ns; EN high
vclk clk_src 0 PULSE({vdd_logic} 0 250n 1n 1n 249n 500n)
rclk clk_src clk 100
ven en 0 {vdd_logic}
xcmp vcc vccpa iref clk en out vlogic 0 sense_comparator

* Logic input load on OUT
cout out 0 10f

.control
set num_threads=1
save v(clk) v(out) v(vccpa) v(iref) v(vlogic)
tran 0.1n 2.4u 0 0.5n
let level = v(vlogic)[0]
let half = level/2
let high = 0.9*level
let low = 0.1*level
let vin = v(iref) - v(vccpa)

* Time each strobe from the falling CLK edge to OUT at 90% or 10% of VDD_LOGIC
set failed = 0
foreach strobe 2 3 4 5
  let edge = -1
  let decided = -1
  let input = 0
  meas tran edge when v(clk)=$&half fall=$strobe
  if edge < 0
    echo "error: no falling CLK edge for strobe $strobe"
    set failed = 1
  else
    meas tran input find vin at=$&edge
    if input > 0
      meas tran decided when v(out)=$&high rise=1 from=$&edge
    else
      meas tran decided when v(out)=$&low fall=1 from=$&edge
    end
    if decided < edge
      echo "error: OUT did not decide after strobe $strobe"
      set failed = 1
    else
      let input_mv = 1000*input
      let delay_ns = 1e9*(decided - edge)
      echo "delay_point $&input_mv $&delay_ns"
    end
  end
end
if $failed > 0
  quit 1
end
quit 0
.endc

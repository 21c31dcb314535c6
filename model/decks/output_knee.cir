* Knee of the output stage, its collector swept down at a current near the peak of P1dB drive
* The bench sets knee_current (A) before this file.

* Supplies and ground
vvcc vcc 0 {vdd}

* VBIAS from a source, set below so that the stage carries knee_current
vbias vbias 0 dc 0.95

* Output stage with its collector forced
xout in vbias out vcc 0 pa_output
rin in 0 50
vforce out 0 dc {vdd}

.control
set num_threads=1

* Find VBIAS by secant steps on the stage current
* Each op starts a new plot, so the state between steps is kept in variables.
set volts_before = 0.95
alter vbias dc = $volts_before
op
let amps = -i(vforce)
set amps_before = "$&amps"
set volts_now = 1.0
set converged = 0
set count = 0
while $count lt 20
  alter vbias dc = $volts_now
  op
  let amps = -i(vforce)
  if abs(amps/$knee_current - 1) lt 1e-4
    set converged = 1
    break
  end
  let slope = (amps - $amps_before)/($volts_now - $volts_before)
  if slope le 0
    echo "error: the stage current does not rise with VBIAS at $volts_now V"
    quit 1
  end
  let next = $volts_now + ($knee_current - amps)/slope
  set volts_before = $volts_now
  set amps_before = "$&amps"
  set volts_now = "$&next"
  let next = $count + 1
  set count = "$&next"
end
if $converged = 0
  echo "error: the VBIAS search did not reach the knee current in 20 steps"
  quit 1
end
echo "knee_bias $volts_now $&amps"

* Sweep the collector down from VCC
let top = v(out)
set top = "$&top"
dc vforce $top 0.2 -10m
let count = length(v(out))
let index = 0
while index lt count
  let volts = v(out)[index]
  let amps = -i(vforce)[index]
  echo "knee_point $&volts $&amps"
  let index = index + 1
end
quit 0
.endc

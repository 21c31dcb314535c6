* Knee of the output stage, its collector swept down at a current near the peak of P1dB drive
* The bench sets knee_current (A) before this file.

* Supplies and ground
vvcc vcc 0 {vdd}

* Bias reference, one cell's transistor, emitter and ballast resistors, as in the transconductance bench
ibias 0 vbias dc 1.25m
xqr vbias bref eref 0 npn13G2 Nx=2
xrer eref 0 0 rsil w=2u l=17.2u
xrbr vbias bref 0 rppd w=1u l=7.5u

* Output stage with its collector forced
xout in vbias out vcc 0 pa_output
rin in 0 50
vforce out 0 dc {vdd}

.control
set num_threads=1

* Scale the reference twice, so the stage carries about knee_current
set reference = 1.25m
foreach pass 1 2
  op
  let scaled = $reference*$knee_current/(-i(vforce))
  set reference = "$&scaled"
  alter ibias dc = $reference
end
op
let stage = -i(vforce)
echo "knee_bias $&stage"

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

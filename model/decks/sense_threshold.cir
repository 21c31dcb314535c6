* Comparator threshold from the sense and reference resistors at DC

* Supplies
vvcc vcc 0 {vdd}
vlogic vlogic 0 {vdd_logic}

* Target current into Rsense and the bench reference out of IREF
isense vccpa 0 dc 10m
iiref iref 0 dc 100u

* Strobe idle and preamplifier off, so only the resistors carry current
vclk clk 0 {vdd_logic}
ven en 0 0
xcmp vcc vccpa iref clk en out vlogic 0 sense_comparator

.control
set num_threads=1
op
let rsense = (v(vcc) - v(vccpa))/10m
let rref = (v(vcc) - v(iref))/100u
echo "sense_point $&rsense $&rref"
quit 0
.endc

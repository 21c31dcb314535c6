* Output-stage Iq against code and IBIAS, bias_dac feeding pa_output at DC
* The bench sets threshold (A), the comparator's threshold in Iq, before this file.

* Supplies
vvcc vcc 0 {vdd}
vlogic vdd_logic 0 {vdd_logic}

* DAC reference and code
ibias 0 ibias dc 10u
vcode5 code5 0 dc 0
vcode4 code4 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0
ven en 0 dc 0
xdac ibias code5 code4 code3 code2 code1 code0 en vbias vcc vdd_logic 0 pbias bias_dac

* Stand-in for the driver's diode on the DAC's driver leg
rleg vcc pbias 100k

* Output stage, collectors fed through stand-ins for Rsense and the board choke
xout in vbias out vcc 0 pa_output
rin in 0 50
rsense vcc vccpa 12
viq vccpa choke dc 0
rchoke choke out 5.03

.control
set num_threads=1
op
let level = v(vdd_logic)
set vl = "$&level"

* Search the code with EN high as the logic does: keep a bit while Iq stays below the threshold
alter ven dc = $vl
set code = 0
foreach n 5 4 3 2 1 0
  alter vcode$n dc = $vl
  op
  let iq = i(viq)
  let trial = $code + 2^$n
  echo "search_point $&trial $&iq"
  if iq lt $threshold
    set code = "$&trial"
  else
    alter vcode$n dc = 0
  end
end
echo "search_code $code"

* Points as IBIAS (uA), EN and code: every code in operation (EN low), then a few codes with EN high
* and at the ends of the IBIAS range
set points = ( )
set code = 0
while $code lt 64
  set points = ( $points 10 0 $code )
  let next = $code + 1
  set code = "$&next"
end
set points = ( $points 10 1 0 10 1 32 10 1 63 8 0 0 8 0 32 8 0 63 12 0 0 12 0 32 12 0 63 )

set index = 1
while $index lt $#points
  let item = $index
  set ib = $points[$&item]
  let item = $index + 1
  set en_state = $points[$&item]
  let item = $index + 2
  set code = $points[$&item]
  let current = $ib*1e-6
  alter ibias dc = $&current
  let level = $en_state*$vl
  alter ven dc = $&level

  * Set the bits of the code
  set rest = $code
  foreach n 5 4 3 2 1 0
    let weight = 2^$n
    let bit = floor($rest/weight)
    let remain = $rest - bit*weight
    set rest = "$&remain"
    let level = bit*$vl
    alter vcode$n dc = $&level
  end

  op
  let iq = i(viq)
  echo "iq_point $ib $en_state $code $&iq"
  let item = $index + 3
  set index = "$&item"
end
quit 0
.endc

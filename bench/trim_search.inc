* Trim search of the bias code at DC
* Include it inside a control section that has set failed = 0, with bench/code_drive.inc in the circuit.

* Read the logic level
op
let level_v = v(level)
set vl = "$&level_v"

* Raise EN as the logic does while it searches, so the half-step cell is off
alter ven dc = $vl

* Trim search at DC, MSB first from code 32
* Plots change with every op, so the search state is kept in variables.
set code = 0
set weight = 32
foreach n 5 4 3 2 1 0
  alter vcode$n dc = $vl
  op
  if v(iref) < v(vccpa)
    let next = $code + $weight
    set code = "$&next"
  else
    alter vcode$n dc = 0
  end
  let next = $weight/2
  set weight = "$&next"
end
echo "code = $code"
if $code = 0 | $code = 63
  echo "error: trim search ended at a rail"
  set failed = 1
end

* Drop EN as the logic does at DONE, which turns the half-step cell on
alter ven dc = 0

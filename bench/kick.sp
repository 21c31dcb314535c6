* Tiara-bias ground kick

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

* Kick of 0.5 pC into VSS
Ikick 0 vss DC 0 PULSE(0 10m 1n 20p 20p 30p 1)

.control
set num_threads=1
save v(iref) v(vccpa) v(level) v(vss)
set failed = 0

* Find the calibrated code
.include bench/trim_search.inc

* Ring down after the kick
* Tighten gmin from its default 1e-12, because at ff_hot and 105 C the first step of the transient failed to converge.
option gmin=1e-15
tran 1p 6n 0 1p
let early = -1
let late = -1
meas tran early pp v(vss) from=1.2n to=2.2n
meas tran late pp v(vss) from=5n to=6n
if early <= 0 | late < 0
  echo "error: kick measurement failed"
  set failed = 1
else
  let kick_decay_ratio = late/early
  let early_mv = 1000*early
  echo "kick_early_pp_mv = $&early_mv"
  let late_mv = 1000*late
  echo "kick_late_pp_mv = $&late_mv"
  echo "kick_decay_ratio = $&kick_decay_ratio"
end
if $failed > 0
  echo "error: kick bench failed"
  quit 1
end
quit 0
.endc

.end

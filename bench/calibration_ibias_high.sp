* Tiara-bias calibration with IBIAS 20% high
.include bench/calibration.inc
.param ibias_value=12u
.end

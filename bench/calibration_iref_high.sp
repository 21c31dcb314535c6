* Tiara-bias calibration with IREF 10% high
.include bench/calibration.inc
.param iref_value=110u
.end

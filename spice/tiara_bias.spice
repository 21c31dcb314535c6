* Tiara-bias top
.subckt tiara_bias RFIN RFOUT VCC VCCPA VSS VDD_LOGIC IBIAS IREF CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CLK EN CMP GAIN

* RF chain
xdriver RFIN DRIVE VCC VSS PBIAS GAIN VDD_LOGIC pa_driver
xoutput DRIVE VBIAS RFOUT VCC VSS pa_output

* bias and calibration sense
xdac IBIAS CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN VBIAS VCC VDD_LOGIC VSS PBIAS bias_dac
xsense VCC VCCPA IREF CLK EN CMP VDD_LOGIC VSS sense_comparator

* interblock wiring
* DRIVE runs about 60 um from the driver collector to the output array's coupling capacitors.
cdrive DRIVE VSS 12f
cvbias VBIAS VSS 8f
* PBIAS runs about 50 um from the DAC to the driver.
cpbias PBIAS VSS 6f
.ends tiara_bias

* PA driver voltage gain

.include spice/pa_output.spice

* Device
xdut rfin drive vcc_board vss pbias gain_pin vdd_logic pa_driver

* Current source bias, the DAC's 10 uA sink
Ipbias pbias 0 DC 10u

* Output stage as the load, biased as in the transconductance bench
xload drive vbias out vcc_board vss pa_output
Ibias 0 vbias DC 1.25m
XQR vbias bref eref vss npn13G2 Nx=2
XRER eref vss vss rsil w=2u l=17.2u
XRBR vbias bref vss rppd w=1u l=7.5u
Lchoke vcc_board choke_r 10n
Rchoke choke_r out 5.03
Cblock out load 100p
Rload load 0 100

* Ground return
.param lgnd = 0.3n
Lgnd vss 0 {lgnd}

* Supply with board decoupling
Vvcc vcc_src 0 DC {vdd}
Rvcc vcc_src vcc_board 0.1
Cvcc vcc_board 0 100n

* Logic supply and GAIN, high for the gain row
Vlogic vdd_logic 0 DC {vdd_logic}
Vgain gain_pin 0 DC {vdd_logic}

* Source, 50 ohm, with a 1 V EMF
Vsource source 0 DC 0 AC 1
Rsource source rfin 50

.control
set num_threads=1
save v(rfin) v(drive) v(pbias) v(xdut.emit) @q.xdut.xq1.qnpn13g2[ic]
set failed = 0

* Operating point
op
let driver_ic_ma = 1000*@q.xdut.xq1.qnpn13g2[ic]
let driver_vce_v = v(drive) - v(xdut.emit)
echo "driver_ic_ma = $&driver_ic_ma"
echo "driver_vce_v = $&driver_vce_v"
set ic_high = "$&driver_ic_ma"
if driver_ic_ma < 3.5 | driver_ic_ma > 8
  echo "error: driver current far from its 5.5 to 6 mA"
  set failed = 1
end

* Gain at 2.4 GHz, DRIVE over the source EMF and over RFIN
ac lin 1 2.4G 2.4G
let gain = mag(v(drive))
let gain_rfin = mag(v(drive))/mag(v(rfin))
echo "gain = $&gain"
echo "gain_rfin = $&gain_rfin"

* Gain step, with the low-gain branches switched in
* Each analysis starts a new plot, so the high-gain figures are carried in variables.
set gain_high = "$&gain"
alter vgain dc = 0
op
let driver_ic_low_ma = 1000*@q.xdut.xq1.qnpn13g2[ic]
let ic_shift_pct = 100*(driver_ic_low_ma/$ic_high - 1)
echo "ic_shift_pct = $&ic_shift_pct"
ac lin 1 2.4G 2.4G
let gain_low = mag(v(drive))
let gain_step_db = 20*log10($gain_high/gain_low)
echo "gain_low = $&gain_low"
echo "gain_step_db = $&gain_step_db"

if $failed > 0
  echo "error: driver gain bench failed"
  quit 1
end
quit 0
.endc

.end

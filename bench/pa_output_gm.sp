* PA output stage transconductance

* Device
xdut in vbias out vcc_board vss pa_output

* Bias reference, one cell's transistor, emitter and ballast resistors fed by 1/8 of the target current
Ibias 0 vbias DC 1.25m
XQR vbias bref eref vss npn13G2 Nx=2
XRER eref vss vss rsil w=2u l=17.2u
XRBR vbias bref vss rppd w=1u l=7.5u

* Ground return
.param lgnd = 0.3n
Lgnd vss 0 {lgnd}

* Supply with board decoupling
Vvcc vcc_src 0 DC {vdd}
Rvcc vcc_src vcc_board 0.1
Cvcc vcc_board 0 100n

* Board choke with Q = 30, Iq ammeter and 100 ohm load
* The choke is the board's 10 nH, which tunes out the shunt capacitance at OUT as the board match does.
Viq vcc_board choke_top DC 0
Lchoke choke_top choke_r 10n
Rchoke choke_r out 5.03
Cblock out load 100p
Rload load 0 100

* Source, 50 ohm
Vsource source 0 DC 0 AC 1
Rsource source in 50

.control
set num_threads=1
save v(in) v(load) v(vss) v(vbias) v(xdut.vcasc) i(viq)
set failed = 0

* Quiescent point
op
let iq_ma = 1000*i(viq)
let vcasc_v = v(xdut.vcasc)
echo "iq_ma = $&iq_ma"
echo "vcasc_v = $&vcasc_v"
if iq_ma < 5 | iq_ma > 15
  echo "error: quiescent current far from 10 mA"
  set failed = 1
end

* Transconductance at 2.4 GHz, load current over the voltage at IN
ac lin 1 2.4G 2.4G
let gm_ms = 1000*mag(v(load))/(100*mag(v(in)))
echo "gm_ms = $&gm_ms"

if $failed > 0
  echo "error: output stage bench failed"
  quit 1
end
quit 0
.endc

.end

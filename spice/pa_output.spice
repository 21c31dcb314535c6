* PA output stage

.subckt pa_output IN VBIAS OUT VCC VSS

* Common-emitter cells, 1.25 mA each at target
* Each cell has its own emitter, ballast and coupling parts, and the bias reference copies them.
XQ1 c1 b1 e1 VSS npn13G2 Nx=2               ; ikf 4.5 mA
XRE1 e1 VSS VSS rppd w=8u l=2.2u           ; 80 ohm, rppd for its flat temperature coefficient, 3.8 Vt at 1.25 mA
XRB1 VBIAS b1 VSS rppd w=1u l=7.5u         ; 2 kohm ballast, 2 ns bias time constant with the MIM
XCI1 IN b1 cap_cmim w=26u l=26u            ; 1 pF coupling
XQ2 c2 b2 e2 VSS npn13G2 Nx=2
XRE2 e2 VSS VSS rppd w=8u l=2.2u
XRB2 VBIAS b2 VSS rppd w=1u l=7.5u
XCI2 IN b2 cap_cmim w=26u l=26u
XQ3 c3 b3 e3 VSS npn13G2 Nx=2
XRE3 e3 VSS VSS rppd w=8u l=2.2u
XRB3 VBIAS b3 VSS rppd w=1u l=7.5u
XCI3 IN b3 cap_cmim w=26u l=26u
XQ4 c4 b4 e4 VSS npn13G2 Nx=2
XRE4 e4 VSS VSS rppd w=8u l=2.2u
XRB4 VBIAS b4 VSS rppd w=1u l=7.5u
XCI4 IN b4 cap_cmim w=26u l=26u
XQ5 c5 b5 e5 VSS npn13G2 Nx=2
XRE5 e5 VSS VSS rppd w=8u l=2.2u
XRB5 VBIAS b5 VSS rppd w=1u l=7.5u
XCI5 IN b5 cap_cmim w=26u l=26u
XQ6 c6 b6 e6 VSS npn13G2 Nx=2
XRE6 e6 VSS VSS rppd w=8u l=2.2u
XRB6 VBIAS b6 VSS rppd w=1u l=7.5u
XCI6 IN b6 cap_cmim w=26u l=26u
XQ7 c7 b7 e7 VSS npn13G2 Nx=2
XRE7 e7 VSS VSS rppd w=8u l=2.2u
XRB7 VBIAS b7 VSS rppd w=1u l=7.5u
XCI7 IN b7 cap_cmim w=26u l=26u
XQ8 c8 b8 e8 VSS npn13G2 Nx=2
XRE8 e8 VSS VSS rppd w=8u l=2.2u
XRB8 VBIAS b8 VSS rppd w=1u l=7.5u
XCI8 IN b8 cap_cmim w=26u l=26u

* Cascode cells, one above each common-emitter cell
XQC1 OUT VCASC c1 VSS npn13G2 Nx=2          ; same size as the cell below
XQC2 OUT VCASC c2 VSS npn13G2 Nx=2
XQC3 OUT VCASC c3 VSS npn13G2 Nx=2
XQC4 OUT VCASC c4 VSS npn13G2 Nx=2
XQC5 OUT VCASC c5 VSS npn13G2 Nx=2
XQC6 OUT VCASC c6 VSS npn13G2 Nx=2
XQC7 OUT VCASC c7 VSS npn13G2 Nx=2
XQC8 OUT VCASC c8 VSS npn13G2 Nx=2

* Cascode base driver
* Two diode drops in the divider cancel the follower's Vbe, so VCASC = 0.6 VCC - 0.2 Vbe (1.77 V at 3.3 V).
XRD1 VCC divtop VSS rppd w=1u l=12.9u       ; 3.4 kohm, divider current 0.2 mA
XQD1 divtop divtop divmid VSS npn13G2 Nx=1
XRD2 divmid divlow VSS rppd w=1u l=19.4u    ; 5.1 kohm, ratio 0.6
XQD2 divlow divlow VSS VSS npn13G2 Nx=1
XCD divtop VSS cap_cmim w=60u l=60u         ; 5.4 pF, keeps the follower output resistive at RF
XQF VCC divtop VCASC VSS npn13G2 Nx=4       ; 2.6 mA, 12 ohm output
* The pull-down sets the sink capability, because avalanche turns the cascode base current outward.
XRPD VCASC VSS VSS rppd w=5u l=12.86u       ; 680 ohm, sinks 2.1 mA at 3.0 V and -40 C, 5 um wide for 3.2 mA at 105 C
* The bypass is two MIMs, because the kit allows at most 5625 um2 a MIM. Their top plates are on VSS, so that
* the bottom plates reach the cascode bases in Metal5.
XCCASC1 VSS VCASC cap_cmim w=117u l=27.3u   ; 4.8 pF, with XCCASC2 VCASC below 22 ohm from 0.1 to 10 GHz
XCCASC2 VSS VCASC cap_cmim w=117u l=27.3u   ; 4.8 pF

* Output snubber
* Return the snubber to VCC, because a return to VSS couples RFOUT into the ground return.
* Keep the MIM small, because its corner spread moves the load line and S21 with it.
XRSN OUT snub VSS rsil w=4u l=44.6u         ; 80 ohm, near the MIM reactance at 10 GHz for the most loss there
XCSN snub VCC cap_cmim w=11.5u l=11.5u      ; 0.2 pF, the rest of the shunt C is on the board

* Damped supply bypass
* The series resistor keeps the 0.3 nH from ringing with the MIM. Above the band it adds loss at VSS, so the
* ground-return loop crosses zero phase lower in frequency, where its return ratio is small.
XRSV VCC vsnub VSS rsil w=2u l=18.9u        ; 70 ohm
XCSV vsnub VSS cap_cmim w=52u l=52u         ; 4 pF, resistive above 1 GHz

.ends pa_output

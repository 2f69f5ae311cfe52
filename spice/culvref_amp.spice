* culvref_amp: PMOS-input folded cascode error amplifier with PMOS pass device

.subckt culvref_amp VDD VSS INP INN IBIAS OUT1 GATE VREF

* pmos bias reference, 1 uA unit, gm/ID 8.5 at L=20
XMPB0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=20 as=6.38 ad=6.38 ps=44.58 pd=44.58

* tail, two units for 2 uA
XMPT0 tail IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=20 as=6.38 ad=6.38 ps=44.58 pd=44.58
XMPT1 tail IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=20 as=6.38 ad=6.38 ps=44.58 pd=44.58

* input pair, 4 x 40/6.5 a side (1040 um2, gm/ID 20 at 1 uA), bodies on the tail
XMP1A f1 INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMP1B f1 INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMP1C f1 INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMP1D f1 INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMP2A f2 INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMP2B f2 INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMP2C f2 INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMP2D f2 INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=6.5 as=11.6 ad=11.6 ps=80.58 pd=80.58

* nmos bias reference, one sink unit at 1 uA
XMPB1 vbn IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=20 as=6.38 ad=6.38 ps=44.58 pd=44.58
XMNB0 vbn vbn sb VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMNB3 sb vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58

* folding sinks, four units a side for 4 uA, each unit 10/20 over 10/20 (gm/ID 6)
* Each unit is two devices in series, an L of 40, because the sinks' share of the offset goes as
* 1/L at a given current: 0.42 mV against 0.81 mV for single 10/20 units. Doubling W instead of
* stacking narrow devices left the offset the same but doubled the drain charge at the fold nodes
* and cost 7 deg at MP_out's gate. The fourth unit is there for phase margin: the cascode's gm sets
* the pole of Cc into f2, which sits inside the local loop through MP_out.
XMN1A f1 vbn s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN1B f1 vbn s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN1C f1 vbn s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN1D f1 vbn s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN1E s1 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN1F s1 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN1G s1 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN1H s1 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2A f2 vbn s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2B f2 vbn s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2C f2 vbn s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2D f2 vbn s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2E s2 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2F s2 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2G s2 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMN2H s2 vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 as=2.9 ad=2.9 ps=20.58 pd=20.58

* nmos cascode bias, 0.5 uA, long narrow diode sets the sink drains 0.27 to 0.6 V up
XMPB2 vbnc IBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=11 l=20 as=3.19 ad=3.19 ps=22.58 pd=22.58
XMNB1 vbnc vbnc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20 as=0.244 ad=0.244 ps=2.26 pd=2.26

* pmos cascode bias, wide swing: long narrow diode leaves the loads 0.45 to 0.6 V
* We keep vbpc low so the pmos cascodes see under 0.9 V, because at ss_cold their impact
* ionization current otherwise limits the first-stage gain to a few hundred.
* half a sink unit, so vbpc takes 0.5 uA from the stacked reference
XMNB2 vbpc vbn sc VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMNB4 sc vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMPB3 vbpc vbpc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* nmos cascodes, gm/ID 14 to 25 at 2 to 5.4 uA, short and narrow to keep the fold node capacitance low
XMN3 n1 vbnc f1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMN4 n2 vbnc f2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* Shield devices with gates on IBIAS (VDD minus one diode) keep the cascodes under 2.7 V at
* 5.5 V. Without them impact ionization in the cascodes cuts the first-stage gain to about 180.
XMN5 d1 IBIAS n1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMN6 OUT1 IBIAS n2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58

* pmos cascodes, gm/ID 19 at 2 uA, L=4 for low impact ionization
XMP5 d1 vbpc p1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 as=23.2 ad=23.2 ps=160.6 pd=160.6
XMP6 OUT1 vbpc p2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 as=23.2 ad=23.2 ps=160.6 pd=160.6

* loads, low-voltage cascode mirror, gm/ID 9 at 2 uA
XMP3 p1 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=20 as=16.24 ad=16.24 ps=112.6 pd=112.6
XMP4 p2 d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=20 as=16.24 ad=16.24 ps=112.6 pd=112.6

* power-up hold of MP_out's gate
* The folding sinks turn on 1 to 2 us before vbpc and d1 settle, and until then the PMOS loads
* carry nothing, so the sinks pull OUT1 down unopposed and MP_out drives VREF towards VDD. We
* hold OUT1 at VDD until d1, the load mirror's gate, is near its level.
* release detector, a 4/56 copy of a load (0.21 uA) against one unstacked device on vbn
* Next to the stacked reference it sinks 0.06 to 0.16 uA over the corners, so the hold lets go
* near 40 % of the loads' final current.
XMPD hold_n d1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMND hold_n vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* hold, several times the 4 uA of the sinks at full gate drive
XMPH OUT1 hold_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* About 32 fF against the 10 fF that couples hold_n to VDD, so the hold is on from the first
* volts of the ramp instead of waiting for XMND.
XCH hold_n VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* pass device, 4 x 20/3, about 28 uA (12 uA of rated load, 16 uA of core): gate capacitance sets the Cc loop
XMPO0 VREF GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMPO1 VREF GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMPO2 VREF GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMPO3 VREF GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 as=5.8 ad=5.8 ps=40.58 pd=40.58

* cascode compensation into the OUT1-side fold node, 0.62 pF
* The core's feedback factor of about 0.13 would call for 0.85 pF to keep the VREF line crossover,
* but the core's 16 uA through MP_out also speeds up the local loop through Cc, and at that size the
* MP_out gate probe fell below 52 degrees at -40 C. So Cc stays near its old value and the VREF line
* crosses at 0.4 to 0.75 MHz, with Cff in the core restoring its phase at code 0.
XCC VREF f2 sky130_fd_pr__cap_mim_m3_1 w=17.4 l=17.4

* wiring
Cw_tail tail VSS 5f
Cw_f1 f1 VSS 3f
Cw_f2 f2 VSS 3f
Cw_d1 d1 VSS 3f
Cw_n1 n1 VSS 2f
Cw_n2 n2 VSS 2f
Cw_p1 p1 VSS 2f
Cw_p2 p2 VSS 2f
Cw_vbn vbn VSS 5f
Cw_vbnc vbnc VSS 3f
Cw_vbpc vbpc VSS 3f
Cw_hold_n hold_n VSS 1f

.ends culvref_amp

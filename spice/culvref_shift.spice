* culvref_shift: trim level shifters and VCCD detector

* One shifter. FH forces OUT high and FL forces it low, both while EN is low.
.subckt culvref_shift_bit VDD VCCD VSS SEL EN FH FL OUT

* input inverter on VCCD, long to cut leakage at ff and 125 C
XMIP selb SEL VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMIN selb SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* pull-downs, wide so that they win against the loads at VCCD 1.6 V and VDD 5.5 V
XMNA xb SEL tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMNB x selb tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* MNE opens the data path while the detector forces the outputs
XMNE tail EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* force, 1 um is plenty against the 0.42/4 loads
XMFH xb FH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMFL x FL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* cross-coupled loads, long and narrow to stay weak
XMPA xb x VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPB x xb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42

* output inverter, drives eight mux gates
XMOP OUT xb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMON OUT xb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

Cw_selb selb VSS 1f
Cw_x x VSS 1f
Cw_xb xb VSS 1f
.ends culvref_shift_bit

.subckt culvref_shift VDD VCCD VSS SEL_HI0 SEL_HI1 SEL_HI2 SEL_HI3 SEL_HI4 SEL_HI5 SEL_HI6 SEL_HI7
+ SEL_LO0 SEL_LO1 SEL_LO2 SEL_LO3 SEL_LO4 SEL_LO5 SEL_LO6 SEL_LO7 SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5
+ HI0 HI1 HI2 HI3 HI4 HI5 HI6 HI7 LO0 LO1 LO2 LO3 LO4 LO5 LO6 LO7 C0 C1 C2 C3 C4 C5

* VCCD detector
* Mref turns VCCD into a current of about (VCCD - Vth)/Rd, and the weak square-law MDS must
* sink its mirror image. They balance near Vth + 0.4 V whatever VDD is, and VCCD only sees gates.
XMPD g g VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMREF g VCCD rd0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XRD0 rd0 rd1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
XRD1 rd1 rd2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
XRD2 rd2 rd3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
XRD3 rd3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=90
XMPL det_in g VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMDS det_in VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42

* With VCCD at 0 nothing conducts. The MIM cap lifts det_in with VDD at power-up, and the
* off-state leakage of the wide PMOS then holds it high, since MDS is narrow and long.
XCPU VDD det_in sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMLK det_in VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* hysteresis, a quarter of the mirror current while forced
XMHS dh en VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMHM det_in g dh VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16.8 as=0.122 ad=0.122 ps=1.42 pd=1.42

* detector buffers, the first one long so that a slow VCCD ramp draws little crowbar current
XMB1P en det_in VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMB1N en det_in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMB2P det en VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMB2N det en VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* TRIM shifters, with HI4 and LO0 forced high and the rest forced low
XHI0 VDD VCCD VSS SEL_HI0 en VSS det HI0 culvref_shift_bit
XHI1 VDD VCCD VSS SEL_HI1 en VSS det HI1 culvref_shift_bit
XHI2 VDD VCCD VSS SEL_HI2 en VSS det HI2 culvref_shift_bit
XHI3 VDD VCCD VSS SEL_HI3 en VSS det HI3 culvref_shift_bit
XHI4 VDD VCCD VSS SEL_HI4 en det VSS HI4 culvref_shift_bit
XHI5 VDD VCCD VSS SEL_HI5 en VSS det HI5 culvref_shift_bit
XHI6 VDD VCCD VSS SEL_HI6 en VSS det HI6 culvref_shift_bit
XHI7 VDD VCCD VSS SEL_HI7 en VSS det HI7 culvref_shift_bit
XLO0 VDD VCCD VSS SEL_LO0 en det VSS LO0 culvref_shift_bit
XLO1 VDD VCCD VSS SEL_LO1 en VSS det LO1 culvref_shift_bit
XLO2 VDD VCCD VSS SEL_LO2 en VSS det LO2 culvref_shift_bit
XLO3 VDD VCCD VSS SEL_LO3 en VSS det LO3 culvref_shift_bit
XLO4 VDD VCCD VSS SEL_LO4 en VSS det LO4 culvref_shift_bit
XLO5 VDD VCCD VSS SEL_LO5 en VSS det LO5 culvref_shift_bit
XLO6 VDD VCCD VSS SEL_LO6 en VSS det LO6 culvref_shift_bit
XLO7 VDD VCCD VSS SEL_LO7 en VSS det LO7 culvref_shift_bit

* CTAT weight code, with C5 forced high and the rest forced low (code 32)
XC0 VDD VCCD VSS SEL_C0 en VSS det C0 culvref_shift_bit
XC1 VDD VCCD VSS SEL_C1 en VSS det C1 culvref_shift_bit
XC2 VDD VCCD VSS SEL_C2 en VSS det C2 culvref_shift_bit
XC3 VDD VCCD VSS SEL_C3 en VSS det C3 culvref_shift_bit
XC4 VDD VCCD VSS SEL_C4 en VSS det C4 culvref_shift_bit
XC5 VDD VCCD VSS SEL_C5 en det VSS C5 culvref_shift_bit

Cw_det_in det_in VSS 2f
Cw_g g VSS 2f
Cw_en en VSS 14f
Cw_det det VSS 14f
.ends culvref_shift

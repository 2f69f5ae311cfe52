* culvref_bias: beta multiplier and amplifier bias sink

.subckt culvref_bias VDD VSS IBAMP BIASP BIASN

* nmos pair, 1:4 as unit instances
* unit W=20 L=8: moderate inversion at 1 uA, long L for matching
XMN1 NX1 BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMN2A NX2 BIASN NDEG VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMN2B NX2 BIASN NDEG VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMN2C NX2 BIASN NDEG VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMN2D NX2 BIASN NDEG VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 as=5.8 ad=5.8 ps=40.58 pd=40.58

* degeneration, about 55 kOhm for 1 uA at tt 27 C
XRDEG NDEG VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=7.5

* nmos cascodes
* W/L 10, 4x the pair: keeps the pair out of triode at low current, where I*RN vanishes
XMNC1 BIASN NCAS NX1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 as=11.6 ad=11.6 ps=80.58 pd=80.58
XMNC2 PCAS NCAS NX2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 as=11.6 ad=11.6 ps=80.58 pd=80.58

* pmos mirror
* top W=4 L=8: about 0.3 V overdrive, for mirror matching
XMP1 NP1 BIASP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMP2 NP2 BIASP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
* cascodes W/L 4, 8x the top pair for the same reason; L=4 because at L=2 impact ionization
* in XMPC1 (up to 4 V across it at 5.5 V) unbalances the mirror by 20 %
XMPC1 NCAS PCAS NP1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMPC2 BIASP PCAS NP2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

* self-biased cascode resistors
* 6x RDEG: I*R tracks the PTAT drop on RDEG, about 0.35 V of saturation margin
XRN NCAS BIASN VSS sky130_fd_pr__res_xhigh_po_0p35 l=45
XRP BIASP PCAS VSS sky130_fd_pr__res_xhigh_po_0p35 l=45

* amplifier sink, cascoded unit of XMN1
XMNO NXO BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMNOC IBAMP NCAS NXO VSS sky130_fd_pr__nfet_g5v0d10v5 W=40 L=4 as=11.6 ad=11.6 ps=80.58 pd=80.58

.ends culvref_bias

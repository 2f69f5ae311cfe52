* culvref_startup: bias kick and VREF pre-charge

.subckt culvref_startup VDD VSS VREF BIASP BIASN

* kick enable pull-up
* Ten L=20 units in series with the gate on VREF: full drive while VREF is low, and about
* 0.1 uA at 3.3 V (0.4 uA at 5.5 V ff) left over with VREF at 1.22 V.
XMLK1 NLK1 VREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMLK2 NLK2 VREF NLK1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMLK3 NLK3 VREF NLK2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMLK4 NLK4 VREF NLK3 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMLK5 NLK5 VREF NLK4 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMLK6 NLK6 VREF NLK5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMLK7 NLK7 VREF NLK6 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMLK8 NLK8 VREF NLK7 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMLK9 NLK9 VREF NLK8 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMLK10 KICK VREF NLK9 VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* KICK follows a fast supply ramp through this cap
XCKICK VDD KICK sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bias current sense
* a bias unit: sinks the bias current, about twice the pull-up current at 5.5 V ff -40 C
XMSN KICK BIASN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=8 as=5.8 ad=5.8 ps=40.58 pd=40.58

* kick, PMOS mirror gate into NMOS pair gate
* W=2 L=1: far stronger than the bias devices, so it pulls both gates together
XMKI BIASP KICK BIASN VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* VREF clamp reference
* about 0.04 uA: W/L 1/24 of the bias top PMOS
XMPC CLAMP BIASP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* W=1 L=8: Vgs about 0.9 V at 0.04 uA, the VREF level where pre-charge stops
XMDB CLAMP CLAMP NCLA VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMDA NCLA NCLA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58

* VREF follower, source at VREF like XMDB's at NCLA
* W=12 L=2: sources about 8 uA into the VREF load near the NCLA level
XMVF VDD CLAMP VREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=2 as=3.48 ad=3.48 ps=24.58 pd=24.58

.ends culvref_startup

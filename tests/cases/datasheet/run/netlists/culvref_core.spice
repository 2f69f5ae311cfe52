* culvref_core, extracted by Magic
.subckt culvref_core VREF VA VS VSS
X0 VA VREF VSS sky130_fd_pr__res_xhigh_po_5p73 l=4.35
X1 VSS VSS VA sky130_fd_pr__pnp_05v5_W3p40L3p40
C0 VS VSS 0.021f
.ends

* culvref_amp
.subckt culvref_amp VDD VSS INP INN OUT1
XMP OUT1 INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=22 l=20
.ends culvref_amp

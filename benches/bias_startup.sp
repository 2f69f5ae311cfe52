culvref bias and start-up, supply ramp settling
.include ../spice/culvref_bias.spice
.include ../spice/culvref_startup.spice

* supply, 10 us ramp through a few ohms
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 3
Vss vss 0 0

Xbias vdd vss ibamp biasp biasn culvref_bias
Xstart vdd vss vref biasp biasn culvref_startup

* amplifier input diode
Vmeas vdd vload 0
Xload ibamp ibamp vload vload sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* stand-in for core and load on VREF
Cload vref 0 10p
Rload vref 0 100k
Rq1 vref nq1 175k
Xq1 0 0 nq1 sky130_fd_pr__pnp_05v5_W3p40L3p40

.tran 50n 150u 0 50n

* KLU solver
.option klu

.control
set num_threads=1
run

* final value over the last 10 us
let ifinal = -1
meas tran ifinal avg i(vmeas) from=140u to=150u
let vreffin = -1
meas tran vreffin avg v(vref) from=140u to=150u
if ifinal <= 0
  echo "error: final current not measured"
  quit 1
end
if vreffin < 0
  echo "error: final VREF not measured"
  quit 1
end

* last time outside the 2 % band
let ib = i(vmeas)
let outside = abs(ib - ifinal) gt 0.02*ifinal
let tout = time * outside
let settle_us = vecmax(tout)*1e6
let ibias_ua = ifinal*1e6
let vref_clamp_v = vreffin
print settle_us ibias_ua vref_clamp_v
.endc
.end

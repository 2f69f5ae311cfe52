* culvref output noise density, rated load, reset code
.include culvref_blocks.spice

* AC 1 marks VDD as the noise analysis' input source, the PWL ramp is the power-up
Vdd vdd_source 0 DC {vdd} AC 1 PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10

.include culvref_reset.spice

* on mux switches at code 32: HI4 and the LO0 switch of every group
* A channel at zero drain voltage is a resistor in thermal equilibrium, but the kit gives a
* fully-on nfet_g5v0d10v5 negative channel noise at most points (and half of 4kT/Ron at ss, 125 C,
* 3.0 V). So noise_sum.py leaves the kit's channel noise of the core's switches out, and each on
* switch gets a resistor of its own on-resistance here instead, with a negative conductance across
* it, so the pair adds 4kT/Ron of noise and no load. It sits across the switch terminals and so
* also counts the series resistance, a slight overestimate. The CTRIM switches in culvref_ctrim
* are left out the same way and get no stand-in, because each is in series with megohms.
.param ron_h4=1k ron_l0=1k ron_l8=1k ron_l16=1k ron_l24=1k ron_l32=1k ron_l40=1k ron_l48=1k ron_l56=1k
Rsw_h4 xdut.vs xdut.xcore.g4 {ron_h4}
Gsw_h4 xdut.vs xdut.xcore.g4 xdut.vs xdut.xcore.g4 {-1/ron_h4}
Rsw_l0 xdut.xcore.g0 xdut.top {ron_l0}
Gsw_l0 xdut.xcore.g0 xdut.top xdut.xcore.g0 xdut.top {-1/ron_l0}
Rsw_l8 xdut.xcore.g1 xdut.xcore.tap8 {ron_l8}
Gsw_l8 xdut.xcore.g1 xdut.xcore.tap8 xdut.xcore.g1 xdut.xcore.tap8 {-1/ron_l8}
Rsw_l16 xdut.xcore.g2 xdut.xcore.tap16 {ron_l16}
Gsw_l16 xdut.xcore.g2 xdut.xcore.tap16 xdut.xcore.g2 xdut.xcore.tap16 {-1/ron_l16}
Rsw_l24 xdut.xcore.g3 xdut.xcore.tap24 {ron_l24}
Gsw_l24 xdut.xcore.g3 xdut.xcore.tap24 xdut.xcore.g3 xdut.xcore.tap24 {-1/ron_l24}
Rsw_l32 xdut.xcore.g4 xdut.xcore.tap32 {ron_l32}
Gsw_l32 xdut.xcore.g4 xdut.xcore.tap32 xdut.xcore.g4 xdut.xcore.tap32 {-1/ron_l32}
Rsw_l40 xdut.xcore.g5 xdut.xcore.tap40 {ron_l40}
Gsw_l40 xdut.xcore.g5 xdut.xcore.tap40 xdut.xcore.g5 xdut.xcore.tap40 {-1/ron_l40}
Rsw_l48 xdut.xcore.g6 xdut.xcore.tap48 {ron_l48}
Gsw_l48 xdut.xcore.g6 xdut.xcore.tap48 xdut.xcore.g6 xdut.xcore.tap48 {-1/ron_l48}
Rsw_l56 xdut.xcore.g7 xdut.xcore.tap56 {ron_l56}
Gsw_l56 xdut.xcore.g7 xdut.xcore.tap56 xdut.xcore.g7 xdut.xcore.tap56 {-1/ron_l56}

* on-resistance replicas
* The extracted core renumbers its devices, so each on switch's conductance is read from a copy
* of it with the same gate line, its drain and source both held at the switch's channel voltage
* by an ideal source. The copy's own noise ends in that source and never reaches VREF.
Erep_h4 rep_h4 0 xdut.vs 0 1
Xrep_h4 rep_h4 xdut.hi4 rep_h4 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Erep_l0 rep_l0 0 xdut.top 0 1
Xrep_l0 rep_l0 xdut.lo0 rep_l0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Erep_l8 rep_l8 0 xdut.xcore.tap8 0 1
Xrep_l8 rep_l8 xdut.lo0 rep_l8 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Erep_l16 rep_l16 0 xdut.xcore.tap16 0 1
Xrep_l16 rep_l16 xdut.lo0 rep_l16 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Erep_l24 rep_l24 0 xdut.xcore.tap24 0 1
Xrep_l24 rep_l24 xdut.lo0 rep_l24 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Erep_l32 rep_l32 0 xdut.xcore.tap32 0 1
Xrep_l32 rep_l32 xdut.lo0 rep_l32 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Erep_l40 rep_l40 0 xdut.xcore.tap40 0 1
Xrep_l40 rep_l40 xdut.lo0 rep_l40 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Erep_l48 rep_l48 0 xdut.xcore.tap48 0 1
Xrep_l48 rep_l48 xdut.lo0 rep_l48 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
Erep_l56 rep_l56 0 xdut.xcore.tap56 0 1
Xrep_l56 rep_l56 xdut.lo0 rep_l56 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

.include culvref_nodesets.spice

* every analysis leaves its own operating point as a plot, to be checked
.option keepopinfo

.control
set num_threads=1
* powers in V^2/Hz, so that a negative one shows as such and not as nan
set sqrnoise

* power-up
* Gmin stepping at full VDD can land on a false solution of the res_xhigh_po body (VREF near
* 6.6 V at ss, 125 C, 5.5 V). So VDD ramps from zero in a transient, and its last values become
* the nodesets from which Newton iteration starts.
set nodes = ( vref xdut.va xdut.vs xdut.out1 xdut.ibias xdut.biasp xdut.biasn
+ xdut.xamp.tail xdut.xamp.f1 xdut.xamp.f2 xdut.xamp.d1 xdut.xamp.n1 xdut.xamp.n2 xdut.xamp.p1
+ xdut.xamp.p2 xdut.xamp.vbn xdut.xamp.vbnc xdut.xamp.vbpc xdut.xbias.pcas xdut.xbias.ncas
+ xdut.xbias.np1 xdut.xbias.np2 xdut.xbias.nx1 xdut.xbias.nx2 xdut.xbias.ndeg xdut.xbias.nxo
+ xdut.hi0 xdut.hi1 xdut.hi2 xdut.hi3 xdut.hi4 xdut.hi5 xdut.hi6 xdut.hi7
+ xdut.lo0 xdut.lo1 xdut.lo2 xdut.lo3 xdut.lo4 xdut.lo5 xdut.lo6 xdut.lo7 )
save $nodes
alter @Vdd[dc] = 0
tran 0.2u 60u
let last = length(time) - 1
let vref_powerup = v(vref)[last]
set powerup = "$&vref_powerup"
let index = 1
foreach node $nodes
  let value = v($node)[last]
  set name = ns$&index
  alterparam $name = $&value
  let index = index + 1
end
reset
* The sign-off options skip Newton iteration (noopiter). optran puts it first again, with gmin
* stepping only if it fails and a 1 ns transient as the last resort, and the checks below
* judge where it landed.
optran 1 1 0 1n 1n 0
op

* regulating operating point: VREF within 5 % of VNOM and within 1 % of the power-up transient's
* last value, VA within 0.3 to 1.0 V
let vref_op_v = v(vref)
let va_op_v = v(xdut.va)
let off_pct = 100 * abs(vref_op_v - v(nominal)) / v(nominal)
let drift_pct = 100 * abs(vref_op_v - $powerup) / $powerup
print vref_op_v va_op_v
if off_pct > 5 or drift_pct > 1 or va_op_v < 0.3 or va_op_v > 1.0
  echo "noise: the operating point is not the regulating one (VREF $&vref_op_v V after power-up to $powerup V, VA $&va_op_v V)"
  quit 1
end

* on-resistance of each on switch
let ron = 1 / @m.xrep_h4.msky130_fd_pr__nfet_g5v0d10v5[gds]
alterparam ron_h4 = $&ron
foreach switch 0 8 16 24 32 40 48 56
  let ron = 1 / @m.xrep_l{$switch}.msky130_fd_pr__nfet_g5v0d10v5[gds]
  set name = ron_l$switch
  alterparam $name = $&ron
end
reset
optran 1 1 0 1n 1n 0
noise v(vref) Vdd lin 1 1k 1k 1
set noise_plot = $curplot

* the noise analysis' own operating point
setplot previous
let vref_noise_v = v(vref)
let va_noise_v = v(xdut.va)
let off_pct = 100 * abs(vref_noise_v - v(nominal)) / v(nominal)
let drift_pct = 100 * abs(vref_noise_v - $powerup) / $powerup
if off_pct > 5 or drift_pct > 1 or va_noise_v < 0.3 or va_noise_v > 1.0
  echo "noise: the operating point is not the regulating one (VREF $&vref_noise_v V after power-up to $powerup V, VA $&va_noise_v V)"
  quit 1
end

* per-device list, summed by noise_sum.py
setplot $noise_plot
print all > noise_devices.txt
.endc
.end

* culvref supply rejection at 10 kHz, rated load, reset code
.include culvref_blocks.spice

* the PWL ramp is the power-up
Vdd vdd_source 0 DC {vdd} AC 1 PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10

.include culvref_reset.spice

.include culvref_nodesets.spice

* every analysis leaves its own operating point as a plot, to be checked
.option keepopinfo

.control
set num_threads=1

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
ac dec 20 100 10meg
set ac_plot = $curplot
setplot previous

* the AC analysis' own operating point: VREF within 5 % of VNOM and within 1 % of the power-up
* transient's last value, VA within 0.3 to 1.0 V
let vref_op_v = v(vref)
let va_op_v = v(xdut.va)
let off_pct = 100 * abs(vref_op_v - v(nominal)) / v(nominal)
let drift_pct = 100 * abs(vref_op_v - $powerup) / $powerup
print vref_op_v va_op_v
if off_pct > 5 or drift_pct > 1 or va_op_v < 0.3 or va_op_v > 1.0
  echo "psrr: the operating point is not the regulating one (VREF $&vref_op_v V after power-up to $powerup V, VA $&va_op_v V)"
  quit 1
end

setplot $ac_plot
let rejection_db = -db(v(vref) / v(vdd))
let out1_ratio = mag(v(xdut.out1) / v(vdd))
meas ac psrr_10k_db find rejection_db at=10k
meas ac out1_ratio_10k find out1_ratio at=10k
meas ac psrr_100_db find rejection_db at=100
print psrr_10k_db out1_ratio_10k psrr_100_db

* rejection over frequency for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt rejection_db
.endc
.end

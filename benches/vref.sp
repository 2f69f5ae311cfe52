* culvref output and VDD current at the reset code, rated load
.include culvref_blocks.spice

* supplies with their source resistance
Vdd vdd_source 0 DC {vdd} PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10

.include culvref_reset.spice

.include culvref_nodesets.spice

.option klu

* every analysis leaves its own operating point as a plot, to be checked
.option keepopinfo

.control
set num_threads=1

* power-up
* VDD ramps from zero and the last values become the nodesets of the operating point below,
* since gmin stepping at full VDD can land on a false solution of the res_xhigh_po body.
* The start-up at ss, -40 C, 3.0 V is within 10 uV by 43 us.
set nodes = ( vref xdut.va xdut.vs xdut.out1 xdut.ibias xdut.biasp xdut.biasn
+ xdut.xamp.tail xdut.xamp.f1 xdut.xamp.f2 xdut.xamp.d1 xdut.xamp.n1 xdut.xamp.n2 xdut.xamp.p1
+ xdut.xamp.p2 xdut.xamp.vbn xdut.xamp.vbnc xdut.xamp.vbpc xdut.xbias.pcas xdut.xbias.ncas
+ xdut.xbias.np1 xdut.xbias.np2 xdut.xbias.nx1 xdut.xbias.nx2 xdut.xbias.ndeg xdut.xbias.nxo
+ xdut.hi0 xdut.hi1 xdut.hi2 xdut.hi3 xdut.hi4 xdut.hi5 xdut.hi6 xdut.hi7
+ xdut.lo0 xdut.lo1 xdut.lo2 xdut.lo3 xdut.lo4 xdut.lo5 xdut.lo6 xdut.lo7 )
save $nodes i(Vdd) v(nominal) v(vdd)
alter @Vdd[dc] = 0
tran 0.2u 60u
meas tran vref_tran avg v(vref) from=55u to=60u
meas tran vnom_v avg v(nominal) from=55u to=60u

* VDD current without the load's share, from the settled transient: an operating point
* that failed would silently become a transient one
meas tran idd_a avg i(Vdd) from=55u to=60u
let idd_ua = (-idd_a - vref_tran / 1e5) * 1e6
set idd = "$&idd_ua"
set vref_tran = "$&vref_tran"
set vnom = "$&vnom_v"

let last = length(time) - 1
let index = 1
foreach node $nodes
  let value = v($node)[last]
  set name = ns$&index
  alterparam $name = $&value
  let index = index + 1
end
reset

* Gmin stepping first, as the sign-off options have it, from the nodesets. Newton first from
* these 42 nodesets overflowed in the res_xhigh_po body of an off CTAT weight leg, whose nodes
* float, in 1 of 20 seeds at tt, and that error voids the run. The checks below judge where it
* landed. Newton stops once a step is within reltol, so the op runs tighter than the sign-off
* options, to avoid stopping short of the answer.
optran 0 1 0 1n 1n 0
option reltol=1e-6
op

* VREF within 5 % of VNOM and 1 % of the power-up's value, VA within 0.3 to 1.0 V and within
* 5 mV of VS, HI4 and LO0 at VDD and every other HI and LO line at VSS
let vref_v = v(vref)
let va_op_v = v(xdut.va)
let vs_op_v = v(xdut.vs)
let off_pct = 100 * abs(vref_v - $vnom) / $vnom
let drift_pct = 100 * abs(vref_v - $vref_tran) / $vref_tran
let lines_off = 0
foreach line xdut.hi0 xdut.hi1 xdut.hi2 xdut.hi3 xdut.hi5 xdut.hi6 xdut.hi7 xdut.lo1 xdut.lo2 xdut.lo3 xdut.lo4 xdut.lo5 xdut.lo6 xdut.lo7
  if v($line) > 0.05
    let lines_off = lines_off + 1
  end
end
foreach line xdut.hi4 xdut.lo0
  if v($line) < v(vdd) - 0.05
    let lines_off = lines_off + 1
  end
end
print va_op_v vs_op_v lines_off
if off_pct > 5 or drift_pct > 1 or va_op_v < 0.3 or va_op_v > 1.0 or abs(va_op_v - vs_op_v) > 0.005 or lines_off > 0
  echo "vref: the operating point is not the regulating one (VREF $&vref_v V after power-up to $vref_tran V, VA $&va_op_v V, VS $&vs_op_v V, $&lines_off select lines off their rails)"
  quit 1
end

let error_pct = 100 * abs(vref_v - $vnom) / $vnom
let dc_tran_mv = 1e3 * abs(vref_v - $vref_tran)
let idd_ua = $idd
print vref_v error_pct idd_ua dc_tran_mv
.endc
.end

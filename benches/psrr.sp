* culvref supply rejection at 10 kHz, rated load, reset code
.include culvref_blocks.spice

* the PWL ramp is the power-up
Vdd vdd_source 0 DC {vdd} AC 1 PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10

Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 0 trim4 1k
Rtrim5 0 trim5 1k
Rrst 0 rst_n 1k

Xdut vdd 0 vccd vref trim0 trim1 trim2 trim3 trim4 trim5 rst_n culvref
Cload vref 0 10p
Rload vref 0 100k
Vnom nominal 0 {vnom}

* power-up nodesets, filled in order from the node list in the control section
.param ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0
+ ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0 ns27=0
+ ns28=0 ns29=0 ns30=0 ns31=0 ns32=0 ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0
+ ns41=0 ns42=0
.nodeset v(vref)={ns1} v(xdut.va)={ns2} v(xdut.vs)={ns3} v(xdut.out1)={ns4} v(xdut.ibias)={ns5}
.nodeset v(xdut.biasp)={ns6} v(xdut.biasn)={ns7}
.nodeset v(xdut.xamp.tail)={ns8} v(xdut.xamp.f1)={ns9} v(xdut.xamp.f2)={ns10} v(xdut.xamp.d1)={ns11}
.nodeset v(xdut.xamp.n1)={ns12} v(xdut.xamp.n2)={ns13} v(xdut.xamp.p1)={ns14} v(xdut.xamp.p2)={ns15}
.nodeset v(xdut.xamp.vbn)={ns16} v(xdut.xamp.vbnc)={ns17} v(xdut.xamp.vbpc)={ns18}
.nodeset v(xdut.xbias.pcas)={ns19} v(xdut.xbias.ncas)={ns20} v(xdut.xbias.np1)={ns21}
.nodeset v(xdut.xbias.np2)={ns22} v(xdut.xbias.nx1)={ns23} v(xdut.xbias.nx2)={ns24}
.nodeset v(xdut.xbias.ndeg)={ns25} v(xdut.xbias.nxo)={ns26}
.nodeset v(xdut.hi0)={ns27} v(xdut.hi1)={ns28} v(xdut.hi2)={ns29} v(xdut.hi3)={ns30}
.nodeset v(xdut.hi4)={ns31} v(xdut.hi5)={ns32} v(xdut.hi6)={ns33} v(xdut.hi7)={ns34}
.nodeset v(xdut.lo0)={ns35} v(xdut.lo1)={ns36} v(xdut.lo2)={ns37} v(xdut.lo3)={ns38}
.nodeset v(xdut.lo4)={ns39} v(xdut.lo5)={ns40} v(xdut.lo6)={ns41} v(xdut.lo7)={ns42}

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
.endc
.end

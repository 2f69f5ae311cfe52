* culvref loop phase margin by Tian probes, rated load, both ends of TRIM and CTRIM
.include culvref_blocks.spice

* The blocks are wired here as in culvref, with two breaks for the probes:
* one in the VREF line feeding the core (MP_out, Cc and the load on the driving side)
* and one between OUT1 and MP_out's gate.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.param cb0=0 cb1=0 cb2=0 cb3=0 cb4=0 cb5=1

Vdd vdd_source 0 DC {vdd} PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10
Vt0 trim0_source 0 {b0 * vccd}
Vt1 trim1_source 0 {b1 * vccd}
Vt2 trim2_source 0 {b2 * vccd}
Vt3 trim3_source 0 {b3 * vccd}
Vt4 trim4_source 0 {b4 * vccd}
Vt5 trim5_source 0 {b5 * vccd}
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k
Rtrim5 trim5_source trim5 1k
Rrst vccd rst_n 1k
Vc0 ctrim0_source 0 {cb0 * vccd}
Vc1 ctrim1_source 0 {cb1 * vccd}
Vc2 ctrim2_source 0 {cb2 * vccd}
Vc3 ctrim3_source 0 {cb3 * vccd}
Vc4 ctrim4_source 0 {cb4 * vccd}
Vc5 ctrim5_source 0 {cb5 * vccd}
Rctrim0 ctrim0_source ctrim0 1k
Rctrim1 ctrim1_source ctrim1 1k
Rctrim2 ctrim2_source ctrim2 1k
Rctrim3 ctrim3_source ctrim3 1k
Rctrim4 ctrim4_source ctrim4 1k
Rctrim5 ctrim5_source ctrim5 1k

Xtrim trim0 trim1 trim2 trim3 trim4 trim5 rst_n ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5
+ sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 vccd 0 culvref_trim
Xshift vdd vccd 0
+ sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ c0 c1 c2 c3 c4 c5 culvref_shift
Xcore vref_core va vs top hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 culvref_core
Xctrim va top c0 c1 c2 c3 c4 c5 0 culvref_ctrim
Xamp vdd 0 vs va ibias out1 gate vref culvref_amp
Xbias vdd 0 ibias biasp biasn culvref_bias
Xstartup vdd 0 vref biasp biasn culvref_startup
Cw_va va 0 15f
Cw_vs vs 0 30f
Cw_top top 0 15f
Cw_out1 out1 0 5f
Cw_ibias ibias 0 5f
Cw_biasp biasp 0 5f
Cw_biasn biasn 0 5f
Cw_vref vref 0 60f

* probes: driving side first, the injected side second
Vmain vref_core vref DC 0 AC 1
Imain 0 vref_core DC 0 AC 0
Vgate gate out1 DC 0 AC 0
Igate 0 gate DC 0 AC 0

Cload vref 0 10p
Rload vref 0 100k
Vnom nominal 0 {vnom}

* power-up nodesets, filled in order from the node list in the control section
.param ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0
+ ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0 ns27=0
+ ns28=0 ns29=0 ns30=0 ns31=0 ns32=0 ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0
+ ns41=0 ns42=0
.nodeset v(vref)={ns1} v(va)={ns2} v(vs)={ns3} v(out1)={ns4} v(ibias)={ns5}
.nodeset v(biasp)={ns6} v(biasn)={ns7}
.nodeset v(xamp.tail)={ns8} v(xamp.f1)={ns9} v(xamp.f2)={ns10} v(xamp.d1)={ns11}
.nodeset v(xamp.n1)={ns12} v(xamp.n2)={ns13} v(xamp.p1)={ns14} v(xamp.p2)={ns15}
.nodeset v(xamp.vbn)={ns16} v(xamp.vbnc)={ns17} v(xamp.vbpc)={ns18}
.nodeset v(xbias.pcas)={ns19} v(xbias.ncas)={ns20} v(xbias.np1)={ns21}
.nodeset v(xbias.np2)={ns22} v(xbias.nx1)={ns23} v(xbias.nx2)={ns24}
.nodeset v(xbias.ndeg)={ns25} v(xbias.nxo)={ns26}
.nodeset v(hi0)={ns27} v(hi1)={ns28} v(hi2)={ns29} v(hi3)={ns30}
.nodeset v(hi4)={ns31} v(hi5)={ns32} v(hi6)={ns33} v(hi7)={ns34}
.nodeset v(lo0)={ns35} v(lo1)={ns36} v(lo2)={ns37} v(lo3)={ns38}
.nodeset v(lo4)={ns39} v(lo5)={ns40} v(lo6)={ns41} v(lo7)={ns42}

* every analysis leaves its own operating point as a plot, to be checked
.option keepopinfo

.control
set num_threads=1

* Gmin stepping at full VDD can land on a false solution of the res_xhigh_po body (VREF near
* 6.6 V at ss, 125 C, 5.5 V, code 63). So at each code VDD ramps from zero in a transient, and its
* last values become the nodesets from which Newton iteration starts.
set nodes = ( vref va vs out1 ibias biasp biasn
+ xamp.tail xamp.f1 xamp.f2 xamp.d1 xamp.n1 xamp.n2 xamp.p1 xamp.p2 xamp.vbn xamp.vbnc xamp.vbpc
+ xbias.pcas xbias.ncas xbias.np1 xbias.np2 xbias.nx1 xbias.nx2 xbias.ndeg xbias.nxo
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 )

* Results are carried in variables, because vectors of one plot are gone once the next analysis runs.
set pm_worst = 360

* loop gain and phase of both probes at every code, for the datasheet
set wr_singlescale
set wr_vecnames
* TRIM and CTRIM pairs: the reset codes and the four corners of the two ranges
set codes = ( 0 0 32 63 63 )
set ctrims = ( 0 63 32 0 63 )
foreach pair 1 2 3 4 5
  set code = $codes[$pair]
  set ctrim = $ctrims[$pair]
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4) % 2
  let bit3 = floor($code / 8) % 2
  let bit4 = floor($code / 16) % 2
  let bit5 = floor($code / 32) % 2
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  alterparam b4 = $&bit4
  alterparam b5 = $&bit5
  let bit0 = $ctrim % 2
  let bit1 = floor($ctrim / 2) % 2
  let bit2 = floor($ctrim / 4) % 2
  let bit3 = floor($ctrim / 8) % 2
  let bit4 = floor($ctrim / 16) % 2
  let bit5 = floor($ctrim / 32) % 2
  alterparam cb0 = $&bit0
  alterparam cb1 = $&bit1
  alterparam cb2 = $&bit2
  alterparam cb3 = $&bit3
  alterparam cb4 = $&bit4
  alterparam cb5 = $&bit5
  reset

* power-up at this code
* The step is held to 50 ns: at ss, -40 C, 3.0 V a free step jumped near 3.7 us into the false
* solution of the res_xhigh_po bodies, VREF at 4.07 V above a 3.0 V supply.
  save $nodes
  alter @Vdd[dc] = 0
  tran 0.2u 60u 0 50n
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

* tian begin
* A loop whose low-frequency phase is near 180 degrees is positive, so its margin reads negative.
  alter @Vmain[acmag] = 1
  alter @Imain[acmag] = 0
  ac dec 20 0.1 100meg
  set voltage_run = $curplot
  alter @Vmain[acmag] = 0
  alter @Imain[acmag] = 1
  ac dec 20 0.1 100meg
  alter @Imain[acmag] = 0
  let tv = -{$voltage_run}.v(vref) / {$voltage_run}.v(vref_core)
  let ti = i(Vmain) / (1 - i(Vmain))
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180 / pi * cph(loopgain)
  meas ac main_crossover when gain_db=0 fall=1
  meas ac main_phase find phase_deg at=main_crossover
  let pm_main = 180 + main_phase
  if abs(phase_deg[0]) > 90
    let pm_main = main_phase - phase_deg[0]
  end
* tian end
  if $ctrim eq 32
    wrdata loop_vref_{$code}.txt gain_db phase_deg
  else
    wrdata loop_vref_{$code}_{$ctrim}.txt gain_db phase_deg
  end
  set runs = ( $voltage_run $curplot )
  set main_result = "$&pm_main deg at $&main_crossover Hz"
  set pm_main_value = "$&pm_main"

  alter @Vgate[acmag] = 1
  ac dec 20 0.1 100meg
  set voltage_run = $curplot
  alter @Vgate[acmag] = 0
  alter @Igate[acmag] = 1
  ac dec 20 0.1 100meg
  alter @Igate[acmag] = 0
  let tv = -{$voltage_run}.v(out1) / {$voltage_run}.v(gate)
  let ti = i(Vgate) / (1 - i(Vgate))
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180 / pi * cph(loopgain)
  if $ctrim eq 32
    wrdata loop_gate_{$code}.txt gain_db phase_deg
  else
    wrdata loop_gate_{$code}_{$ctrim}.txt gain_db phase_deg
  end
  meas ac gate_crossover when gain_db=0 fall=1
  meas ac gate_phase find phase_deg at=gate_crossover
  let pm_gate = 180 + gate_phase
  if abs(phase_deg[0]) > 90
    let pm_gate = gate_phase - phase_deg[0]
  end
  set runs = ( $runs $voltage_run $curplot )
  echo "code $code, ctrim $ctrim: VREF line $main_result, MP_out gate $&pm_gate deg at $&gate_crossover Hz"

  let worst = $pm_worst
  let pm_main = $pm_main_value
  if pm_main < worst
    let worst = pm_main
  end
  if pm_gate < worst
    let worst = pm_gate
  end
  set pm_worst = "$&worst"

* operating point of each of the four analyses
* VREF must be within 1 % of the power-up transient's last value, and within 5 % of where the
* codes should put it: TRIM 0 and 63 sit 4.3 % below and 4.9 % above code 32 (core_dc at tt),
* and CTRIM 0 and 63 move VREF by about -1.6 % and +1.6 %. VA must be within 0.3 to 1.0 V.
  let shift = 0
  if $code eq 0
    let shift = shift - 0.043
  end
  if $code eq 63
    let shift = shift + 0.049
  end
  if $ctrim eq 0
    let shift = shift - 0.016
  end
  if $ctrim eq 63
    let shift = shift + 0.016
  end
  set shift = "$&shift"
  foreach run $runs
    setplot $run
    setplot previous
    let vref_op_v = v(vref)
    let va_op_v = v(va)
    let target = v(nominal) * (1 + $shift)
    let off_pct = 100 * abs(vref_op_v - target) / target
    let drift_pct = 100 * abs(vref_op_v - $powerup) / $powerup
    if off_pct > 5 or drift_pct > 1 or va_op_v < 0.3 or va_op_v > 1.0
      echo "loop: code $code, ctrim $ctrim, the operating point is not the regulating one (VREF $&vref_op_v V after power-up to $powerup V, VA $&va_op_v V)"
      quit 1
    end
  end
  echo "code $code, ctrim $ctrim: operating point VREF $&vref_op_v V, VA $&va_op_v V"
end

let pm_deg = $pm_worst
print pm_deg
.endc
.end

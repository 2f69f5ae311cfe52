* culvref loop phase margin by Tian probes, rated load, codes 0, 32 and 63
.include culvref_blocks.spice

* The blocks are wired here as in culvref, with two breaks for the probes:
* one in the VREF line feeding the core (MP_out, Cc and the load on the driving side)
* and one between OUT1 and MP_out's gate.
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

Vdd vdd_source 0 DC {vdd}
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

Xtrim trim0 trim1 trim2 trim3 trim4 trim5 rst_n
+ sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7 vccd 0 culvref_trim
Xshift vdd vccd 0
+ sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 culvref_shift
Xcore vref_core va vs hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 culvref_core
Xamp vdd 0 vs va ibias out1 gate vref culvref_amp
Xbias vdd 0 ibias biasp biasn culvref_bias
Xstartup vdd 0 vref biasp biasn culvref_startup
Cw_va va 0 15f
Cw_vs vs 0 30f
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
.nodeset v(vref)=1.2 v(vref_core)=1.2

.control
set num_threads=1

* Results are carried in variables, because vectors of one plot are gone once the next analysis runs.
set pm_worst = 360
foreach code 0 32 63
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
  reset

* tian begin
* A loop whose low-frequency phase is near 180 degrees is positive, so its margin reads negative.
  alter @Vmain[acmag] = 1
  alter @Imain[acmag] = 0
  ac dec 40 0.1 100meg
  set voltage_run = $curplot
  alter @Vmain[acmag] = 0
  alter @Imain[acmag] = 1
  ac dec 40 0.1 100meg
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
  set main_result = "$&pm_main deg at $&main_crossover Hz"
  set pm_main_value = "$&pm_main"

  alter @Vgate[acmag] = 1
  ac dec 40 0.1 100meg
  set voltage_run = $curplot
  alter @Vgate[acmag] = 0
  alter @Igate[acmag] = 1
  ac dec 40 0.1 100meg
  alter @Igate[acmag] = 0
  let tv = -{$voltage_run}.v(out1) / {$voltage_run}.v(gate)
  let ti = i(Vgate) / (1 - i(Vgate))
  let loopgain = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(loopgain)
  let phase_deg = 180 / pi * cph(loopgain)
  meas ac gate_crossover when gain_db=0 fall=1
  meas ac gate_phase find phase_deg at=gate_crossover
  let pm_gate = 180 + gate_phase
  if abs(phase_deg[0]) > 90
    let pm_gate = gate_phase - phase_deg[0]
  end
  echo "code $code: VREF line $main_result, MP_out gate $&pm_gate deg at $&gate_crossover Hz"

  let worst = $pm_worst
  let pm_main = $pm_main_value
  if pm_main < worst
    let worst = pm_main
  end
  if pm_gate < worst
    let worst = pm_gate
  end
  set pm_worst = "$&worst"
end

let pm_deg = $pm_worst
print pm_deg
.endc
.end

culvref_core trim range and temperature box, loop closed by an ideal amplifier
.include ../../spice/culvref_core.spice
.include ../../spice/culvref_ctrim.spice

.param code=32

* trim gates at VDD level
VHI0 hi0 0 {(floor(code/8) == 0) ? vdd : 0}
VHI1 hi1 0 {(floor(code/8) == 1) ? vdd : 0}
VHI2 hi2 0 {(floor(code/8) == 2) ? vdd : 0}
VHI3 hi3 0 {(floor(code/8) == 3) ? vdd : 0}
VHI4 hi4 0 {(floor(code/8) == 4) ? vdd : 0}
VHI5 hi5 0 {(floor(code/8) == 5) ? vdd : 0}
VHI6 hi6 0 {(floor(code/8) == 6) ? vdd : 0}
VHI7 hi7 0 {(floor(code/8) == 7) ? vdd : 0}
VLO0 lo0 0 {(code - 8*floor(code/8) == 0) ? vdd : 0}
VLO1 lo1 0 {(code - 8*floor(code/8) == 1) ? vdd : 0}
VLO2 lo2 0 {(code - 8*floor(code/8) == 2) ? vdd : 0}
VLO3 lo3 0 {(code - 8*floor(code/8) == 3) ? vdd : 0}
VLO4 lo4 0 {(code - 8*floor(code/8) == 4) ? vdd : 0}
VLO5 lo5 0 {(code - 8*floor(code/8) == 5) ? vdd : 0}
VLO6 lo6 0 {(code - 8*floor(code/8) == 6) ? vdd : 0}
VLO7 lo7 0 {(code - 8*floor(code/8) == 7) ? vdd : 0}

* ideal amplifier forces VS = VA
* The floor at 0.9 V keeps the operating point off the zero-current solution.
Bamp drive 0 v = max(0.9, 1.2 + 1e5*(v(va) - v(vs)))
Vsense drive drive_m 0
Rout drive_m vref 10

Xcore vref va vs top hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 culvref_core

* CTAT weight legs at their reset code 32
VC5 c5 0 {vdd}
Xctrim va top 0 0 0 0 0 c5 0 culvref_ctrim

.nodeset v(vref)=1.2 v(va)=0.7 v(vs)=0.7
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
set noaskquit
set numdgt=10

* code sweep at the corner temperature
* Values pass through shell variables, which keep six digits, so they are held in uV and nA.
foreach c 0 1 31 32 33 62 63
  alterparam code=$c
  reset
  op
  let tmp_v = 1e6*(v(vref) - 1)
  let tmp_i = 1e9*i(vsense)
  set v_$c = "$&tmp_v"
  set i_$c = "$&tmp_i"
end
let vref_c0 = 1 + 1e-6*$v_0
let vref_c32 = 1 + 1e-6*$v_32
let vref_c63 = 1 + 1e-6*$v_63
let trim_lo_pct = 100*(vref_c0/vref_c32 - 1)
let trim_hi_pct = 100*(vref_c63/vref_c32 - 1)
let step_c0_mv = 1e-3*($v_1 - $v_0)
let step_c32_mv = 1e-3*($v_33 - $v_32)
let step_c63_mv = 1e-3*($v_63 - $v_62)
let icore_ua = 1e-3*$i_32
print vref_c0 vref_c32 vref_c63 trim_lo_pct trim_hi_pct
print step_c0_mv step_c32_mv step_c63_mv icore_ua

* temperature at code 32
alterparam code=32
reset
dc temp 125 -40 -5
meas dc vmax max v(vref)
meas dc vmin min v(vref)
meas dc vcold find v(vref) at=-40
meas dc vroom find v(vref) at=25
meas dc vhot find v(vref) at=125
let box_mv = 1000*(vmax - vmin)
let box_ppm = 1e6*(vmax - vmin)/(vroom*165)
print box_mv box_ppm
.endc
.end

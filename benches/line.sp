* culvref line transient: VDD steps between 3.0 and 5.5 V with 1 us edges, reset code, rated load
.include culvref_blocks.spice

* power-up to the row's 3.0 V, up to 5.5 V at 60 us, back down at 120 us
.param vhigh=5.5
Vdd vdd_source 0 PWL(0 0 10u {vdd} 60u {vdd} 61u {vhigh} 120u {vhigh} 121u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10

.include culvref_reset.spice

* KLU solver
.option klu

.control
set num_threads=1
save v(vref) v(vdd)
tran 0.1u 180u

* settled levels before each step and at the end
meas tran vlow_v avg v(vref) from=50u to=60u
meas tran vhigh_v avg v(vref) from=110u to=120u
meas tran vend_v avg v(vref) from=170u to=180u

* peak distance from the level held before each step
meas tran up_max max v(vref) from=60u to=120u
meas tran up_min min v(vref) from=60u to=120u
meas tran down_max max v(vref) from=120u to=180u
meas tran down_min min v(vref) from=120u to=180u
let peak_mv = 1e3 * abs(up_max - vlow_v)
foreach distance abs(up_min-vlow_v) abs(down_max-vhigh_v) abs(down_min-vhigh_v)
  if 1e3 * $distance > peak_mv
    let peak_mv = 1e3 * $distance
  end
end

* last time outside 0.1 % of the level each step settles to, from the step's start
let band_up = abs(v(vref) - vhigh_v) / vhigh_v
let band_down = abs(v(vref) - vend_v) / vend_v
meas tran up_back when band_up=1e-3 cross=last from=60u to=120u
meas tran down_back when band_down=1e-3 cross=last from=120u to=180u
let recovery_us = 1e6 * (up_back - 60u)
if down_back - 120u > up_back - 60u
  let recovery_us = 1e6 * (down_back - 120u)
end

* DC line regulation between the two settled levels
meas tran vdd_low avg v(vdd) from=50u to=60u
meas tran vdd_high avg v(vdd) from=110u to=120u
let line_uv_per_v = 1e6 * (vhigh_v - vlow_v) / (vdd_high - vdd_low)
print peak_mv recovery_us line_uv_per_v

* the steps for the datasheet
set wr_singlescale
set wr_vecnames
wrdata line_curve.txt v(vref) v(vdd)
.endc
.end

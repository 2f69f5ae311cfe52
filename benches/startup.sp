* culvref start-up after a 10 us VDD ramp from zero, VCCD up
.include culvref_blocks.spice

Vdd vdd_source 0 PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10

.include culvref_reset.spice

* KLU solver
.option klu

.control
set num_threads=1
save v(vref) v(nominal) v(vdd)
tran 0.1u 200u
meas tran vfinal avg v(vref) from=180u to=200u
meas tran vnom_v avg v(nominal) from=180u to=200u
let deviation = abs(v(vref) - vfinal) / vfinal
meas tran settle when deviation=0.01 cross=last
let settle_us = settle * 1e6

* Settling is judged against the final value itself, so a start-up stuck at another level
* would pass it. The final value's distance from VNOM shows that.
let final_error_pct = 100 * abs(vfinal - vnom_v) / vnom_v
print vfinal settle_us final_error_pct

* peak during power-up, and the time spent more than 5 % above the final value
let peak_v = vecmax(v(vref))
let over = -1
let high = v(vref) gt 1.05 * vfinal
meas tran over integ high from=0 to=200u
if over < 0
  echo "error: time above the final value not measured"
  quit 1
end
let over_us = over * 1e6
print peak_v over_us

* the ramp for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_curve.txt v(vref) v(vdd)
.endc
.end

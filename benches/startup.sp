* culvref start-up after a 10 us VDD ramp from zero, VCCD up
.include culvref_blocks.spice

Vdd vdd_source 0 PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10

* reset code 32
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

.control
set num_threads=1
save v(vref) v(nominal)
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
.endc
.end

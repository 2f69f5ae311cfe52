* culvref output and VDD current at the reset code, rated load
.include culvref_blocks.spice

* supplies with their source resistance
Vdd vdd_source 0 PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10

.include culvref_reset.spice

.control
set num_threads=1
save v(vref) v(nominal) i(Vdd)
tran 0.2u 200u
meas tran vref_v avg v(vref) from=180u to=200u
meas tran vnom_v avg v(nominal) from=180u to=200u
let error_pct = 100 * abs(vref_v - vnom_v) / vnom_v

* VDD current without the load's share
meas tran idd_a avg i(Vdd) from=180u to=200u
let idd_ua = (-idd_a - vref_v / 1e5) * 1e6
print vref_v error_pct idd_ua
.endc
.end

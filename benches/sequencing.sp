* culvref with VDD settled while VCCD ramps from zero in 10 us and in 1 ms
.include culvref_blocks.spice

Vdd vdd_source 0 PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
.param ramp_end = 110u
Vccd vccd_source 0 PWL(0 0 100u 0 {ramp_end} {vccd})
Rccd vccd_source vccd 10

* the pins come from VCCD-domain logic: TRIM at 45, CTRIM at 13, RST_N held low
Rtrim0 vccd trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 vccd trim2 1k
Rtrim3 vccd trim3 1k
Rtrim4 0 trim4 1k
Rtrim5 vccd trim5 1k
Rctrim0 vccd ctrim0 1k
Rctrim1 0 ctrim1 1k
Rctrim2 vccd ctrim2 1k
Rctrim3 vccd ctrim3 1k
Rctrim4 0 ctrim4 1k
Rctrim5 0 ctrim5 1k
Rrst 0 rst_n 1k

Xdut vdd 0 vccd vref trim0 trim1 trim2 trim3 trim4 trim5 rst_n
+ ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 culvref
Cload vref 0 10p
Rload vref 0 100k

* KLU solver
.option klu

.control
set num_threads=1
save v(vref)

* 10 us ramp
tran 0.1u 300u
meas tran vcode32 avg v(vref) from=80u to=100u
meas tran vmax max v(vref) from=100u to=300u
meas tran vmin min v(vref) from=100u to=300u
let fast_pct = 100 * abs(vmax - vcode32) / vcode32
if abs(vmin - vcode32) > abs(vmax - vcode32)
  let fast_pct = 100 * abs(vmin - vcode32) / vcode32
end
set fast_value = "$&fast_pct"

* 1 ms ramp
alterparam ramp_end = 1.1m
reset
tran 0.5u 1.3m
meas tran vcode32 avg v(vref) from=80u to=100u
meas tran vmax max v(vref) from=100u to=1.3m
meas tran vmin min v(vref) from=100u to=1.3m
let slow_pct = 100 * abs(vmax - vcode32) / vcode32
if abs(vmin - vcode32) > abs(vmax - vcode32)
  let slow_pct = 100 * abs(vmin - vcode32) / vcode32
end

let fast_pct = $fast_value
let deviation_pct = fast_pct
if slow_pct > fast_pct
  let deviation_pct = slow_pct
end
print fast_pct slow_pct deviation_pct
.endc
.end

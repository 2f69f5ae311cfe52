* culvref CTRIM bit weights: VREF with one CTRIM bit set against VREF at CTRIM code 0
.include culvref_blocks.spice

Vdd vdd_source 0 PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10

* CTRIM steps 1, 2, 4, 8, 16, 32, 0 in one transient, so that each bit is set alone and turned on
* once. An off leg is cut off at once by its switch, but a leg turned on charges its string and
* settles with RC/pi^2 of the R3b string, about 9 us for bit 0 and 2 us for bit 1 at ss. So the
* power-up carries code 1 and lasts 80 us, bit 1 has 20 us, and the rest 10 us each. Edges take
* 1 us, so that the decoder, shifters and leg switches move over many time steps.
.param edge = 1u
.param t1 = 80u
.param t2 = {t1 + 20u}
.param t3 = {t2 + 10u}
.param t4 = {t3 + 10u}
.param t5 = {t4 + 10u}
.param t6 = {t5 + 10u}
Vc0 ctrim0_source 0 PWL(0 {vccd} {t1} {vccd} {t1 + edge} 0)
Vc1 ctrim1_source 0 PWL(0 0 {t1} 0 {t1 + edge} {vccd} {t2} {vccd} {t2 + edge} 0)
Vc2 ctrim2_source 0 PWL(0 0 {t2} 0 {t2 + edge} {vccd} {t3} {vccd} {t3 + edge} 0)
Vc3 ctrim3_source 0 PWL(0 0 {t3} 0 {t3 + edge} {vccd} {t4} {vccd} {t4 + edge} 0)
Vc4 ctrim4_source 0 PWL(0 0 {t4} 0 {t4 + edge} {vccd} {t5} {vccd} {t5 + edge} 0)
Vc5 ctrim5_source 0 PWL(0 0 {t5} 0 {t5 + edge} {vccd} {t6} {vccd} {t6 + edge} 0)
Rctrim0 ctrim0_source ctrim0 1k
Rctrim1 ctrim1_source ctrim1 1k
Rctrim2 ctrim2_source ctrim2 1k
Rctrim3 ctrim3_source ctrim3 1k
Rctrim4 ctrim4_source ctrim4 1k
Rctrim5 ctrim5_source ctrim5 1k

* TRIM at 32, RST_N high
Rtrim0 0 trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 0 trim2 1k
Rtrim3 0 trim3 1k
Rtrim4 0 trim4 1k
Rtrim5 vccd trim5 1k
Rrst vccd rst_n 1k

Xdut vdd 0 vccd vref trim0 trim1 trim2 trim3 trim4 trim5 rst_n
+ ctrim0 ctrim1 ctrim2 ctrim3 ctrim4 ctrim5 culvref
Cload vref 0 10p
Rload vref 0 100k

* KLU solver
.option klu

.control
set num_threads=1
save v(vref) v(xdut.va)

* The step is held to 50 ns, as in the trim search, so that no step takes a whole edge.
tran 0.2u 150u 0 50n

* readings at the end of each slot (codes 1, 2, 4, 8, 16, 32, 0), and one window 3 us earlier
* for the drift
let window = 0.5e-6
let lead = 3e-6
* slot ends, t1 to t6 and the end of the run
let ends = vector(7)
let ends[0] = 80e-6
let ends[1] = 100e-6
let ends[2] = 110e-6
let ends[3] = 120e-6
let ends[4] = 130e-6
let ends[5] = 140e-6
let ends[6] = 150e-6
let readings = vector(7)
let drifts = vector(7)
let index = 0
while index < 7
  let late_from = ends[index] - window
  let late_to = ends[index]
  let early_from = late_from - lead
  let early_to = late_to - lead
  meas tran late avg v(vref) from=$&late_from to=$&late_to
  meas tran early avg v(vref) from=$&early_from to=$&early_to
  meas tran va_late avg v(xdut.va) from=$&late_from to=$&late_to
  if (late < 1.0) | (late > 1.5) | (va_late < 0.3) | (va_late > 1.0)
    echo "error: not the regulating state at slot $&index: VREF $&late V, VA $&va_late V"
    quit 1
  end
  let readings[index] = late
  let drifts[index] = abs(late - early)
  let index = index + 1
end

* Each bit's weight against its binary weight, in LSB of the whole range (the six weights over 63).
* The drift over the last 3 us is added to each error, so an unsettled reading cannot pass.
let vref_c0_v = readings[6]
let lsb_mv = 1e3*7*(mean(readings) - vref_c0_v)/63
let weight_error_lsb = 0
let binary = 1
let index = 0
while index < 6
  let weight = 1e3*(readings[index] - vref_c0_v)/lsb_mv
  let bit_error = abs(weight - binary) + 1e3*(drifts[index] + drifts[6])/lsb_mv
  if bit_error > weight_error_lsb
    let weight_error_lsb = bit_error
  end
  echo "bit $&index weight: $&weight LSB"
  let binary = 2*binary
  let index = index + 1
end
let drift_worst_uv = 1e6*vecmax(drifts)
print vref_c0_v lsb_mv drift_worst_uv weight_error_lsb
.endc
.end

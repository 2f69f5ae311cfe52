* culvref output and VDD current at the reset code, rated load
.include culvref_blocks.spice

* supplies with their source resistance
Vdd vdd_source 0 PWL(0 0 10u {vdd})
Rdd vdd_source vdd 1
Vccd vccd_source 0 {vccd}
Rccd vccd_source vccd 10

.include culvref_reset.spice

.option klu

.control
set num_threads=1
save v(vref) v(nominal) i(Vdd)

* The start-up at ss, -40 C, 3.0 V is within 10 uV by 43 us. VREF is read from the settled
* transient: an operating point from the power-up's nodesets on the 42 nodes of the psrr deck
* overflowed in a res_xhigh_po body in 2 of 20 seeds at tt, and that error voids the run.
tran 0.2u 60u
meas tran vref_v avg v(vref) from=55u to=60u
meas tran vref_before avg v(vref) from=50u to=55u
meas tran vnom_v avg v(nominal) from=55u to=60u
let error_pct = 100 * abs(vref_v - vnom_v) / vnom_v
let settle_uv = 1e6 * abs(vref_v - vref_before)
if settle_uv > 50
  echo "vref: VREF had not settled by 60 us ($&vref_before V, then $&vref_v V)"
  quit 1
end

* VDD current without the load's share, from the same settled window
meas tran idd_a avg i(Vdd) from=55u to=60u
let idd_ua = (-idd_a - vref_v / 1e5) * 1e6
print vref_v error_pct idd_ua settle_uv
.endc
.end

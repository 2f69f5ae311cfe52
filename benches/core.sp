* culvref_core balance at the reset code, VREF swept
.include nominal.spice
.include ../spice/culvref_ctrim.spice

* reset code 32: HI4 and LO0 high, the other lines low, all through the shifters' output resistance
Vgate gate_high 0 {vdd}
Rhi0 hi0 0 10k
Rhi1 hi1 0 10k
Rhi2 hi2 0 10k
Rhi3 hi3 0 10k
Rhi4 gate_high hi4 10k
Rhi5 hi5 0 10k
Rhi6 hi6 0 10k
Rhi7 hi7 0 10k
Rlo0 gate_high lo0 10k
Rlo1 lo1 0 10k
Rlo2 lo2 0 10k
Rlo3 lo3 0 10k
Rlo4 lo4 0 10k
Rlo5 lo5 0 10k
Rlo6 lo6 0 10k
Rlo7 lo7 0 10k

* VREF source with the pass device's output resistance in series
Vref vref_source 0 1.2
Rref vref_source vref 100

* amplifier input capacitance, about 1 pF a side
Xcin_a va 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
Xcin_s vs 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

Xcore vref va vs top hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 culvref_core

* CTAT weight legs on VA and TOP at their reset code 32: C5 high, C0 to C4 low
Rc0 c0 0 10k
Rc1 c1 0 10k
Rc2 c2 0 10k
Rc3 c3 0 10k
Rc4 c4 0 10k
Rc5 gate_high c5 10k
Xctrim va top c0 c1 c2 c3 c4 c5 0 culvref_ctrim
Vnom nominal 0 {vnom}

.control
set num_threads=1
save v(vref) v(va) v(vs) v(nominal)
* Every point of the sweep takes gmin stepping under the sign-off options, so the sweep spans
* 1.15 to 1.36 V, about 8 % each side of VNOM, twice the row's 4 %.
dc Vref 1.15 1.36 1m
let difference = v(va) - v(vs)
let vnom_v = v(nominal)[0]
meas dc vbalance_v find v(vref) when difference=0 cross=1
if vbalance_v < 1.15
  echo "core: no balance point between 1.15 and 1.36 V"
  quit 1
end
let error_pct = 100 * abs(vbalance_v - vnom_v) / vnom_v
print vbalance_v error_pct
.endc
.end

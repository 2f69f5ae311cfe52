* culvref_ctrim R3a to R3b current ratio at the reset code, VA and TOP at Q1's VEB

* VA and TOP from one source at Q1's VEB, so that the ratio reads as the conductance ratio
Bveb veb 0 v = 0.73 - 2.017e-3*(temper - 27) - 3.37e-6*(temper - 27)*(temper - 27)
Vsense_a veb va 0
Vsense_b veb top 0

* reset code 32: C5 at VDD, C0 to C4 low
Vgate gate_high 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 gate_high 0

Xdut va top c0 c1 c2 c3 c4 c5 0 culvref_ctrim

.control
set num_threads=1
op
let veb_v = v(va)
let ia_na = 1e9*i(vsense_a)
let ib_na = 1e9*i(vsense_b)
let ratio = i(vsense_a)/i(vsense_b)
let ratio_error_pct = 100*abs(ratio/4 - 1)
print veb_v ia_na ib_na ratio ratio_error_pct
.endc
.end

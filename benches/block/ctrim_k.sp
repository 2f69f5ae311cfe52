culvref_ctrim CTAT weight k against every CTRIM code, R3b/R3a current ratio and off-switch leakage
.include ../../spice/culvref_ctrim.spice

* VA and TOP at Q1's VEB: about 0.85 V at -40 C, 0.73 V at 27 C and 0.5 V at 125 C.
* TOP sits a few mV above VA in the core, which moves the current ratio by nothing that counts,
* so both are driven from one source and the ratio reads as the conductance ratio.
Bveb veb 0 v = 0.73 - 2.017e-3*(temper - 27) - 3.37e-6*(temper - 27)*(temper - 27)
Vsense_a veb va 0
Vsense_b veb top 0

* code bits at VDD level from one swept source
Vcode code 0 0
Bc0 c0 0 v = {vdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
Bc1 c1 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
Bc2 c2 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
Bc3 c3 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
Bc4 c4 0 v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
Bc5 c5 0 v = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))

Xdut va top c0 c1 c2 c3 c4 c5 0 culvref_ctrim

* R1 as in the core, two strings of two 5.73 um units, with Q1's 12 uA across it
Vr1 r1_top 0 0.465
XR1_0_0 r1_top r1_0_1 0 sky130_fd_pr__res_xhigh_po_5p73 l=109.8
XR1_0_1 r1_0_1 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=109.8
XR1_1_0 r1_top r1_1_1 0 sky130_fd_pr__res_xhigh_po_5p73 l=109.8
XR1_1_1 r1_1_1 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=109.8

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
set noaskquit
dc Vcode 0 63 1
let r1 = -0.465/i(vr1)[0]
let r1_kohm = 1e-3*r1

* k in percent at every code
let ia = i(vsense_a)
let ib = i(vsense_b)
let k = 100*r1*ia/v(va)
let k_next = k[1,63]
let k_this = k[0,62]
let steps = k_next - k_this
let veb_v = v(va)[0]
let k_c0_pct = k[0]
let k_c32_pct = k[32]
let k_c63_pct = k[63]
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let step_c31_pct = steps[31]
let lsb_pct = (k[63] - k[0])/63
let dnl_worst_lsb = vecmax(abs(steps/lsb_pct - 1))
print veb_v r1_kohm k_c0_pct k_c32_pct k_c63_pct lsb_pct step_max_pct step_min_pct step_c31_pct dnl_worst_lsb

* R3a against R3b, worst code
let ratio = ia/ib
let ratio_error_pct = vecmax(abs(100*(ratio/4 - 1)))
let ratio_c0 = ratio[0]
let ratio_c32 = ratio[32]
let ratio_c63 = ratio[63]
print ratio_c0 ratio_c32 ratio_c63 ratio_error_pct

* off-switch leakage at code 0
* Every current into VA beyond the fixed leg is leakage of the six off switches, junctions
* included. The fixed leg's current is read against the LSB leg's at code 1 by the drop across
* each leg, the fixed leg being half as long, so the unit's value cancels.
let i_lsb = ia[1] - ia[0]
let drop_fixed = v(va)[0]
let drop_lsb = v(xdut.r3a_b0_t)[1]
let leak_a = ia[0] - 2*i_lsb*drop_fixed/drop_lsb
let i_lsb_na = 1e9*i_lsb
let leak_total_na = 1e9*leak_a
let leak_switch_pct = 100*leak_a/(6*i_lsb)
let leak_k_lsb = leak_a/i_lsb
let leak_vref_uv = 1e6*r1*leak_a
print i_lsb_na leak_total_na leak_switch_pct leak_k_lsb leak_vref_uv
.endc
.end

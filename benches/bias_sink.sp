* culvref_bias amplifier sink current at the corner's supply
Vdd vdd 0 {vdd}
Xbias vdd 0 ibamp biasp biasn culvref_bias

* amplifier input diode, through a sense source
Vmeas vdd vload 0
Xload ibamp ibamp vload vload sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* The block has no start-up of its own, so the solver is steered off the zero-current state.
.nodeset v(biasn)=0.8 v(biasp)={vdd-1.2}

.control
set num_threads=1
op
let ibamp_ua = i(vmeas)*1e6
let mirror_ua = -i(vdd)*1e6 - ibamp_ua
let biasn_v = v(biasn)
let biasp_v = v(biasp)
let vdd_v = v(vdd)

* running state only: both bias lines about a threshold off their rails and current in
* the core branches. The zero-current state or a false point stops the run.
if biasn_v < 0.4 or biasn_v > 2.0 or biasp_v > vdd_v - 0.4 or biasp_v < vdd_v - 2.5 or mirror_ua < 0.5
  echo "bias_sink: not the running bias state"
  print ibamp_ua mirror_ua biasn_v biasp_v
  quit 1
end
print ibamp_ua mirror_ua biasn_v biasp_v
.endc
.end

culvref_startup release level of VREF, with culvref_bias running
.include ../spice/culvref_bias.spice

* supply, 10 us ramp through a few ohms
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 3
Vss vss 0 0

* the kick's pull is the current into the start-up's BIASP pin (XMKI's drain, XMPC's gate)
Xbias vdd vss ibamp biasp biasn culvref_bias
Vkick biasp kick_pin 0
Xstart vdd vss vref kick_pin biasn culvref_startup

* amplifier input diode
Vmeas vdd vload 0
Xload ibamp ibamp vload vload sky130_fd_pr__pfet_g5v0d10v5 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* VREF held low through power-up, then raised at 5 mV/us to 1.4 V and held
* The ramp charges the gates on VREF with about 1 nA, under 2 % of the release line below.
Vref vforce 0 PWL(0 0 30u 0 310u 1.4 330u 1.4)
Rref vforce vref 100

.tran 50n 330u 0 100n

* KLU solver
.option klu

.control
set num_threads=1
save v(vref) i(vref) i(vkick) i(vmeas)
run

* bias current before the sweep and with the start-up quiet at its end
let ibias_start = -1
let ibias = -1
meas tran ibias_start avg i(vmeas) from=25u to=30u
meas tran ibias avg i(vmeas) from=315u to=330u
if ibias_start < 0.3u or ibias_start > 3u or ibias < 0.3u or ibias > 3u
  echo "startup_release: the bias is not running (ibias_start, ibias out of 0.3 to 3 uA)"
  print ibias_start ibias
  quit 1
end
let vref_end = v(vref)[length(time)-1]
if vref_end < 1.35
  echo "startup_release: VREF did not reach the top of its sweep"
  quit 1
end

* The start-up has let go once the follower's current into VREF and the kick's current
* into BIASP both stay below a tenth of the bias current. Each level is the highest VREF
* of the sweep at which that current is still above the line.
let line = 0.1 * ibias
let sweep = time ge 30u
let follower = i(vref)
let kick = abs(i(vkick))
let follower_on = (follower gt line) * sweep
let kick_on = (kick gt line) * sweep
if follower_on[length(time)-1] > 0 or kick_on[length(time)-1] > 0
  echo "startup_release: the start-up is still on at the top of the sweep"
  quit 1
end
if vecmax(follower_on) < 1
  echo "startup_release: the follower never sourced the release current"
  quit 1
end
let follower_release_v = vecmax(v(vref) * follower_on)
let kick_release_v = vecmax(v(vref) * kick_on) + 0
let release_v = follower_release_v
if kick_release_v > release_v
  let release_v = kick_release_v
end
let ibias_ua = ibias * 1e6
let kick_peak_ua = vecmax(kick * (time lt 30u)) * 1e6
print release_v follower_release_v kick_release_v ibias_ua kick_peak_ua
.endc
.end

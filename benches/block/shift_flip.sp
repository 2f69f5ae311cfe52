culvref_shift lowest VCCD at which one level shifter flips, VDD 5.5 V
.include ../../spice/culvref_shift.spice

* 5.5 V is the hardest supply for the pull-downs, so this bench uses it at every corner.
Vdd vdd 0 5.5
Vddb vddb 0 5.5

* VCCD creeps up while SEL toggles every 2 us, then both are held for the idle current.
Vccd vccd 0 pwl(0 0.4 600u 1.6 700u 1.6)
Vtoggle toggle 0 pulse(0 1 1u 10n 10n 1.99u 4u)
Bsel sel_src 0 v = v(vccd)*v(toggle)*(time < 600u ? 1 : 0)
Rsel sel_src sel 1k

* the whole block is placed only so that the bit cell is netlisted with it
Xblock vddb vccd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ bhi0 bhi1 bhi2 bhi3 bhi4 bhi5 bhi6 bhi7 blo0 blo1 blo2 blo3 blo4 blo5 blo6 blo7
+ bc0 bc1 bc2 bc3 bc4 bc5 culvref_shift
Xbit vdd vccd 0 sel vdd 0 0 out culvref_shift_bit
Cout out 0 30f

.control
set num_threads=1
set noaskquit
tran 10n 700u
* Both directions must work, so each first flip is followed by one the other way,
* and the power-up state of the latch does not count.
meas tran t_rise when v(out)=2.75 rise=1
meas tran t_fall when v(out)=2.75 fall=1
meas tran t_fall_after when v(out)=2.75 fall=1 td=$&t_rise
meas tran t_rise_after when v(out)=2.75 rise=1 td=$&t_fall
meas tran vccd_a find v(vccd) at=t_fall_after
meas tran vccd_b find v(vccd) at=t_rise_after
let vccd_flip_v = vccd_a
if vccd_b > vccd_a
  let vccd_flip_v = vccd_b
end
meas tran ibit avg i(vdd) from=650u to=700u
let ibit_na = -1e9*ibit
print vccd_flip_v ibit_na
.endc
.end

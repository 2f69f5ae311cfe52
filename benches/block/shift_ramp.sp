culvref_shift VDD power-up with VCCD at 0, then a VCCD ramp: detector levels, flips and idle current
.include ../../spice/culvref_shift.spice

* VDD comes up first and is settled long before VCCD moves
Vdd vdd 0 pwl(0 0 10u {vdd})
Ehalf half 0 vdd 0 0.5

* VCCD up, held, then down
Vccd vccd 0 pwl(0 0 40u 0 240u {vccd} 420u {vccd} 620u 0 700u 0)

* Pattern A is the opposite of the forced state, pattern F equals it (HI4, LO0 and C5 high).
Vpa pa 0 pwl(0 1 300u 1 300.001u 0 350u 0 350.001u 1)
Bsa sa 0 v = v(vccd)*v(pa)
Bsf sf 0 v = v(vccd)*(1 - v(pa))
Rhi0 sa sel_hi0 1k
Rhi1 sa sel_hi1 1k
Rhi2 sa sel_hi2 1k
Rhi3 sa sel_hi3 1k
Rhi4 sf sel_hi4 1k
Rhi5 sa sel_hi5 1k
Rhi6 sa sel_hi6 1k
Rhi7 sa sel_hi7 1k
Rlo0 sf sel_lo0 1k
Rlo1 sa sel_lo1 1k
Rlo2 sa sel_lo2 1k
Rlo3 sa sel_lo3 1k
Rlo4 sa sel_lo4 1k
Rlo5 sa sel_lo5 1k
Rlo6 sa sel_lo6 1k
Rlo7 sa sel_lo7 1k
Rc0 sa sel_c0 1k
Rc1 sa sel_c1 1k
Rc2 sa sel_c2 1k
Rc3 sa sel_c3 1k
Rc4 sa sel_c4 1k
Rc5 sf sel_c5 1k

Xdut vdd vccd 0 sel_hi0 sel_hi1 sel_hi2 sel_hi3 sel_hi4 sel_hi5 sel_hi6 sel_hi7
+ sel_lo0 sel_lo1 sel_lo2 sel_lo3 sel_lo4 sel_lo5 sel_lo6 sel_lo7
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5
+ hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
+ c0 c1 c2 c3 c4 c5 culvref_shift

* mux gate load, 8 switch gates each
Chi0 hi0 0 30f
Chi1 hi1 0 30f
Chi2 hi2 0 30f
Chi3 hi3 0 30f
Chi4 hi4 0 30f
Chi5 hi5 0 30f
Chi6 hi6 0 30f
Chi7 hi7 0 30f
Clo0 lo0 0 30f
Clo1 lo1 0 30f
Clo2 lo2 0 30f
Clo3 lo3 0 30f
Clo4 lo4 0 30f
Clo5 lo5 0 30f
Clo6 lo6 0 30f
Clo7 lo7 0 30f

* CTAT weight leg load, five 1/8 switch gates each
Cc0 c0 0 120f
Cc1 c1 0 120f
Cc2 c2 0 120f
Cc3 c3 0 120f
Cc4 c4 0 120f
Cc5 c5 0 120f

.control
set num_threads=1
set noaskquit
tran 20n 700u

* detector levels
meas tran t_release when v(xdut.en)=v(half) rise=1 td=40u
meas tran t_force when v(xdut.en)=v(half) fall=1 td=420u
meas tran det_rise_v find v(vccd) at=t_release
meas tran det_fall_v find v(vccd) at=t_force

* output words, bit k = 1 when output k is above VDD/2 (HI0..HI7, LO0..LO7, then C0..C5)
* Forced and pattern F read 2097424 (HI4, LO0 and C5), pattern A reads 2096879.
linearize v(vccd) v(half) v(hi0) v(hi1) v(hi2) v(hi3) v(hi4) v(hi5) v(hi6) v(hi7) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
let failures = 0
foreach t 35 290 340 390 690
  let k = $t*50
  let word = (v(hi0)[k] gt v(half)[k]) + 2*(v(hi1)[k] gt v(half)[k]) + 4*(v(hi2)[k] gt v(half)[k]) + 8*(v(hi3)[k] gt v(half)[k])
  let word = word + 16*(v(hi4)[k] gt v(half)[k]) + 32*(v(hi5)[k] gt v(half)[k]) + 64*(v(hi6)[k] gt v(half)[k]) + 128*(v(hi7)[k] gt v(half)[k])
  let word = word + 256*(v(lo0)[k] gt v(half)[k]) + 512*(v(lo1)[k] gt v(half)[k]) + 1024*(v(lo2)[k] gt v(half)[k]) + 2048*(v(lo3)[k] gt v(half)[k])
  let word = word + 4096*(v(lo4)[k] gt v(half)[k]) + 8192*(v(lo5)[k] gt v(half)[k]) + 16384*(v(lo6)[k] gt v(half)[k]) + 32768*(v(lo7)[k] gt v(half)[k])
  let word = word + 65536*(v(c0)[k] gt v(half)[k]) + 131072*(v(c1)[k] gt v(half)[k]) + 262144*(v(c2)[k] gt v(half)[k]) + 524288*(v(c3)[k] gt v(half)[k])
  let word = word + 1048576*(v(c4)[k] gt v(half)[k]) + 2097152*(v(c5)[k] gt v(half)[k])
  let want = 2097424
  if $t eq 290
    let want = 2096879
  end
  if $t eq 390
    let want = 2096879
  end
  if word ne want
    let failures = failures + 1
  end
  echo "word at $t us: $&word"
end
set fail_count = "$&failures"
setplot tran1
let failures = $fail_count

* idle current, VCCD good and VCCD off
meas tran idd_on avg i(vdd) from=250u to=290u
meas tran idd_off avg i(vdd) from=25u to=38u
meas tran iccd_on avg i(vccd) from=250u to=290u
let idd_on_na = -1e9*idd_on
let idd_off_na = -1e9*idd_off
let iccd_on_na = -1e9*iccd_on
print det_rise_v det_fall_v failures idd_on_na idd_off_na iccd_on_na
.endc
.end

sampler kept share and reset residue
.include $ROOT/benches/array_fixture.spice

* The bias starts awake with every switch closed, so the operating point is defined, and the
* ring starts at a falling clock edge as after a release. Frame F starts at 26 + 64F ns and
* frames 0 to 3 are left to settle, because with two the drift of the dark frames still moved
* the residue by 0.01%.
.param release=22n phase0=26n
vpwrdn pwrdn 0 0
.nodeset v(xbias.kick)={vdd} v(xbias.vn)=0.4

* a lone 28 fC bit on channel 2 in frame 5, a lone 36 fC bit on channel 5 in frame 6, then
* 28 fC in every bit from frame 9
ilight iph 0 pwl(0n 0 361.9n 0 362.1n 3.5e-06 369.9n 3.5e-06 370.1n 0 449.9n 0 450.1n 4.5e-06 457.9n 4.5e-06 458.1n 0 601.9n 0 602.1n 3.5e-06)

.control
save v(vdd) v(s2) v(r2) v(s5) v(r5)
tran 0.5n 761.5n
let held2 = v(r2) - v(s2)
let held5 = v(r5) - v(s5)
* Hold values 3.5 ns into the phase after the channel's own, before its dac step.
* Each lone sample is taken against the mean of a dark frame before and after
* it, which removes the slow settling of the bias.
* A measure that misses keeps its preset, which no hold voltage can reach.
let before2 = 99
let lone2 = 99
let after2 = 99
let run2 = 99
let before5 = 99
let lone5 = 99
let next5 = 99
let after5 = 99
meas tran before2 find held2 at=309.5n
meas tran lone2 find held2 at=373.5n
meas tran after2 find held2 at=501.5n
meas tran run2 find held2 at=757.5n
meas tran before5 find held5 at=333.5n
meas tran lone5 find held5 at=461.5n
meas tran next5 find held5 at=525.5n
meas tran after5 find held5 at=589.5n
let found = before2 lt 9 and lone2 lt 9 and after2 lt 9 and run2 lt 9 and before5 lt 9 and lone5 lt 9 and next5 lt 9 and after5 lt 9
if found
  let dark2 = (before2 + after2)/2
  let dark5 = (before5 + after5)/2
  * a long run of ones samples exactly its charge in every channel
  let kept_share = (lone2 - dark2)/(run2 - dark2)
  * the share left may come out of either sign, and the limit is on its size
  let residue_pct = 100*abs(next5 - dark5)/(lone5 - dark5)
  let sample_mv = 1e3*(run2 - dark2)
  let supply = v(vdd)[0]
  echo "temp_c = $temp"
  echo "vdd_v = $&supply"
  echo "kept_share = $&kept_share"
  echo "residue_pct = $&residue_pct"
  echo "run_sample_mv = $&sample_mv"
else
  echo "sampler: a hold value was not found, so no figure is printed"
end
rusage all
.endc
.end

light on the photodiode during power-down
.include $ROOT/benches/array_fixture.spice

* power-down throughout, so the ring never starts
.param release=1u phase0=1.004u
vpwrdn pwrdn 0 {vdd}

* 1.5 uA, the mean of a burst of 12 fC a bit
ilight iph 0 pwl(0 0 20n 0 20.2n 1.5u)

.control
save v(vdd) v(iph) v(sw_b0) v(sw_b4)
tran 0.5n 600n
let oxide0 = abs(v(iph) - v(sw_b0))
let oxide4 = abs(v(iph) - v(sw_b4))
* A measure that misses keeps its preset, which no node voltage can reach.
let iph_min_v = 99
let oxide_a = -1
let oxide_b = -1
meas tran iph_min_v min v(iph) from=20n to=600n
meas tran oxide_a max oxide0 from=0 to=600n
meas tran oxide_b max oxide4 from=0 to=600n
if iph_min_v lt 9 and oxide_a ge 0 and oxide_b ge 0
  let oxide_v = max(oxide_a, oxide_b)
  let supply = v(vdd)[0]
  echo "temp_c = $temp"
  echo "vdd_v = $&supply"
  echo "iph_min_v = $&iph_min_v"
  echo "oxide_v = $&oxide_v"
else
  echo "pdlight: a measure found no value, so no figure is printed"
end
rusage all
.endc
.end

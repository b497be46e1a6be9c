trim dac step, settling and charge on the photodiode node
.include $ROOT/benches/array_fixture.spice

* The bias starts awake with every switch closed, so the operating point is defined, and the
* ring starts at a falling clock edge as after a release. Frame F starts at 26 + 64F ns and
* frames 0 and 1 are left to settle.
.param release=22n phase0=26n
vpwrdn pwrdn 0 0
.nodeset v(xbias.kick)={vdd} v(xbias.vn)=0.4

* 10 fC on channel 3 in frame 3, in 1 ns ending 1 ns before channel 2's dac step
ilight iph 0 pwl(0n 0 243.95n 0 244.05n 1e-05 244.95n 1e-05 245.05n 0)

.control
save v(vdd) v(s2) v(r2) v(iph) v(xsampler.dref) v(step2)
* the settling is read to a few tens of ps, so the step stays at 0.1 ns
tran 0.1n 252n
let held2 = v(r2) - v(s2)
let diode = v(iph) - v(xsampler.dref)
* A measure that misses keeps its preset, which no node voltage can reach.
let before = 99
let after = 99
let diode_before = 99
let diode_after = 99
let light_before = 99
let light_after = 99
let final = 99
let step_start = -1
let step_settled = -1
* frame 2: channel 2 steps at 182 ns while channel 3 samples, in the dark
meas tran before find held2 at=181.7n
meas tran after find held2 at=185.5n
* the settled value is read 13 ns on, after the preamplifier's own tail on its input
meas tran final find held2 at=195n
meas tran diode_before find diode at=181.7n
meas tran diode_after find diode at=185.5n
* frame 3: a known charge on the photodiode node alone calibrates the difference,
* which leaves out what reaches both diode nodes alike
meas tran light_before find diode at=243.8n
meas tran light_after find diode at=245.9n
let step = after - before
let settle_error = abs(held2 - final)
let band = abs(0.01*step)
meas tran step_start when v(step2)=0.6 rise=1 td=178n
meas tran step_settled when settle_error=band fall=last from=182n to=195n
let found = before lt 9 and after lt 9 and final lt 9 and diode_before lt 9 and diode_after lt 9 and light_before lt 9 and light_after lt 9 and step_start gt 178n and step_settled gt 0
if found
  let step_down = step lt 0
  let diode_charge_fc = abs(10*(diode_after - diode_before)/(light_after - light_before))
  let settle_ns = 1e9*(step_settled - step_start)
  let step_mv = 1e3*step
  let supply = v(vdd)[0]
  echo "temp_c = $temp"
  echo "vdd_v = $&supply"
  echo "step_mv = $&step_mv"
  echo "step_down = $&step_down"
  echo "settle_ns = $&settle_ns"
  echo "diode_charge_fc = $&diode_charge_fc"
else
  echo "trimdac: a step value or edge was not found, so no figure is printed"
end
rusage all
.endc
.end

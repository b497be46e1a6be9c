trim dac charge at chosen codes, with and without trim_search

* supply, temperature and vstep
* vstep is ideal at 0.2306 V, which gives 0.5 fC a 2.17 fF unit, so only the dac's own units and
* switches set the charge.
vsup vdd 0 {vdd}
btemp tsense 0 v = temper
vstep_src vstep 0 0.2306

* inputs held at the preamplifier's common mode
vsig sig 0 0.7
vref ref 0 0.7

* threshold charge, drawn from the reference input less that from the signal input
* 1 V on the 1 pF integrator is 1 pC. The resistor only gives the node a dc path.
fsig 0 charge vsig 1
fref charge 0 vref 1
cintegrator charge 0 1p
rintegrator charge 0 1g

* one slot of 20 ns a trial: the code changes at its start, the dac steps down at 14.2 ns and
* returns at 18.6 ns, with rest and step never on together
* A code change parks a 32-unit group at vdd through a 0.5 um pmos, which takes about 6 ns at
* ss_cold, so the step waits 14 ns.
vrest rest 0 pulse({vdd} 0 13.9n 100p 100p 4.7n 20n)
vstep_drive step 0 pulse(0 {vdd} 14.1n 100p 100p 4.3n 20n)

* trials: 24, 24 with trim_search, 25, 37
.param hi={vdd}
vd0 d0 0 pwl(0 0 40n 0 40.1n {hi})
vd1 d1 0 0
vd2 d2 0 pwl(0 0 60n 0 60.1n {hi})
vd3 d3 0 pwl(0 {hi} 60n {hi} 60.1n 0)
vd4 d4 0 pwl(0 {hi} 60n {hi} 60.1n 0)
vd5 d5 0 pwl(0 0 60n 0 60.1n {hi})
vsearch trim_search 0 pwl(0 0 20n 0 20.1n {hi} 40n {hi} 40.1n 0)

xdut vdd 0 vstep step rest trim_search d0 d1 d2 d3 d4 d5 sig ref trimdac

.control
save v(charge) v(vdd) v(tsense)
tran 0.02n 80n
* each trial's charge is the integrator's change across its step, read 0.1 ns before the rest
* opens and 3.8 ns after the step rises
meas tran before0 find v(charge) at=13.8n
meas tran after0 find v(charge) at=18n
meas tran before1 find v(charge) at=33.8n
meas tran after1 find v(charge) at=38n
meas tran before2 find v(charge) at=53.8n
meas tran after2 find v(charge) at=58n
meas tran before3 find v(charge) at=73.8n
meas tran after3 find v(charge) at=78n
let plain = 1e3*(after0 - before0)
let search = 1e3*(after1 - before1)
let next = 1e3*(after2 - before2)
let high = 1e3*(after3 - before3)
let code_fc = next - plain
let search_shift_codes = (search - plain)/code_fc
let twelve_codes_fc = high - next
let temp_c = v(tsense)[0]
let supply = v(vdd)[0]
echo "temp_c = $&temp_c"
echo "vdd_v = $&supply"
echo "code_fc = $&code_fc"
echo "search_shift_codes = $&search_shift_codes"
echo "twelve_codes_fc = $&twelve_codes_fc"
rusage all
.endc
.end

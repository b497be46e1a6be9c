trim dac step, settling and charge on the photodiode node
.include $ROOT/spice/channel.spice
.include $ROOT/spice/fiemux.spice

* supply and inputs
vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk_source 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 3.9n 8n)
rclk clk_source clk 100
vpwrdn pwrdn_source 0 pwl(0 {vdd} 102n {vdd} 102.1n 0)
rpwrdn pwrdn_source pwrdn 1k
vhigh high 0 {vdd}
rsearch trim_search 0 1k
ribias0 ibias_trim0 0 1k
ribias1 ibias_trim1 0 1k
ribias2 high ibias_trim2 1k
* code 37 on every channel (100101)
rcode0 high code0 1k
rcode1 code1 0 1k
rcode2 high code2 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rcode5 high code5 1k

xdut vdd vss iph clk pwrdn trim_search ibias_trim0 ibias_trim1 ibias_trim2 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 data0 data1 data2 data3 data4 data5 data6 data7 word_clk trim_clk fiemux

cdata0 data0 0 5f
cdata1 data1 0 5f
cdata2 data2 0 5f
cdata3 data3 0 5f
cdata4 data4 0 5f
cdata5 data5 0 5f
cdata6 data6 0 5f
cdata7 data7 0 5f
cword word_clk 0 5f
* clock pins of the trim logic
ctrim_clk trim_clk 0 20f

cdiode iph 0 1p
* 10 fC on channel 3 in frame 8, in 1 ns ending 1 ns before channel 2's dac step
ilight iph 0 pwl(0n 0 643.95n 0 644.05n 1e-05 644.95n 1e-05 645.05n 0)

* Start in power-down, where every switch is closed and the operating point is
* defined, and release on a falling clock edge, as the receiver is used. Phase 0
* is the bit from 106 ns, frame F starts at 106 + 64F ns, and frames 0 to 6 are
* left to the wake.

.control
save v(vdd) v(xdut.s2) v(xdut.r2) v(iph) v(xdut.xsampler.dref) v(xdut.step2)
tran 0.1n 652n
let held2 = v(xdut.r2) - v(xdut.s2)
let diode = v(iph) - v(xdut.xsampler.dref)
* frame 7: channel 2 steps at 582 ns while channel 3 samples, in the dark
meas tran before find held2 at=581.7n
meas tran after find held2 at=585.5n
meas tran diode_before find diode at=581.7n
meas tran diode_after find diode at=585.5n
* frame 8: a known charge on the photodiode node alone calibrates the difference,
* which leaves out what reaches both diode nodes alike
meas tran light_before find diode at=643.8n
meas tran light_after find diode at=645.9n
let step = after - before
let step_down = step lt 0
let final = after
let settle_error = abs(held2 - final)
let band = abs(0.01*step)
meas tran step_start when v(xdut.step2)=0.6 rise=1 td=578n
meas tran step_settled when settle_error=band fall=last from=582n to=585.5n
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
rusage all
.endc
.end

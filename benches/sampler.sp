sampler kept share and reset residue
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

* photodiode: 1 pF and its current
cdiode iph 0 1p
* a lone 28 fC bit on channel 2 in frame 8, a lone 36 fC bit on channel 5 in
* frame 9, then 28 fC in every bit from frame 12
ilight iph 0 pwl(0n 0 633.9n 0 634.1n 3.5e-06 641.9n 3.5e-06 642.1n 0 721.9n 0 722.1n 4.5e-06 729.9n 4.5e-06 730.1n 0 873.9n 0 874.1n 3.5e-06)

* Start in power-down, where every switch is closed and the operating point is
* defined, and release on a falling clock edge, as the receiver is used. Phase 0
* is the bit from 106 ns, frame F starts at 106 + 64F ns, and frames 0 to 6 are
* left to the wake.

.control
save v(vdd) v(xdut.s2) v(xdut.r2) v(xdut.s5) v(xdut.r5)
tran 0.2n 1033.5n
let held2 = v(xdut.r2) - v(xdut.s2)
let held5 = v(xdut.r5) - v(xdut.s5)
* Hold values 3.5 ns into the phase after the channel's own, before its dac step.
* Each lone sample is taken against the mean of a dark frame before and after
* it, which removes the slow settling of the bias after the wake.
meas tran before2 find held2 at=581.5n
meas tran lone2 find held2 at=645.5n
meas tran after2 find held2 at=773.5n
meas tran run2 find held2 at=1029.5n
meas tran before5 find held5 at=605.5n
meas tran lone5 find held5 at=733.5n
meas tran next5 find held5 at=797.5n
meas tran after5 find held5 at=861.5n
let dark2 = (before2 + after2)/2
let dark5 = (before5 + after5)/2
* a long run of ones samples exactly its charge in every channel
let kept_share = (lone2 - dark2)/(run2 - dark2)
let residue_pct = 100*(next5 - dark5)/(lone5 - dark5)
let sample_mv = 1e3*(run2 - dark2)
let supply = v(vdd)[0]
echo "temp_c = $temp"
echo "vdd_v = $&supply"

echo "kept_share = $&kept_share"
echo "residue_pct = $&residue_pct"
echo "run_sample_mv = $&sample_mv"
rusage all
.endc
.end

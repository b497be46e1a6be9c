light on the photodiode during power-down
.include $ROOT/spice/channel.spice
.include $ROOT/spice/fiemux.spice

* supply and inputs
vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk_source 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 3.9n 8n)
rclk clk_source clk 100
vpwrdn pwrdn_source 0 {vdd}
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


* photodiode: 1 pF and 1.5 uA, the mean of a burst of 12 fC a bit
cdiode iph 0 1p
ilight iph 0 pwl(0 0 20n 0 20.2n 1.5u)

.control
save v(vdd) v(iph) v(xdut.sw_b0) v(xdut.sw_b4)
tran 0.5n 600n
let oxide0 = abs(v(iph) - v(xdut.sw_b0))
let oxide4 = abs(v(iph) - v(xdut.sw_b4))
meas tran iph_min_v min v(iph) from=20n to=600n
meas tran oxide_a max oxide0 from=0 to=600n
meas tran oxide_b max oxide4 from=0 to=600n
let oxide_v = max(oxide_a, oxide_b)
let supply = v(vdd)[0]
echo "temp_c = $temp"
echo "vdd_v = $&supply"
echo "iph_min_v = $&iph_min_v"
echo "oxide_v = $&oxide_v"
.endc
.end

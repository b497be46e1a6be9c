trim_sar through d_cosim, built with vlnggen, around a dark receiver of B-sources

* phases: trim_clk rises at every bit boundary (phase p starts at 4 + 8p ns), word_clk 0.3 ns
* after the edge that starts phase 6
vtrim_clk trim_clk 0 pulse(0 1.2 4n 50p 50p 3.95n 8n)
vword_clk word_clk 0 pulse(0 1.2 52.3n 50p 50p 7.95n 64n)
vrst_n rst_n 0 pwl(0 0 10n 0 10.05n 1.2)
vpwrdn pwrdn 0 0
vstart start 0 pwl(0 0 20n 0 20.05n 1.2)

.model sense_bridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model code_bridge dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.model trim d_cosim simulation="./trim_sar_cosim.so" delay=100p
.model latch d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p ic=0)

asense [trim_clk word_clk rst_n pwrdn start] [trim_clk_d word_clk_d rst_n_d pwrdn_d start_d] sense_bridge

* inputs {trim_clk, word_clk, rst_n, pwrdn, start, data[7:0]}, outputs {done,
* trim_search, out_of_range[7:0], dac_code[47:0]}, most significant bit first
atrim [trim_clk_d word_clk_d rst_n_d pwrdn_d start_d data7 data6 data5 data4 data3 data2 data1
+ data0]
+ [done_d search_d range7_d range6_d range5_d range4_d range3_d range2_d range1_d range0_d
+ code7_5_d code7_4_d code7_3_d code7_2_d code7_1_d code7_0_d code6_5_d code6_4_d code6_3_d
+ code6_2_d code6_1_d code6_0_d code5_5_d code5_4_d code5_3_d code5_2_d code5_1_d code5_0_d
+ code4_5_d code4_4_d code4_3_d code4_2_d code4_1_d code4_0_d code3_5_d code3_4_d code3_3_d
+ code3_2_d code3_1_d code3_0_d code2_5_d code2_4_d code2_3_d code2_2_d code2_1_d code2_0_d
+ code1_5_d code1_4_d code1_3_d code1_2_d code1_1_d code1_0_d code0_5_d code0_4_d code0_3_d
+ code0_2_d code0_1_d code0_0_d] trim

adrive [done_d search_d range7_d range6_d range5_d range4_d range3_d range2_d range1_d range0_d
+ code7_5_d code7_4_d code7_3_d code7_2_d code7_1_d code7_0_d code6_5_d code6_4_d code6_3_d
+ code6_2_d code6_1_d code6_0_d code5_5_d code5_4_d code5_3_d code5_2_d code5_1_d code5_0_d
+ code4_5_d code4_4_d code4_3_d code4_2_d code4_1_d code4_0_d code3_5_d code3_4_d code3_3_d
+ code3_2_d code3_1_d code3_0_d code2_5_d code2_4_d code2_3_d code2_2_d code2_1_d code2_0_d
+ code1_5_d code1_4_d code1_3_d code1_2_d code1_1_d code1_0_d code0_5_d code0_4_d code0_3_d
+ code0_2_d code0_1_d code0_0_d]
+ [done search range7 range6 range5 range4 range3 range2 range1 range0 code7_5 code7_4 code7_3
+ code7_2 code7_1 code7_0 code6_5 code6_4 code6_3 code6_2 code6_1 code6_0 code5_5 code5_4
+ code5_3 code5_2 code5_1 code5_0 code4_5 code4_4 code4_3 code4_2 code4_1 code4_0 code3_5
+ code3_4 code3_3 code3_2 code3_1 code3_0 code2_5 code2_4 code2_3 code2_2 code2_1 code2_0
+ code1_5 code1_4 code1_3 code1_2 code1_1 code1_0 code0_5 code0_4 code0_3 code0_2 code0_1
+ code0_0] code_bridge

* channel k: its decision is latched just after the falling clock edge inside phase k+6, on
* the code that it held since its reset phase, half a code lower while trim_search is high
vstrobe0 strobe0 0 pulse(0 1.2 56.1n 50p 50p 2n 64n)
bdecide0 decide0 0 v={(32*v(code0_5) + 16*v(code0_4) + 8*v(code0_3) + 4*v(code0_2) + 2*v(code0_1) + 1*v(code0_0) - 0.5*v(search) < 25.45) ? 1.2 : 0}
aread0 [decide0 strobe0] [decide0_d strobe0_d] sense_bridge
alatch0 decide0_d strobe0_d null null data0 null latch

vstrobe1 strobe1 0 pulse(0 1.2 64.1n 50p 50p 2n 64n)
bdecide1 decide1 0 v={(32*v(code1_5) + 16*v(code1_4) + 8*v(code1_3) + 4*v(code1_2) + 2*v(code1_1) + 1*v(code1_0) - 0.5*v(search) < 25.98) ? 1.2 : 0}
aread1 [decide1 strobe1] [decide1_d strobe1_d] sense_bridge
alatch1 decide1_d strobe1_d null null data1 null latch

vstrobe2 strobe2 0 pulse(0 1.2 72.1n 50p 50p 2n 64n)
bdecide2 decide2 0 v={(32*v(code2_5) + 16*v(code2_4) + 8*v(code2_3) + 4*v(code2_2) + 2*v(code2_1) + 1*v(code2_0) - 0.5*v(search) < -3) ? 1.2 : 0}
aread2 [decide2 strobe2] [decide2_d strobe2_d] sense_bridge
alatch2 decide2_d strobe2_d null null data2 null latch

vstrobe3 strobe3 0 pulse(0 1.2 80.1n 50p 50p 2n 64n)
bdecide3 decide3 0 v={(32*v(code3_5) + 16*v(code3_4) + 8*v(code3_3) + 4*v(code3_2) + 2*v(code3_1) + 1*v(code3_0) - 0.5*v(search) < 60) ? 1.2 : 0}
aread3 [decide3 strobe3] [decide3_d strobe3_d] sense_bridge
alatch3 decide3_d strobe3_d null null data3 null latch

vstrobe4 strobe4 0 pulse(0 1.2 88.1n 50p 50p 2n 64n)
bdecide4 decide4 0 v={(32*v(code4_5) + 16*v(code4_4) + 8*v(code4_3) + 4*v(code4_2) + 2*v(code4_1) + 1*v(code4_0) - 0.5*v(search) < 51.3) ? 1.2 : 0}
aread4 [decide4 strobe4] [decide4_d strobe4_d] sense_bridge
alatch4 decide4_d strobe4_d null null data4 null latch

vstrobe5 strobe5 0 pulse(0 1.2 96.1n 50p 50p 2n 64n)
bdecide5 decide5 0 v={(32*v(code5_5) + 16*v(code5_4) + 8*v(code5_3) + 4*v(code5_2) + 2*v(code5_1) + 1*v(code5_0) - 0.5*v(search) < 0.6) ? 1.2 : 0}
aread5 [decide5 strobe5] [decide5_d strobe5_d] sense_bridge
alatch5 decide5_d strobe5_d null null data5 null latch

vstrobe6 strobe6 0 pulse(0 1.2 104.1n 50p 50p 2n 64n)
bdecide6 decide6 0 v={(32*v(code6_5) + 16*v(code6_4) + 8*v(code6_3) + 4*v(code6_2) + 2*v(code6_1) + 1*v(code6_0) - 0.5*v(search) < 52.2) ? 1.2 : 0}
aread6 [decide6 strobe6] [decide6_d strobe6_d] sense_bridge
alatch6 decide6_d strobe6_d null null data6 null latch

vstrobe7 strobe7 0 pulse(0 1.2 112.1n 50p 50p 2n 64n)
bdecide7 decide7 0 v={(32*v(code7_5) + 16*v(code7_4) + 8*v(code7_3) + 4*v(code7_2) + 2*v(code7_1) + 1*v(code7_0) - 0.5*v(search) < 37) ? 1.2 : 0}
aread7 [decide7 strobe7] [decide7_d strobe7_d] sense_bridge
alatch7 decide7_d strobe7_d null null data7 null latch

.control
shell 'ngspice vlnggen $ROOT/benches/trim_sar_cosim.v $ROOT/rtl/trim_sar.sv > vlnggen.log 2>&1'
set xtrtol=7
tran 1n 800n
let code0 = floor((32*v(code0_5) + 16*v(code0_4) + 8*v(code0_3) + 4*v(code0_2) + 2*v(code0_1) + 1*v(code0_0))[length(time) - 1] + 0.5)
let range0 = floor(v(range0)[length(time) - 1] + 0.5)
echo "code0 = $&code0"
echo "out_of_range0 = $&range0"
let code1 = floor((32*v(code1_5) + 16*v(code1_4) + 8*v(code1_3) + 4*v(code1_2) + 2*v(code1_1) + 1*v(code1_0))[length(time) - 1] + 0.5)
let range1 = floor(v(range1)[length(time) - 1] + 0.5)
echo "code1 = $&code1"
echo "out_of_range1 = $&range1"
let code2 = floor((32*v(code2_5) + 16*v(code2_4) + 8*v(code2_3) + 4*v(code2_2) + 2*v(code2_1) + 1*v(code2_0))[length(time) - 1] + 0.5)
let range2 = floor(v(range2)[length(time) - 1] + 0.5)
echo "code2 = $&code2"
echo "out_of_range2 = $&range2"
let code3 = floor((32*v(code3_5) + 16*v(code3_4) + 8*v(code3_3) + 4*v(code3_2) + 2*v(code3_1) + 1*v(code3_0))[length(time) - 1] + 0.5)
let range3 = floor(v(range3)[length(time) - 1] + 0.5)
echo "code3 = $&code3"
echo "out_of_range3 = $&range3"
let code4 = floor((32*v(code4_5) + 16*v(code4_4) + 8*v(code4_3) + 4*v(code4_2) + 2*v(code4_1) + 1*v(code4_0))[length(time) - 1] + 0.5)
let range4 = floor(v(range4)[length(time) - 1] + 0.5)
echo "code4 = $&code4"
echo "out_of_range4 = $&range4"
let code5 = floor((32*v(code5_5) + 16*v(code5_4) + 8*v(code5_3) + 4*v(code5_2) + 2*v(code5_1) + 1*v(code5_0))[length(time) - 1] + 0.5)
let range5 = floor(v(range5)[length(time) - 1] + 0.5)
echo "code5 = $&code5"
echo "out_of_range5 = $&range5"
let code6 = floor((32*v(code6_5) + 16*v(code6_4) + 8*v(code6_3) + 4*v(code6_2) + 2*v(code6_1) + 1*v(code6_0))[length(time) - 1] + 0.5)
let range6 = floor(v(range6)[length(time) - 1] + 0.5)
echo "code6 = $&code6"
echo "out_of_range6 = $&range6"
let code7 = floor((32*v(code7_5) + 16*v(code7_4) + 8*v(code7_3) + 4*v(code7_2) + 2*v(code7_1) + 1*v(code7_0))[length(time) - 1] + 0.5)
let range7 = floor(v(range7)[length(time) - 1] + 0.5)
echo "code7 = $&code7"
echo "out_of_range7 = $&range7"
let finished = floor(v(done)[length(time) - 1] + 0.5)
let searching = floor(v(search)[length(time) - 1] + 0.5)
meas tran done_ns when v(done)=0.5 rise=1
echo "done = $&finished"
echo "trim_search = $&searching"
echo "done_ns = $&done_ns"
.endc

.end

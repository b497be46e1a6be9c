* fiemux receiver
.subckt fiemux vdd vss iph clk pwrdn trim_search ibias_trim0 ibias_trim1 ibias_trim2 dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47 data0 data1 data2 data3 data4 data5 data6 data7 word_clk trim_clk
xbias vdd vss pwrdn ibias_trim0 ibias_trim1 ibias_trim2 vbn vstep vreset bias
xphases vdd vss clk pwrdn sw_b0 sw_b1 sw_b2 sw_b3 sw_b4 sw_b5 sw_b6 sw_b7 step0 step1 step2 step3 step4 step5 step6 step7 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest7 strobe0 strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 word_clk trim_clk phases
xsampler vss iph vreset sw_b0 sw_b1 sw_b2 sw_b3 sw_b4 sw_b5 sw_b6 sw_b7 s0 s1 s2 s3 s4 s5 s6 s7 r0 r1 r2 r3 r4 r5 r6 r7 sampler

xch0 vdd vss s0 r0 vbn vstep step0 rest0 strobe0 trim_search dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 data0 channel
xch1 vdd vss s1 r1 vbn vstep step1 rest1 strobe1 trim_search dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 data1 channel
xch2 vdd vss s2 r2 vbn vstep step2 rest2 strobe2 trim_search dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 data2 channel
xch3 vdd vss s3 r3 vbn vstep step3 rest3 strobe3 trim_search dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 data3 channel
xch4 vdd vss s4 r4 vbn vstep step4 rest4 strobe4 trim_search dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 data4 channel
xch5 vdd vss s5 r5 vbn vstep step5 rest5 strobe5 trim_search dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 data5 channel
xch6 vdd vss s6 r6 vbn vstep step6 rest6 strobe6 trim_search dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 data6 channel
xch7 vdd vss s7 r7 vbn vstep step7 rest7 strobe7 trim_search dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47 data7 channel

* estimated wire loads, outside the drawn sampler
* bias lines running past all eight channels
xwire_vbn vbn vss cparasitic c=50f
xwire_vstep vstep vss cparasitic c=50f
xwire_vreset vreset vss cparasitic c=50f
* strobes and dac steps, about 100 um each
xwire_strobe0 strobe0 vss cparasitic c=10f
xwire_step0 step0 vss cparasitic c=10f
xwire_rest0 rest0 vss cparasitic c=10f
xwire_strobe1 strobe1 vss cparasitic c=10f
xwire_step1 step1 vss cparasitic c=10f
xwire_rest1 rest1 vss cparasitic c=10f
xwire_strobe2 strobe2 vss cparasitic c=10f
xwire_step2 step2 vss cparasitic c=10f
xwire_rest2 rest2 vss cparasitic c=10f
xwire_strobe3 strobe3 vss cparasitic c=10f
xwire_step3 step3 vss cparasitic c=10f
xwire_rest3 rest3 vss cparasitic c=10f
xwire_strobe4 strobe4 vss cparasitic c=10f
xwire_step4 step4 vss cparasitic c=10f
xwire_rest4 rest4 vss cparasitic c=10f
xwire_strobe5 strobe5 vss cparasitic c=10f
xwire_step5 step5 vss cparasitic c=10f
xwire_rest5 rest5 vss cparasitic c=10f
xwire_strobe6 strobe6 vss cparasitic c=10f
xwire_step6 step6 vss cparasitic c=10f
xwire_rest6 rest6 vss cparasitic c=10f
xwire_strobe7 strobe7 vss cparasitic c=10f
xwire_step7 step7 vss cparasitic c=10f
xwire_rest7 rest7 vss cparasitic c=10f
.ends fiemux

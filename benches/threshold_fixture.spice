* sampling array, bias and whole channels with the phase drivers of the receiver

.include $ROOT/benches/array_core.spice
.include $ROOT/benches/trim_loop.spice

* channels and output loads
xch0 vdd 0 s0 r0 vbn vstep step0 rest0 strobe0 trim_search dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 data0 channel
xch1 vdd 0 s1 r1 vbn vstep step1 rest1 strobe1 trim_search dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 data1 channel
xch2 vdd 0 s2 r2 vbn vstep step2 rest2 strobe2 trim_search dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 data2 channel
xch3 vdd 0 s3 r3 vbn vstep step3 rest3 strobe3 trim_search dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 data3 channel
xch4 vdd 0 s4 r4 vbn vstep step4 rest4 strobe4 trim_search dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 data4 channel
xch5 vdd 0 s5 r5 vbn vstep step5 rest5 strobe5 trim_search dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 data5 channel
xch6 vdd 0 s6 r6 vbn vstep step6 rest6 strobe6 trim_search dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 data6 channel
xch7 vdd 0 s7 r7 vbn vstep step7 rest7 strobe7 trim_search dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47 data7 channel
cdata0 data0 0 5f
cdata1 data1 0 5f
cdata2 data2 0 5f
cdata3 data3 0 5f
cdata4 data4 0 5f
cdata5 data5 0 5f
cdata6 data6 0 5f
cdata7 data7 0 5f
cword_clk word_clk 0 5f

* strobe wire loads of the receiver
xwire_strobe0 strobe0 0 cparasitic c=10f
xwire_strobe1 strobe1 0 cparasitic c=10f
xwire_strobe2 strobe2 0 cparasitic c=10f
xwire_strobe3 strobe3 0 cparasitic c=10f
xwire_strobe4 strobe4 0 cparasitic c=10f
xwire_strobe5 strobe5 0 cparasitic c=10f
xwire_strobe6 strobe6 0 cparasitic c=10f
xwire_strobe7 strobe7 0 cparasitic c=10f

* word clock, the ring output of phase 6
xword_clk word_clk phase_source edge={phase0 + 6*bit} before=0 idle=0 active={vdd} lead={word_rise} lead_ramp={word_rise_ramp} trail={word_fall} trail_ramp={word_fall_ramp}

* trim_clk rises at every bit boundary. Only the trim logic reads it here, so its edge is placed
* 0.25 ns after the clock's without a delay read from the receiver.
vtrim_clk trim_clk 0 pulse(0 {vdd} {phase0 + 0.25n} 100p 100p 3.9n 8n)

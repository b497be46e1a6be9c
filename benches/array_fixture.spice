* sampling array, bias and channel loads with the phase drivers of the receiver

.include $ROOT/benches/array_core.spice

* trim pins: code 37 on every channel (100101)
rtrim_search 0 trim_search 1k
rcode0 logic_high code0 1k
rcode1 0 code1 1k
rcode2 logic_high code2 1k
rcode3 0 code3 1k
rcode4 0 code4 1k
rcode5 logic_high code5 1k

* channel loads
xload0 vdd 0 s0 r0 vbn vstep step0 rest0 trim_search code0 code1 code2 code3 code4 code5 channel_load
xload1 vdd 0 s1 r1 vbn vstep step1 rest1 trim_search code0 code1 code2 code3 code4 code5 channel_load
xload2 vdd 0 s2 r2 vbn vstep step2 rest2 trim_search code0 code1 code2 code3 code4 code5 channel_load
xload3 vdd 0 s3 r3 vbn vstep step3 rest3 trim_search code0 code1 code2 code3 code4 code5 channel_load
xload4 vdd 0 s4 r4 vbn vstep step4 rest4 trim_search code0 code1 code2 code3 code4 code5 channel_load
xload5 vdd 0 s5 r5 vbn vstep step5 rest5 trim_search code0 code1 code2 code3 code4 code5 channel_load
xload6 vdd 0 s6 r6 vbn vstep step6 rest6 trim_search code0 code1 code2 code3 code4 code5 channel_load
xload7 vdd 0 s7 r7 vbn vstep step7 rest7 trim_search code0 code1 code2 code3 code4 code5 channel_load

* The slicer is left out. Its input pair, as drawn, stands in as a gate load on each
* preamplifier output.
.subckt channel_load vdd vss s r vbn vstep step rest trim_search d0 d1 d2 d3 d4 d5
xdac vdd vss vstep step rest trim_search d0 d1 d2 d3 d4 d5 s r trimdac
xpre vdd vss r s vbn outp outn preamp
xgatep vss outp vss vss sg13_lv_nmos w=32u l=1u ng=4
xgaten vss outn vss vss sg13_lv_nmos w=32u l=1u ng=4
xwire_s s vss cparasitic c=15f
xwire_r r vss cparasitic c=15f
xwire_outp outp vss cparasitic c=5f
xwire_outn outn vss cparasitic c=5f
.ends channel_load

* phase timing
* Delays and ramps come from 300 ns whole-receiver transients at each locked corner, made and read
* by scripts/phase_timing.py (array-deck, array-read), and the lines below are its output. The
* supply picks the set, so ss_hot and ss_cold share their mean. Their delays agree within 9 ps,
* their ring and strobe ramps differ by 14 to 22 ps. Before release every select is low, which
* closes every switch as power-down does.
.param select_before=0
.param slow={vdd < 1.14} fast={vdd > 1.26}
.param select_fall={slow ? 439p : fast ? 200p : 284p}
.param select_fall_ramp={slow ? 212p : fast ? 107p : 152p}
.param select_rise={slow ? 288p : fast ? 129p : 184p}
.param select_rise_ramp={slow ? 258p : fast ? 116p : 174p}
.param ring_rise={slow ? 628p : fast ? 273p : 398p}
.param ring_rise_ramp={slow ? 163p : fast ? 79p : 116p}
.param ring_fall={slow ? 623p : fast ? 272p : 393p}
.param ring_fall_ramp={slow ? 142p : fast ? 73p : 99p}
.param strobe_rise={slow ? 747p : fast ? 324p : 482p}
.param strobe_rise_ramp={slow ? 312p : fast ? 136p : 209p}
.param strobe_fall={slow ? 734p : fast ? 323p : 472p}
.param strobe_fall_ramp={slow ? 254p : fast ? 114p : 166p}

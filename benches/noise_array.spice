* sampling array behind its bias and switch drives, loaded by eight channels

.subckt noise_array vdd iph clk bias_pwrdn pwrdn p0 p1 p2 p3 p4 p5 p6 p7 strobe0 strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7

xbias vdd 0 bias_pwrdn 0 0 vdd vbn vstep vreset bias
xsampler 0 iph vreset sw_b0 sw_b1 sw_b2 sw_b3 sw_b4 sw_b5 sw_b6 sw_b7 s0 s1 s2 s3 s4 s5 s6 s7 r0 r1 r2 r3 r4 r5 r6 r7 sampler

* trim dacs and preamplifiers of the eight channels, with their wire loads
* The dacs stay at rest, as they are while their channel samples. The slicers are left out,
* because they load only the preamplifier outputs.
xdac0 vdd 0 vstep step_low rest_high search_low code0 code1 code2 code3 code4 code5 s0 r0 trimdac
xpre0 vdd 0 r0 s0 vbn outp0 outn0 preamp
xwire_s0 s0 0 cparasitic c=15f
xwire_r0 r0 0 cparasitic c=15f
xwire_outp0 outp0 0 cparasitic c=5f
xwire_outn0 outn0 0 cparasitic c=5f

xdac1 vdd 0 vstep step_low rest_high search_low code0 code1 code2 code3 code4 code5 s1 r1 trimdac
xpre1 vdd 0 r1 s1 vbn outp1 outn1 preamp
xwire_s1 s1 0 cparasitic c=15f
xwire_r1 r1 0 cparasitic c=15f
xwire_outp1 outp1 0 cparasitic c=5f
xwire_outn1 outn1 0 cparasitic c=5f

xdac2 vdd 0 vstep step_low rest_high search_low code0 code1 code2 code3 code4 code5 s2 r2 trimdac
xpre2 vdd 0 r2 s2 vbn outp2 outn2 preamp
xwire_s2 s2 0 cparasitic c=15f
xwire_r2 r2 0 cparasitic c=15f
xwire_outp2 outp2 0 cparasitic c=5f
xwire_outn2 outn2 0 cparasitic c=5f

xdac3 vdd 0 vstep step_low rest_high search_low code0 code1 code2 code3 code4 code5 s3 r3 trimdac
xpre3 vdd 0 r3 s3 vbn outp3 outn3 preamp
xwire_s3 s3 0 cparasitic c=15f
xwire_r3 r3 0 cparasitic c=15f
xwire_outp3 outp3 0 cparasitic c=5f
xwire_outn3 outn3 0 cparasitic c=5f

xdac4 vdd 0 vstep step_low rest_high search_low code0 code1 code2 code3 code4 code5 s4 r4 trimdac
xpre4 vdd 0 r4 s4 vbn outp4 outn4 preamp
xwire_s4 s4 0 cparasitic c=15f
xwire_r4 r4 0 cparasitic c=15f
xwire_outp4 outp4 0 cparasitic c=5f
xwire_outn4 outn4 0 cparasitic c=5f

xdac5 vdd 0 vstep step_low rest_high search_low code0 code1 code2 code3 code4 code5 s5 r5 trimdac
xpre5 vdd 0 r5 s5 vbn outp5 outn5 preamp
xwire_s5 s5 0 cparasitic c=15f
xwire_r5 r5 0 cparasitic c=15f
xwire_outp5 outp5 0 cparasitic c=5f
xwire_outn5 outn5 0 cparasitic c=5f

xdac6 vdd 0 vstep step_low rest_high search_low code0 code1 code2 code3 code4 code5 s6 r6 trimdac
xpre6 vdd 0 r6 s6 vbn outp6 outn6 preamp
xwire_s6 s6 0 cparasitic c=15f
xwire_r6 r6 0 cparasitic c=15f
xwire_outp6 outp6 0 cparasitic c=5f
xwire_outn6 outn6 0 cparasitic c=5f

xdac7 vdd 0 vstep step_low rest_high search_low code0 code1 code2 code3 code4 code5 s7 r7 trimdac
xpre7 vdd 0 r7 s7 vbn outp7 outn7 preamp
xwire_s7 s7 0 cparasitic c=15f
xwire_r7 r7 0 cparasitic c=15f
xwire_outp7 outp7 0 cparasitic c=5f
xwire_outn7 outn7 0 cparasitic c=5f

* static pins
rstep step_low 0 1k
rrest vdd rest_high 1k
rsearch search_low 0 1k
* code 37 on every channel (100101)
rcode0 vdd code0 1k
rcode1 code1 0 1k
rcode2 vdd code2 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rcode5 vdd code5 1k

* clock gate and switch drives, as in the phase generator
xpwrdn pwrdn_b pwrdn vdd 0 sg13g2_inv_1
xgate clk_b clk pwrdn_b vdd 0 sg13g2_nand2_2
xgclk gclk clk_b vdd 0 sg13g2_inv_4
xlclk latch_clk gclk vdd 0 sg13g2_inv_2
xtclk trim_clk latch_clk vdd 0 sg13g2_inv_2

xselect0 on_b0 strobe1 gclk p0 clk_b vdd 0 sg13g2_a22oi_1
xpower0 on0 on_b0 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive0 sw_b0 on0 vdd 0 sg13g2_inv_16
xselect1 on_b1 strobe2 gclk p1 clk_b vdd 0 sg13g2_a22oi_1
xpower1 on1 on_b1 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive1 sw_b1 on1 vdd 0 sg13g2_inv_16
xselect2 on_b2 strobe3 gclk p2 clk_b vdd 0 sg13g2_a22oi_1
xpower2 on2 on_b2 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive2 sw_b2 on2 vdd 0 sg13g2_inv_16
xselect3 on_b3 strobe4 gclk p3 clk_b vdd 0 sg13g2_a22oi_1
xpower3 on3 on_b3 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive3 sw_b3 on3 vdd 0 sg13g2_inv_16
xselect4 on_b4 strobe5 gclk p4 clk_b vdd 0 sg13g2_a22oi_1
xpower4 on4 on_b4 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive4 sw_b4 on4 vdd 0 sg13g2_inv_16
xselect5 on_b5 strobe6 gclk p5 clk_b vdd 0 sg13g2_a22oi_1
xpower5 on5 on_b5 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive5 sw_b5 on5 vdd 0 sg13g2_inv_16
xselect6 on_b6 strobe7 gclk p6 clk_b vdd 0 sg13g2_a22oi_1
xpower6 on6 on_b6 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive6 sw_b6 on6 vdd 0 sg13g2_inv_16
xselect7 on_b7 strobe0 gclk p7 clk_b vdd 0 sg13g2_a22oi_1
xpower7 on7 on_b7 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive7 sw_b7 on7 vdd 0 sg13g2_inv_16

* clock pins of the ring, the strobe latches and the trim logic
* Liberty input capacitance at typical: 2.77 fF a ring flip-flop, 2.28 fF a latch
cring gclk 0 22f
clatch latch_clk 0 18f
ctrim_clk trim_clk 0 20f

* estimated wire loads of the receiver outside the drawn sampler
xwire_vbn vbn 0 cparasitic c=50f
xwire_vstep vstep 0 cparasitic c=50f
xwire_vreset vreset 0 cparasitic c=50f
.ends noise_array

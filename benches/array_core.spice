* sampling array and bias with the phase drivers of the receiver, shared by the array and
* threshold fixtures

* supply and static pins
vsupply vdd 0 {vdd}
vlogic_high logic_high 0 {vdd}
ribias_trim0 0 ibias_trim0 1k
ribias_trim1 0 ibias_trim1 1k
ribias_trim2 logic_high ibias_trim2 1k

* photodiode
cdiode iph 0 1p

xbias vdd 0 pwrdn ibias_trim0 ibias_trim1 ibias_trim2 vbn vstep vreset bias
xsampler 0 iph vreset sw_b0 sw_b1 sw_b2 sw_b3 sw_b4 sw_b5 sw_b6 sw_b7
+ s0 s1 s2 s3 s4 s5 s6 s7 r0 r1 r2 r3 r4 r5 r6 r7 sampler

* switch and dac drivers, the last gates of the phase generator
xpwrdn pwrdn_b pwrdn vdd 0 sg13g2_inv_1
xpower0 on0 on_b0 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive0 sw_b0 on0 vdd 0 sg13g2_inv_16
xpower1 on1 on_b1 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive1 sw_b1 on1 vdd 0 sg13g2_inv_16
xpower2 on2 on_b2 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive2 sw_b2 on2 vdd 0 sg13g2_inv_16
xpower3 on3 on_b3 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive3 sw_b3 on3 vdd 0 sg13g2_inv_16
xpower4 on4 on_b4 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive4 sw_b4 on4 vdd 0 sg13g2_inv_16
xpower5 on5 on_b5 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive5 sw_b5 on5 vdd 0 sg13g2_inv_16
xpower6 on6 on_b6 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive6 sw_b6 on6 vdd 0 sg13g2_inv_16
xpower7 on7 on_b7 pwrdn_b vdd 0 sg13g2_nand2_2
xdrive7 sw_b7 on7 vdd 0 sg13g2_inv_16

xstep0 step0 strobe1 p0 strobe2 vdd 0 sg13g2_nor3_1
xrest0 rest0 step0 vdd 0 sg13g2_inv_2
xstep1 step1 strobe2 p1 strobe3 vdd 0 sg13g2_nor3_1
xrest1 rest1 step1 vdd 0 sg13g2_inv_2
xstep2 step2 strobe3 p2 strobe4 vdd 0 sg13g2_nor3_1
xrest2 rest2 step2 vdd 0 sg13g2_inv_2
xstep3 step3 strobe4 p3 strobe5 vdd 0 sg13g2_nor3_1
xrest3 rest3 step3 vdd 0 sg13g2_inv_2
xstep4 step4 strobe5 p4 strobe6 vdd 0 sg13g2_nor3_1
xrest4 rest4 step4 vdd 0 sg13g2_inv_2
xstep5 step5 strobe6 p5 strobe7 vdd 0 sg13g2_nor3_1
xrest5 rest5 step5 vdd 0 sg13g2_inv_2
xstep6 step6 strobe7 p6 strobe0 vdd 0 sg13g2_nor3_1
xrest6 rest6 step6 vdd 0 sg13g2_inv_2
xstep7 step7 strobe0 p7 strobe1 vdd 0 sg13g2_nor3_1
xrest7 rest7 step7 vdd 0 sg13g2_inv_2

* wire loads of the receiver outside the drawn sampler
xwire_vbn vbn 0 cparasitic c=50f
xwire_vstep vstep 0 cparasitic c=50f
xwire_vreset vreset 0 cparasitic c=50f
xwire_step0 step0 0 cparasitic c=10f
xwire_rest0 rest0 0 cparasitic c=10f
xwire_step1 step1 0 cparasitic c=10f
xwire_rest1 rest1 0 cparasitic c=10f
xwire_step2 step2 0 cparasitic c=10f
xwire_rest2 rest2 0 cparasitic c=10f
xwire_step3 step3 0 cparasitic c=10f
xwire_rest3 rest3 0 cparasitic c=10f
xwire_step4 step4 0 cparasitic c=10f
xwire_rest4 rest4 0 cparasitic c=10f
xwire_step5 step5 0 cparasitic c=10f
xwire_rest5 rest5 0 cparasitic c=10f
xwire_step6 step6 0 cparasitic c=10f
xwire_rest6 rest6 0 cparasitic c=10f
xwire_step7 step7 0 cparasitic c=10f
xwire_rest7 rest7 0 cparasitic c=10f

* phase timing
* The selects (on_b), ring outputs (p) and strobes are sources whose delays, from the mid
* crossing of the clock to that of the net, and ramps (20-80% time over 0.6) each fixture sets
* from whole-receiver transients. Phase k of a frame starts at the rising clock edge
* phase0 + k bit. Before release every select sits at select_before.
.param bit=8n frame=64n

* windows: channel k from the rising edge of phase k to that of phase k+1
xon_b0 on_b0 phase_source edge={phase0} before={select_before} idle={vdd} active=0 lead={select_fall} lead_ramp={select_fall_ramp} trail={select_rise} trail_ramp={select_rise_ramp}
xon_b1 on_b1 phase_source edge={phase0 + bit} before={select_before} idle={vdd} active=0 lead={select_fall} lead_ramp={select_fall_ramp} trail={select_rise} trail_ramp={select_rise_ramp}
xon_b2 on_b2 phase_source edge={phase0 + 2*bit} before={select_before} idle={vdd} active=0 lead={select_fall} lead_ramp={select_fall_ramp} trail={select_rise} trail_ramp={select_rise_ramp}
xon_b3 on_b3 phase_source edge={phase0 + 3*bit} before={select_before} idle={vdd} active=0 lead={select_fall} lead_ramp={select_fall_ramp} trail={select_rise} trail_ramp={select_rise_ramp}
xon_b4 on_b4 phase_source edge={phase0 + 4*bit} before={select_before} idle={vdd} active=0 lead={select_fall} lead_ramp={select_fall_ramp} trail={select_rise} trail_ramp={select_rise_ramp}
xon_b5 on_b5 phase_source edge={phase0 + 5*bit} before={select_before} idle={vdd} active=0 lead={select_fall} lead_ramp={select_fall_ramp} trail={select_rise} trail_ramp={select_rise_ramp}
xon_b6 on_b6 phase_source edge={phase0 + 6*bit} before={select_before} idle={vdd} active=0 lead={select_fall} lead_ramp={select_fall_ramp} trail={select_rise} trail_ramp={select_rise_ramp}
xon_b7 on_b7 phase_source edge={phase0 + 7*bit} before={select_before} idle={vdd} active=0 lead={select_fall} lead_ramp={select_fall_ramp} trail={select_rise} trail_ramp={select_rise_ramp}

* ring: p<k> high through phase k
xp0 p0 phase_source edge={phase0} before=0 idle=0 active={vdd} lead={ring_rise} lead_ramp={ring_rise_ramp} trail={ring_fall} trail_ramp={ring_fall_ramp}
xp1 p1 phase_source edge={phase0 + bit} before=0 idle=0 active={vdd} lead={ring_rise} lead_ramp={ring_rise_ramp} trail={ring_fall} trail_ramp={ring_fall_ramp}
xp2 p2 phase_source edge={phase0 + 2*bit} before=0 idle=0 active={vdd} lead={ring_rise} lead_ramp={ring_rise_ramp} trail={ring_fall} trail_ramp={ring_fall_ramp}
xp3 p3 phase_source edge={phase0 + 3*bit} before=0 idle=0 active={vdd} lead={ring_rise} lead_ramp={ring_rise_ramp} trail={ring_fall} trail_ramp={ring_fall_ramp}
xp4 p4 phase_source edge={phase0 + 4*bit} before=0 idle=0 active={vdd} lead={ring_rise} lead_ramp={ring_rise_ramp} trail={ring_fall} trail_ramp={ring_fall_ramp}
xp5 p5 phase_source edge={phase0 + 5*bit} before=0 idle=0 active={vdd} lead={ring_rise} lead_ramp={ring_rise_ramp} trail={ring_fall} trail_ramp={ring_fall_ramp}
xp6 p6 phase_source edge={phase0 + 6*bit} before=0 idle=0 active={vdd} lead={ring_rise} lead_ramp={ring_rise_ramp} trail={ring_fall} trail_ramp={ring_fall_ramp}
xp7 p7 phase_source edge={phase0 + 7*bit} before=0 idle=0 active={vdd} lead={ring_rise} lead_ramp={ring_rise_ramp} trail={ring_fall} trail_ramp={ring_fall_ramp}

* strobes: strobe<k> high from the falling edge inside phase k-2 to the one inside phase k-1
xstrobe0 strobe0 phase_source edge={phase0 + 6.5*bit} before=0 idle=0 active={vdd} lead={strobe_rise} lead_ramp={strobe_rise_ramp} trail={strobe_fall} trail_ramp={strobe_fall_ramp}
xstrobe1 strobe1 phase_source edge={phase0 + 7.5*bit} before=0 idle=0 active={vdd} lead={strobe_rise} lead_ramp={strobe_rise_ramp} trail={strobe_fall} trail_ramp={strobe_fall_ramp}
xstrobe2 strobe2 phase_source edge={phase0 + 0.5*bit} before=0 idle=0 active={vdd} lead={strobe_rise} lead_ramp={strobe_rise_ramp} trail={strobe_fall} trail_ramp={strobe_fall_ramp}
xstrobe3 strobe3 phase_source edge={phase0 + 1.5*bit} before=0 idle=0 active={vdd} lead={strobe_rise} lead_ramp={strobe_rise_ramp} trail={strobe_fall} trail_ramp={strobe_fall_ramp}
xstrobe4 strobe4 phase_source edge={phase0 + 2.5*bit} before=0 idle=0 active={vdd} lead={strobe_rise} lead_ramp={strobe_rise_ramp} trail={strobe_fall} trail_ramp={strobe_fall_ramp}
xstrobe5 strobe5 phase_source edge={phase0 + 3.5*bit} before=0 idle=0 active={vdd} lead={strobe_rise} lead_ramp={strobe_rise_ramp} trail={strobe_fall} trail_ramp={strobe_fall_ramp}
xstrobe6 strobe6 phase_source edge={phase0 + 4.5*bit} before=0 idle=0 active={vdd} lead={strobe_rise} lead_ramp={strobe_rise_ramp} trail={strobe_fall} trail_ramp={strobe_fall_ramp}
xstrobe7 strobe7 phase_source edge={phase0 + 5.5*bit} before=0 idle=0 active={vdd} lead={strobe_rise} lead_ramp={strobe_rise_ramp} trail={strobe_fall} trail_ramp={strobe_fall_ramp}

* one pulse a frame, from edge + lead to the next edge of the same sense + trail
.subckt phase_source out params: edge=0 before=0 idle=0 active=0 lead=0 lead_ramp=100p trail=0 trail_ramp=100p
* The lead-in starts 2 ns before the edge, or after release when the first edge comes sooner.
.param first={max(edge - 2n, release + 200p)}
vsource source 0 pwl(0 {before} {release} {before} {release + 100p} {idle} {first} {idle}
+ {edge + lead - lead_ramp/2} {idle} {edge + lead + lead_ramp/2} {active}
+ {edge + bit + trail - trail_ramp/2} {active} {edge + bit + trail + trail_ramp/2} {idle}
+ {first + frame} {idle}) r={first}
rsource source out 1k
.ends phase_source

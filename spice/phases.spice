* phase generator
.subckt phases vdd vss clk pwrdn sw_b0 sw_b1 sw_b2 sw_b3 sw_b4 sw_b5 sw_b6 sw_b7 step0 step1 step2 step3 step4 step5 step6 step7 rest0 rest1 rest2 rest3 rest4 rest5 rest6 rest7 strobe0 strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 word_clk trim_clk

* clock gate, the only load on clk
xpwrdn pwrdn_b pwrdn vdd vss sg13g2_inv_1
xgate clk_b clk pwrdn_b vdd vss sg13g2_nand2_2
xgclk gclk clk_b vdd vss sg13g2_inv_4
* the latches take their own copy, so clk_b carries only the switch selects
xlclk latch_clk gclk vdd vss sg13g2_inv_2
* trim logic clock, low in power-down like gclk
xtclk trim_clk latch_clk vdd vss sg13g2_inv_2

* one-hot ring on rising edges
* A one is injected only when p0 to p6 are all low, so any state decays to
* one-hot within eight clocks. p6 is word_clk itself.
xring0 p0 gclk inject pwrdn_b vdd vss sg13g2_dfrbpq_1
xring1 p1 gclk p0 pwrdn_b vdd vss sg13g2_dfrbpq_1
xring2 p2 gclk p1 pwrdn_b vdd vss sg13g2_dfrbpq_1
xring3 p3 gclk p2 pwrdn_b vdd vss sg13g2_dfrbpq_1
xring4 p4 gclk p3 pwrdn_b vdd vss sg13g2_dfrbpq_1
xring5 p5 gclk p4 pwrdn_b vdd vss sg13g2_dfrbpq_1
xring6 word_clk gclk p5 pwrdn_b vdd vss sg13g2_dfrbpq_1
xring7 p7 gclk word_clk pwrdn_b vdd vss sg13g2_dfrbpq_1
xinject0 low03 p0 p1 p2 p3 vdd vss sg13g2_nor4_1
xinject1 low46 p4 p5 word_clk vdd vss sg13g2_nor3_1
xinject inject low03 low46 vdd vss sg13g2_and2_1

* latches on falling edges
* The latch after p<k-1> is high from the falling edge inside phase k-1 to the
* one inside phase k. It is channel k+1's strobe, so its net is strobe<k+1>.
* Transparent while clk is low, which holds it at p<k-1> = 0 in power-down.
xhalf0 strobe1 p7 latch_clk vdd vss sg13g2_dlhq_1
xhalf1 strobe2 p0 latch_clk vdd vss sg13g2_dlhq_1
xhalf2 strobe3 p1 latch_clk vdd vss sg13g2_dlhq_1
xhalf3 strobe4 p2 latch_clk vdd vss sg13g2_dlhq_1
xhalf4 strobe5 p3 latch_clk vdd vss sg13g2_dlhq_1
xhalf5 strobe6 p4 latch_clk vdd vss sg13g2_dlhq_1
xhalf6 strobe7 p5 latch_clk vdd vss sg13g2_dlhq_1
xhalf7 strobe0 word_clk latch_clk vdd vss sg13g2_dlhq_1

* sampling and reset switches
* Channel k is on while the latch is high and clk high, or p<k> is high and
* clk low, so both edges of its window come straight from clk. The turn-on
* path has one inverter more than the turn-off path. pwrdn closes every
* switch, which holds the array at vreset (pulled to vdd in power-down).
* sw_b<k> also closes channel k+1's reset switches.
xselect0 on_b0 strobe1 gclk p0 clk_b vdd vss sg13g2_a22oi_1
xpower0 on0 on_b0 pwrdn_b vdd vss sg13g2_nand2_2
xdrive0 sw_b0 on0 vdd vss sg13g2_inv_16
xselect1 on_b1 strobe2 gclk p1 clk_b vdd vss sg13g2_a22oi_1
xpower1 on1 on_b1 pwrdn_b vdd vss sg13g2_nand2_2
xdrive1 sw_b1 on1 vdd vss sg13g2_inv_16
xselect2 on_b2 strobe3 gclk p2 clk_b vdd vss sg13g2_a22oi_1
xpower2 on2 on_b2 pwrdn_b vdd vss sg13g2_nand2_2
xdrive2 sw_b2 on2 vdd vss sg13g2_inv_16
xselect3 on_b3 strobe4 gclk p3 clk_b vdd vss sg13g2_a22oi_1
xpower3 on3 on_b3 pwrdn_b vdd vss sg13g2_nand2_2
xdrive3 sw_b3 on3 vdd vss sg13g2_inv_16
xselect4 on_b4 strobe5 gclk p4 clk_b vdd vss sg13g2_a22oi_1
xpower4 on4 on_b4 pwrdn_b vdd vss sg13g2_nand2_2
xdrive4 sw_b4 on4 vdd vss sg13g2_inv_16
xselect5 on_b5 strobe6 gclk p5 clk_b vdd vss sg13g2_a22oi_1
xpower5 on5 on_b5 pwrdn_b vdd vss sg13g2_nand2_2
xdrive5 sw_b5 on5 vdd vss sg13g2_inv_16
xselect6 on_b6 strobe7 gclk word_clk clk_b vdd vss sg13g2_a22oi_1
xpower6 on6 on_b6 pwrdn_b vdd vss sg13g2_nand2_2
xdrive6 sw_b6 on6 vdd vss sg13g2_inv_16
xselect7 on_b7 strobe0 gclk p7 clk_b vdd vss sg13g2_a22oi_1
xpower7 on7 on_b7 pwrdn_b vdd vss sg13g2_nand2_2
xdrive7 sw_b7 on7 vdd vss sg13g2_inv_16

* dac steps
* Bus at vstep from the falling edge inside phase k-1, in the reset phase, to
* the one inside phase k+1. p<k> bridges the hand-over between the latches.
* The return leaves 4 ns of reset, six time constants at ss_cold.
xstep0 step0 strobe1 p0 strobe2 vdd vss sg13g2_nor3_1
xrest0 rest0 step0 vdd vss sg13g2_inv_2
xstep1 step1 strobe2 p1 strobe3 vdd vss sg13g2_nor3_1
xrest1 rest1 step1 vdd vss sg13g2_inv_2
xstep2 step2 strobe3 p2 strobe4 vdd vss sg13g2_nor3_1
xrest2 rest2 step2 vdd vss sg13g2_inv_2
xstep3 step3 strobe4 p3 strobe5 vdd vss sg13g2_nor3_1
xrest3 rest3 step3 vdd vss sg13g2_inv_2
xstep4 step4 strobe5 p4 strobe6 vdd vss sg13g2_nor3_1
xrest4 rest4 step4 vdd vss sg13g2_inv_2
xstep5 step5 strobe6 p5 strobe7 vdd vss sg13g2_nor3_1
xrest5 rest5 step5 vdd vss sg13g2_inv_2
xstep6 step6 strobe7 word_clk strobe0 vdd vss sg13g2_nor3_1
xrest6 rest6 step6 vdd vss sg13g2_inv_2
xstep7 step7 strobe0 p7 strobe1 vdd vss sg13g2_nor3_1
xrest7 rest7 step7 vdd vss sg13g2_inv_2
.ends phases

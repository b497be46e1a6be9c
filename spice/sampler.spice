* sampling array
.subckt sampler vss iph vreset sw_b0 sw_b1 sw_b2 sw_b3 sw_b4 sw_b5 sw_b6 sw_b7 s0 s1 s2 s3 s4 s5 s6 s7 r0 r1 r2 r3 r4 r5 r6 r7

* dummy photodiode on the reference side
* 25.77u square: 1.00 pF with its edge
xdiode dref vss cap_cmim w=25.77u l=25.77u m=1

* Every switch's n-well is tied to vreset, where its source and drain sit,
* which removes 0.3 V of back bias at 1.08 V (0.36 kOhm against 0.23 kOhm for
* 40u at ss_cold). Power-down pulls vreset and the array to vdd together.
* The photodiode node takes each switch's drain, the smaller diffusion of an
* even finger count; the reset switches put their larger one on the 4 pF node.

* channel 0, reset in phase 7
* 40u in 4 fingers: 0.2 kOhm at ss_cold, tau 0.2 ns against 0.95 pF in series
xsample0 iph sw_b0 s0 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xsampleref0 dref sw_b0 r0 vreset sg13_lv_pmos w=40u l=0.13u ng=4
* 40u: tau 0.9 ns on 4.5 pF, residue 1e-4 after 7.8 ns
xreset0 vreset sw_b7 s0 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xresetref0 vreset sw_b7 r0 vreset sg13_lv_pmos w=40u l=0.13u ng=4
* four 1 pF units each, as drawn
xhold0 s0 vss cap_cmim w=25.77u l=25.77u m=4
xholdref0 r0 vss cap_cmim w=25.77u l=25.77u m=4

* channel 1, reset in phase 0
xsample1 iph sw_b1 s1 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xsampleref1 dref sw_b1 r1 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xreset1 vreset sw_b0 s1 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xresetref1 vreset sw_b0 r1 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xhold1 s1 vss cap_cmim w=25.77u l=25.77u m=4
xholdref1 r1 vss cap_cmim w=25.77u l=25.77u m=4

* channel 2, reset in phase 1
xsample2 iph sw_b2 s2 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xsampleref2 dref sw_b2 r2 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xreset2 vreset sw_b1 s2 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xresetref2 vreset sw_b1 r2 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xhold2 s2 vss cap_cmim w=25.77u l=25.77u m=4
xholdref2 r2 vss cap_cmim w=25.77u l=25.77u m=4

* channel 3, reset in phase 2
xsample3 iph sw_b3 s3 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xsampleref3 dref sw_b3 r3 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xreset3 vreset sw_b2 s3 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xresetref3 vreset sw_b2 r3 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xhold3 s3 vss cap_cmim w=25.77u l=25.77u m=4
xholdref3 r3 vss cap_cmim w=25.77u l=25.77u m=4

* channel 4, reset in phase 3
xsample4 iph sw_b4 s4 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xsampleref4 dref sw_b4 r4 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xreset4 vreset sw_b3 s4 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xresetref4 vreset sw_b3 r4 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xhold4 s4 vss cap_cmim w=25.77u l=25.77u m=4
xholdref4 r4 vss cap_cmim w=25.77u l=25.77u m=4

* channel 5, reset in phase 4
xsample5 iph sw_b5 s5 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xsampleref5 dref sw_b5 r5 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xreset5 vreset sw_b4 s5 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xresetref5 vreset sw_b4 r5 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xhold5 s5 vss cap_cmim w=25.77u l=25.77u m=4
xholdref5 r5 vss cap_cmim w=25.77u l=25.77u m=4

* channel 6, reset in phase 5
xsample6 iph sw_b6 s6 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xsampleref6 dref sw_b6 r6 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xreset6 vreset sw_b5 s6 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xresetref6 vreset sw_b5 r6 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xhold6 s6 vss cap_cmim w=25.77u l=25.77u m=4
xholdref6 r6 vss cap_cmim w=25.77u l=25.77u m=4

* channel 7, reset in phase 6
xsample7 iph sw_b7 s7 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xsampleref7 dref sw_b7 r7 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xreset7 vreset sw_b6 s7 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xresetref7 vreset sw_b6 r7 vreset sg13_lv_pmos w=40u l=0.13u ng=4
xhold7 s7 vss cap_cmim w=25.77u l=25.77u m=4
xholdref7 r7 vss cap_cmim w=25.77u l=25.77u m=4
.ends sampler

.subckt slicer vdd vss inp inn strobe q

* clocked tail and input pair
xm0 tail strobe vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1   ; 0.43 mA a side at the start, setting the pair below
xm1 dp inp tail vss sg13_lv_nmos w=32u l=1u ng=4           ; gm/ID 7, L 1u, nmos_tt (13 uA/um); 32 um2 for 1 mV
xm2 dn inn tail vss sg13_lv_nmos w=32u l=1u ng=4           ; gm/ID 7, L 1u, nmos_tt (13 uA/um); 32 um2 for 1 mV

* regeneration
* the latch gates load the outputs differently in its two states, which moved the next trip
* point by over 3 mV with 2 um devices here. At this width the shift stays under 0.3 mV.
xm3 fallp falln dp vss sg13_lv_nmos w=32u l=0.5u ng=4      ; gm/ID 9, L 0.5u, nmos_tt (13 uA/um)
xm4 falln fallp dn vss sg13_lv_nmos w=32u l=0.5u ng=4      ; gm/ID 9, L 0.5u, nmos_tt (13 uA/um)
xm5 fallp falln vdd vdd sg13_lv_pmos w=32u l=0.25u ng=4    ; gm/ID 6, L 0.25u, pmos_tt, for speed at ss_hot
xm6 falln fallp vdd vdd sg13_lv_pmos w=32u l=0.25u ng=4    ; gm/ID 6, L 0.25u, pmos_tt, for speed at ss_hot

* precharge
xm7 fallp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; minimum, within 0.1% in 5 ns at ss_cold
xm8 falln strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; minimum, within 0.1% in 5 ns at ss_cold
xm9 dp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; minimum, within 0.1% in 5 ns at ss_cold
xm10 dn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; minimum, within 0.1% in 5 ns at ss_cold

* set-reset latch
* the outputs drive the lower nmos inputs (B). On the upper ones (A) the gates' Miller charge
* held every decision for more than 8 mV.
xq q qb fallp vdd vss sg13g2_nand2_1
xqb qb q falln vdd vss sg13g2_nand2_1

.ends slicer

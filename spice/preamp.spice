.subckt preamp vdd vss inp inn vbn outp outn

* first stage, 12 bias units
* the tails use 5 um fingers like the bias unit, because 10 um fingers carry about 30% more
* current per um in this model
xm1p mid_n inp src1 vss sg13_lv_nmos w=80u l=1u ng=8    ; gm/ID 20, L 1u, nmos_tt (0.73 uA/um at 60 uA)
xm1n mid_p inn src1 vss sg13_lv_nmos w=80u l=1u ng=8    ; gm/ID 20, L 1u, nmos_tt
xm1t src1 vbn vss vss sg13_lv_nmos w=60u l=1u ng=12     ; 12 bias units, gm/ID 14, L 1u, nmos_tt
xr1p vdd mid_p vss rsil w=1u l=520u                     ; 3.6 kOhm, gain 3.7 at gm/ID 20
xr1n vdd mid_n vss rsil w=1u l=520u                     ; 3.6 kOhm, gain 3.7 at gm/ID 20
xc1 mid_p mid_n cap_cmim w=14u l=14u                    ; 0.3 pF across the pair, first pole
* The pair's gate-drain charge carried 2.4% of a DAC step back onto the held input over the next
* few ns. A cross-coupled copy cancels it to 0.3% or less at the four corners.
xnp inp mid_p cap_cmim w=4.7u l=4.7u                    ; neutralisation, about 37 fF
xnn inn mid_n cap_cmim w=4.7u l=4.7u                    ; neutralisation, about 37 fF

* second stage, 4 bias units
* the first stage takes more of the gain, so that this pair keeps 0.3 V across it at 1.08 V
* and 85 C (its drain-source voltage is about its vgs plus the first drop less its own)
xm2p outn mid_p src2 vss sg13_lv_nmos w=30u l=1u ng=3   ; gm/ID 20, L 1u, nmos_tt (0.67 uA/um at 20 uA)
xm2n outp mid_n src2 vss sg13_lv_nmos w=30u l=1u ng=3   ; gm/ID 20, L 1u, nmos_tt
xm2t src2 vbn vss vss sg13_lv_nmos w=20u l=1u ng=4      ; 4 bias units, gm/ID 14, L 1u, nmos_tt
xr2p vdd outp vss rsil w=1u l=975u                      ; 6.8 kOhm, gain 2.75 at gm/ID 20
xr2n vdd outn vss rsil w=1u l=975u                      ; 6.8 kOhm, gain 2.75 at gm/ID 20
xc2p outp vss cap_cmim w=12u l=12u                      ; 0.22 pF, second pole, also absorbs kickback
xc2n outn vss cap_cmim w=12u l=12u                      ; 0.22 pF, second pole, also absorbs kickback

.ends preamp

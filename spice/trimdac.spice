* trim dac of one channel
.subckt trimdac vdd vss vstep step rest trim_search d0 d1 d2 d3 d4 d5 sig ref

* bus driver
* 4u: 0.6 kOhm at ss_cold, bus and the 32-unit group settle in under 0.2 ns
xrest bus rest vstep vss sg13_lv_nmos w=4u l=0.13u ng=1
xstep bus step vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* Every unit is its own instance, because copies made with m share one mismatch draw.

* fixed units, twelve on the reference side
xfixed0 ref bus cap_cmim w=1.15u l=1.15u
xfixed1 ref bus cap_cmim w=1.15u l=1.15u
xfixed2 ref bus cap_cmim w=1.15u l=1.15u
xfixed3 ref bus cap_cmim w=1.15u l=1.15u
xfixed4 ref bus cap_cmim w=1.15u l=1.15u
xfixed5 ref bus cap_cmim w=1.15u l=1.15u
xfixed6 ref bus cap_cmim w=1.15u l=1.15u
xfixed7 ref bus cap_cmim w=1.15u l=1.15u
xfixed8 ref bus cap_cmim w=1.15u l=1.15u
xfixed9 ref bus cap_cmim w=1.15u l=1.15u
xfixed10 ref bus cap_cmim w=1.15u l=1.15u
xfixed11 ref bus cap_cmim w=1.15u l=1.15u

* half-code unit on the signal side, only during the trim search
xhalfn half trim_search bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhalfp half trim_search vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xhalf sig half cap_cmim w=1.15u l=1.15u

* binary units
* A bit that is 1 puts its reference group on the bus and parks its signal
* group at vdd; a 0 does the reverse. The reference group's plate (at vdd or
* on the bus) gates the signal group, so no code inverter is needed.
xref0n ref0 d0 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xref0p ref0 d0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig0n sig0 ref0 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsig0p sig0 ref0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref0_0 ref ref0 cap_cmim w=1.15u l=1.15u
xcsig0_0 sig sig0 cap_cmim w=1.15u l=1.15u

xref1n ref1 d1 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xref1p ref1 d1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig1n sig1 ref1 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsig1p sig1 ref1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref1_0 ref ref1 cap_cmim w=1.15u l=1.15u
xcref1_1 ref ref1 cap_cmim w=1.15u l=1.15u
xcsig1_0 sig sig1 cap_cmim w=1.15u l=1.15u
xcsig1_1 sig sig1 cap_cmim w=1.15u l=1.15u

xref2n ref2 d2 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xref2p ref2 d2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig2n sig2 ref2 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsig2p sig2 ref2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref2_0 ref ref2 cap_cmim w=1.15u l=1.15u
xcref2_1 ref ref2 cap_cmim w=1.15u l=1.15u
xcref2_2 ref ref2 cap_cmim w=1.15u l=1.15u
xcref2_3 ref ref2 cap_cmim w=1.15u l=1.15u
xcsig2_0 sig sig2 cap_cmim w=1.15u l=1.15u
xcsig2_1 sig sig2 cap_cmim w=1.15u l=1.15u
xcsig2_2 sig sig2 cap_cmim w=1.15u l=1.15u
xcsig2_3 sig sig2 cap_cmim w=1.15u l=1.15u

* 1u: 2.5 kOhm at ss_cold into 17 fF
xref3n ref3 d3 bus vss sg13_lv_nmos w=1u l=0.13u ng=1
xref3p ref3 d3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig3n sig3 ref3 bus vss sg13_lv_nmos w=1u l=0.13u ng=1
xsig3p sig3 ref3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref3_0 ref ref3 cap_cmim w=1.15u l=1.15u
xcref3_1 ref ref3 cap_cmim w=1.15u l=1.15u
xcref3_2 ref ref3 cap_cmim w=1.15u l=1.15u
xcref3_3 ref ref3 cap_cmim w=1.15u l=1.15u
xcref3_4 ref ref3 cap_cmim w=1.15u l=1.15u
xcref3_5 ref ref3 cap_cmim w=1.15u l=1.15u
xcref3_6 ref ref3 cap_cmim w=1.15u l=1.15u
xcref3_7 ref ref3 cap_cmim w=1.15u l=1.15u
xcsig3_0 sig sig3 cap_cmim w=1.15u l=1.15u
xcsig3_1 sig sig3 cap_cmim w=1.15u l=1.15u
xcsig3_2 sig sig3 cap_cmim w=1.15u l=1.15u
xcsig3_3 sig sig3 cap_cmim w=1.15u l=1.15u
xcsig3_4 sig sig3 cap_cmim w=1.15u l=1.15u
xcsig3_5 sig sig3 cap_cmim w=1.15u l=1.15u
xcsig3_6 sig sig3 cap_cmim w=1.15u l=1.15u
xcsig3_7 sig sig3 cap_cmim w=1.15u l=1.15u

xref4n ref4 d4 bus vss sg13_lv_nmos w=1u l=0.13u ng=1
xref4p ref4 d4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig4n sig4 ref4 bus vss sg13_lv_nmos w=1u l=0.13u ng=1
xsig4p sig4 ref4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref4_0 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_1 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_2 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_3 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_4 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_5 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_6 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_7 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_8 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_9 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_10 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_11 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_12 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_13 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_14 ref ref4 cap_cmim w=1.15u l=1.15u
xcref4_15 ref ref4 cap_cmim w=1.15u l=1.15u
xcsig4_0 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_1 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_2 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_3 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_4 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_5 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_6 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_7 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_8 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_9 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_10 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_11 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_12 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_13 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_14 sig sig4 cap_cmim w=1.15u l=1.15u
xcsig4_15 sig sig4 cap_cmim w=1.15u l=1.15u

* 2u: 1.2 kOhm at ss_cold into 70 fF
xref5n ref5 d5 bus vss sg13_lv_nmos w=2u l=0.13u ng=1
xref5p ref5 d5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig5n sig5 ref5 bus vss sg13_lv_nmos w=2u l=0.13u ng=1
xsig5p sig5 ref5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref5_0 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_1 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_2 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_3 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_4 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_5 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_6 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_7 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_8 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_9 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_10 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_11 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_12 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_13 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_14 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_15 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_16 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_17 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_18 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_19 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_20 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_21 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_22 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_23 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_24 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_25 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_26 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_27 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_28 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_29 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_30 ref ref5 cap_cmim w=1.15u l=1.15u
xcref5_31 ref ref5 cap_cmim w=1.15u l=1.15u
xcsig5_0 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_1 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_2 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_3 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_4 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_5 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_6 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_7 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_8 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_9 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_10 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_11 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_12 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_13 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_14 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_15 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_16 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_17 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_18 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_19 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_20 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_21 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_22 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_23 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_24 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_25 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_26 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_27 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_28 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_29 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_30 sig sig5 cap_cmim w=1.15u l=1.15u
xcsig5_31 sig sig5 cap_cmim w=1.15u l=1.15u

* dummies, twelve on the signal side and one on the reference side
xdummy0 sig vss cap_cmim w=1.15u l=1.15u
xdummy1 sig vss cap_cmim w=1.15u l=1.15u
xdummy2 sig vss cap_cmim w=1.15u l=1.15u
xdummy3 sig vss cap_cmim w=1.15u l=1.15u
xdummy4 sig vss cap_cmim w=1.15u l=1.15u
xdummy5 sig vss cap_cmim w=1.15u l=1.15u
xdummy6 sig vss cap_cmim w=1.15u l=1.15u
xdummy7 sig vss cap_cmim w=1.15u l=1.15u
xdummy8 sig vss cap_cmim w=1.15u l=1.15u
xdummy9 sig vss cap_cmim w=1.15u l=1.15u
xdummy10 sig vss cap_cmim w=1.15u l=1.15u
xdummy11 sig vss cap_cmim w=1.15u l=1.15u
xdummy_ref ref vss cap_cmim w=1.15u l=1.15u
.ends trimdac

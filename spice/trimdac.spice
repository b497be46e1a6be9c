* trim dac of one channel
.subckt trimdac vdd vss vstep step rest trim_search d0 d1 d2 d3 d4 d5 sig ref

* bus driver
* 4u: 0.6 kOhm at ss_cold, bus and the 32-unit group settle in under 0.2 ns
xrest bus rest vstep vss sg13_lv_nmos w=4u l=0.13u ng=1
xstep bus step vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* fixed units, twelve on the reference side
xfixed ref bus cap_cmim w=1.15u l=1.15u m=12

* half-code unit, only during the trim search
xhalfn half trim_search bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xhalfp half trim_search vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xhalf ref half cap_cmim w=1.15u l=1.15u m=1

* binary units
* A bit that is 1 puts its reference group on the bus and parks its signal
* group at vdd; a 0 does the reverse. The reference group's plate (at vdd or
* on the bus) gates the signal group, so no code inverter is needed.
xref0n ref0 d0 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xref0p ref0 d0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig0n sig0 ref0 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsig0p sig0 ref0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref0 ref ref0 cap_cmim w=1.15u l=1.15u m=1
xcsig0 sig sig0 cap_cmim w=1.15u l=1.15u m=1

xref1n ref1 d1 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xref1p ref1 d1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig1n sig1 ref1 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsig1p sig1 ref1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref1 ref ref1 cap_cmim w=1.15u l=1.15u m=2
xcsig1 sig sig1 cap_cmim w=1.15u l=1.15u m=2

xref2n ref2 d2 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xref2p ref2 d2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig2n sig2 ref2 bus vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsig2p sig2 ref2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref2 ref ref2 cap_cmim w=1.15u l=1.15u m=4
xcsig2 sig sig2 cap_cmim w=1.15u l=1.15u m=4

* 1u: 2.5 kOhm at ss_cold into 17 fF
xref3n ref3 d3 bus vss sg13_lv_nmos w=1u l=0.13u ng=1
xref3p ref3 d3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig3n sig3 ref3 bus vss sg13_lv_nmos w=1u l=0.13u ng=1
xsig3p sig3 ref3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref3 ref ref3 cap_cmim w=1.15u l=1.15u m=8
xcsig3 sig sig3 cap_cmim w=1.15u l=1.15u m=8

xref4n ref4 d4 bus vss sg13_lv_nmos w=1u l=0.13u ng=1
xref4p ref4 d4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig4n sig4 ref4 bus vss sg13_lv_nmos w=1u l=0.13u ng=1
xsig4p sig4 ref4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref4 ref ref4 cap_cmim w=1.15u l=1.15u m=16
xcsig4 sig sig4 cap_cmim w=1.15u l=1.15u m=16

* 2u: 1.2 kOhm at ss_cold into 70 fF
xref5n ref5 d5 bus vss sg13_lv_nmos w=2u l=0.13u ng=1
xref5p ref5 d5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsig5n sig5 ref5 bus vss sg13_lv_nmos w=2u l=0.13u ng=1
xsig5p sig5 ref5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xcref5 ref ref5 cap_cmim w=1.15u l=1.15u m=32
xcsig5 sig sig5 cap_cmim w=1.15u l=1.15u m=32

* signal-side dummies, matching the fixed and half-code units
xdummy sig vss cap_cmim w=1.15u l=1.15u m=13
.ends trimdac

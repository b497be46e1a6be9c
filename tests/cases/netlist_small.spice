* two inverters and a cell with a multiplier
.subckt pair in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; comment after the device
xc out vss cap_cmim w=5u l=5u
.ends pair
.subckt top a y vdd vss spare
x1 a b vdd vss pair
x2 b y vdd vss pair m=3
xdangling y loose vss vss sg13_lv_nmos w=1u l=0.13u
.ends top

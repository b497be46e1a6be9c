gm/id sweep of one sg13_lv device
.lib cornerMOSlv.lib mos_{process}
.temp {temp}
vd d 0 {drain}
vg g 0 0
x1 d g 0 0 sg13_lv_{device} w=10u l={length}u ng=1
.control
save g @n.x1.nsg13_lv_{device}[ids] @n.x1.nsg13_lv_{device}[gm] @n.x1.nsg13_lv_{device}[gds] @n.x1.nsg13_lv_{device}[cgg] @n.x1.nsg13_lv_{device}[vdss]
dc vg 0 {gate} {step}
let vgs = abs(v(g))
let id = abs(@n.x1.nsg13_lv_{device}[ids])
let gm = abs(@n.x1.nsg13_lv_{device}[gm])
let gds = abs(@n.x1.nsg13_lv_{device}[gds])
let cgg = abs(@n.x1.nsg13_lv_{device}[cgg])
let vdsat = abs(@n.x1.nsg13_lv_{device}[vdss])
set wr_singlescale
set wr_vecnames
wrdata {output} vgs id gm gds cgg vdsat
.endc
.end

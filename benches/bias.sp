bias start-up and wake testbench

.param release=100n

* copy a: release from power-down
* the reference current is read in a copy of the vbn unit, and the tails of
* eight preamplifiers (128 units) and the trim dacs at rest load vbn and vstep
vsupa vdda 0 {vdd}
vpda pdsrca 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpda pdsrca pwrdna 1k
xbiasa vdda 0 pwrdna 0 0 vdda vbna vstepa vreseta bias
xtailsa taila vbna 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=128
vtaila taila 0 0.4
xcopya copya vbna 0 0 sg13_lv_nmos w=5u l=1u ng=1
vrefa fixa copya 0
vfixa fixa 0 0.4
xdaca vstepa 0 cap_cmim w=1.15u l=1.15u m=600

* copy b: supply ramp with pwrdn low
vsupb vddb 0 pwl(0 0 100u {vdd})
rpdb pwrdnb 0 1k
xbiasb vddb 0 pwrdnb 0 0 vddb vbnb vstepb vresetb bias
xtailsb tailb vbnb 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=128
vtailb tailb 0 0.4
xcopyb copyb vbnb 0 0 sg13_lv_nmos w=5u l=1u ng=1
vrefb fixb copyb 0
vfixb fixb 0 0.4
xdacb vstepb 0 cap_cmim w=1.15u l=1.15u m=600

* copy c: release with the sampling array (74 pF) on vreset
vsupc vddc 0 {vdd}
vpdc pdsrcc 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpdc pdsrcc pwrdnc 1k
xbiasc vddc 0 pwrdnc 0 0 vddc vbnc vstepc vresetc bias
xtailsc tailc vbnc 0 0 sg13_lv_nmos w=5u l=1u ng=1 m=128
vtailc tailc 0 0.4
xdacc vstepc 0 cap_cmim w=1.15u l=1.15u m=600
rarray vresetc array 150
xarray array 0 cap_cmim w=70u l=70u m=10

.control
save v(vdda) v(pwrdna) v(vddb) i(vrefa) i(vrefb) i(vsupa) v(vstepa) v(vreseta) v(vresetc) v(vbna)

* supply ramp, every node discharged at the start
tran 20n 102u uic
let t108 = -1
meas tran t108 when v(vddb)=1.08 rise=1
let refb = 0
meas tran refb avg i(vrefb) from=101.8u to=102u
let errb = abs(i(vrefb)/refb - 1)
let tsetb = -1
meas tran tsetb when errb=0.01 cross=last
set rampresult = ( $&t108 $&refb $&tsetb )

* release from power-down
* Steps are held to 0.5 ns because the reference current leaves its 1% band
* briefly after first entering it, which longer steps miss.
tran 0.1n 3u 0 0.5n
let t108 = $rampresult[1]
let refb = $rampresult[2]
let tsetb = $rampresult[3]
let supply = v(vdda)[0]
let half = supply/2
let trelease = -1
meas tran trelease when v(pwrdna)=$&half fall=1
let refa = 0
meas tran refa avg i(vrefa) from=2.8u to=3u
let stepa = 0
meas tran stepa avg v(vstepa) from=2.8u to=3u
let reseta = 0
meas tran reseta avg v(vreseta) from=2.8u to=3u
let resetc = 0
meas tran resetc avg v(vresetc) from=2.8u to=3u
let vbnfinal = 0
meas tran vbnfinal avg v(vbna) from=2.8u to=3u
let isupply = 0
meas tran isupply avg i(vsupa) from=2.8u to=3u
let ipowerdown = 0
meas tran ipowerdown avg i(vsupa) from=10n to=90n

* last exit from the 1% band around each final value
let erra = abs(i(vrefa)/refa - 1)
let errstep = abs(v(vstepa)/stepa - 1)
let errreset = abs(v(vreseta)/reseta - 1)
let errarray = abs(v(vresetc)/resetc - 1)
let tseta = -1
meas tran tseta when erra=0.01 cross=last
let tsetstep = -1
meas tran tsetstep when errstep=0.01 cross=last
let tsetreset = -1
meas tran tsetreset when errreset=0.01 cross=last
let tsetarray = -1
meas tran tsetarray when errarray=0.01 cross=last

let found = trelease gt 0 and t108 gt 0 and tseta gt trelease and tsetb gt 0 and tsetstep gt trelease and tsetreset gt trelease and tsetarray gt trelease and refa gt 0 and refb gt 0
if found
  let release_ns = (tseta - trelease)*1e9
  let ramp_ns = (tsetb - t108)*1e9
  if ramp_ns lt 0
    * the current was already within 1% when vdd reached 1.08 V
    let ramp_ns = 0
  end
  let startup_ns = release_ns
  if ramp_ns gt release_ns
    let startup_ns = ramp_ns
  end
  let wake_ns = release_ns
  if (tsetstep - trelease)*1e9 gt wake_ns
    let wake_ns = (tsetstep - trelease)*1e9
  end
  if (tsetreset - trelease)*1e9 gt wake_ns
    let wake_ns = (tsetreset - trelease)*1e9
  end
  let restore_ns = (tsetarray - trelease)*1e9
  let ref_ua = refa*1e6
  let supply_ua = -isupply*1e6
  let powerdown_na = -ipowerdown*1e9
  echo "temp_c = $temp"
  echo "vdd_v = $&supply"
  echo "startup_release_ns = $&release_ns"
  echo "startup_ramp_ns = $&ramp_ns"
  echo "startup_ns = $&startup_ns"
  echo "wake_bias_ns = $&wake_ns"
  echo "vreset_restore_ns = $&restore_ns"
  echo "ref_ua = $&ref_ua"
  echo "vbn_v = $&vbnfinal"
  echo "vstep_unloaded_v = $&stepa"
  echo "vreset_v = $&reseta"
  echo "supply_ua = $&supply_ua"
  echo "powerdown_na = $&powerdown_na"
else
  echo "bias: a settling event was not found, so no figure is printed"
end
.endc
.end

.subckt bias vdd vss pwrdn ibias_trim0 ibias_trim1 ibias_trim2 vbn vstep vreset

* power-down inverter, minimum size: it drives switch gates only
xinvp enable pwrdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn enable pwrdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference: pmos pair 1:8, nmos mirror 1:1
* A bit set to 1 switches its segment of the unit device off, which raises
* the current by about 5%. Code 4 leaves 30u in the unit.
* 10 uA in 30u: gm/ID 24, L 0.25u, pmos_tt
xmp1 pa vp vdd vdd sg13_lv_pmos w=27.45u l=0.25u ng=3
xmt0 t0 vp vdd vdd sg13_lv_pmos w=0.85u l=0.25u ng=1
xmt1 t1 vp vdd vdd sg13_lv_pmos w=1.7u l=0.25u ng=1
xmt2 t2 vp vdd vdd sg13_lv_pmos w=3.4u l=0.25u ng=1
* drain switches, minimum size: 3 uA at most
xms0 pa ibias_trim0 t0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xms1 pa ibias_trim1 t1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xms2 pa ibias_trim2 t2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* gm/ID 20, L 0.5u, pmos_tt
xmpc1 vp vpc pa vdd sg13_lv_pmos w=30u l=0.5u ng=3
* 0.2 V below vp keeps 0.17 V across the mirror devices
xrc1 vp vpc vss rppd w=0.5u l=40u
* gm/ID 16, L 1u, nmos_tt
xmnc1b vpc vnc2 nc vss sg13_lv_nmos w=6u l=1u ng=1
xmnc1 nc vnc na vss sg13_lv_nmos w=6u l=1u ng=1
* gm/ID 10, L 2u, nmos_tt
xmn1 na vn vss vss sg13_lv_nmos w=4u l=2u ng=1

* rsil turns UT ln(8) into about 10 uA. The rppd share lowers its temperature
* coefficient to offset the moderate-inversion part of the pair's voltage,
* so that the current keeps to kT/q over rsil from -40 to 85 C.
xrs rq vdd vss rsil w=0.5u l=419u
xrp rp rq vss rppd w=0.5u l=1.85u
* eight units, weak inversion
xmp2 pb vp rp vdd sg13_lv_pmos w=240u l=0.25u ng=24
xmpc2 vnc2 vpc pb vdd sg13_lv_pmos w=240u l=0.5u ng=24
* cascode gates 0.16 V and 0.34 V above vn
xrc2b vnc2 vnc vss rppd w=0.5u l=35u
xrc2 vnc vn vss rppd w=0.5u l=30u
xmnc2 vn vnc nb vss sg13_lv_nmos w=6u l=1u ng=1
xmn2 nb vn vss vss sg13_lv_nmos w=4u l=2u ng=1

* start-up
* kick is held at vss in power-down and lets xsu feed vn after the release.
* Once the mirror conducts, xsd pulls kick to vdd and the start-up draws
* nothing more.
* xsu feeds tens of uA, xsd raises kick within about 20 ns of the first
* current, and the 13 fF holds kick low against coupling during a supply ramp
xsu vn kick enable vdd sg13_lv_pmos w=1u l=0.5u ng=1
xsd kick vp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xsr kick pwrdn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xckick kick vss cap_cmim w=3u l=3u
* power-down switches, minimum length
xpu vp enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* vbn, 10 uA
xpb bb vp vdd vdd sg13_lv_pmos w=30u l=0.25u ng=3
xpbc vbn vpc bb vdd sg13_lv_pmos w=30u l=0.5u ng=3
* gm/ID 14, L 1u, nmos_tt: the unit of the preamplifier tails
xnb vbn vbn vss vss sg13_lv_nmos w=5u l=1u ng=1
xnbd vbn pwrdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* vstep, 92 uA: 0.238 V under load, where the trimmed thresholds centre on 12 fC
xps sb vp vdd vdd sg13_lv_pmos w=275u l=0.25u ng=28
xpsc vstep vpc sb vdd sg13_lv_pmos w=275u l=0.5u ng=28
* rhigh is 12% of the string, set by the vstep testbench over temperature
xrstep1 vstep sm vss rppd w=2u l=18.58u
xrstep2 sm vss vss rhigh w=5u l=1.087u
* 12.3 pF, 11 pF at the low capacitor corner
xcstep1 vstep vss cap_cmim w=64u l=64u
xcstep2 vstep vss cap_cmim w=64u l=64u

* vreset
* g is held at vdd until kick rises, so vreset falls from vdd towards its
* level and never undershoots while the reference is still starting.
* Half of the gate resistor is rsil, so g rises with temperature as the
* follower's vsg falls.
xpg g vp vdd vdd sg13_lv_pmos w=30u l=0.25u ng=3
xrgs g gm vss rsil w=0.5u l=900u
xrgp gm gb vss rppd w=0.5u l=26u
* 2u: 2% of the gate resistor
xng gb kick vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpgu g enable vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* 150 fF against kickback from vreset through the follower
xcg g vss cap_cmim w=10u l=10u
* 40 uA standing current sets the tail of the restore to about 60 ns
xpf vreset vp vdd vdd sg13_lv_pmos w=120u l=0.25u ng=12
* gm/ID 24, L 0.13u, pmos_tt; its n-well is tied to vreset
xfol vss g vreset vreset sg13_lv_pmos w=100u l=0.13u ng=10
* 2u returns the array to vdd within about 1 us after power-down
xpru vreset enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 4.8 pF takes up each reset's charge
xcreset1 vreset vss cap_cmim w=40u l=40u
xcreset2 vreset vss cap_cmim w=40u l=40u

.ends bias

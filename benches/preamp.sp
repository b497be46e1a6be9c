preamp operating point, gain over temperature and settling

* supply
vsup vdd 0 {vdd}

* bias unit fed like the reference
* the reference is a weak-inversion multiplier on rsil, so its current is n kT/q over an rsil
* resistance. The bench source follows that law: 10 uA at 27 C and tt, scaled by T/300.15 K
* and by the drift of a bench rsil from its 2617 Ohm at tt and 27 C. The wide device stands
* for the tail gates of the other seven preamplifiers on vbn.
vrref rref 0 0.2
xrref rref 0 0 rsil w=1u l=380u mm_ok=0
bbias vdd vbn i = 10u*(temper+273.15)/300.15*(-i(vrref))*2617/0.2
xunit vbn vbn 0 0 sg13_lv_nmos w=5u l=1u ng=1
xothers 0 vbn 0 0 sg13_lv_nmos w=560u l=1u ng=112
btemp tsense 0 v = temper

* inputs through the sampler impedance
.param vstep=0
vinp srcp 0 pwl(0 0.7 20n 0.7 20.1n {0.7+vstep}) ac 0.5
vinn srcn 0 0.7 ac -0.5
rsp srcp inp 250
rsn srcn inn 250
xcsp inp 0 cap_cmim w=51.6u l=51.6u
xcsn inn 0 cap_cmim w=51.6u l=51.6u
vsensep inp inp_dut 0

* preamplifier loaded by the slicer, held in precharge
xdut vdd 0 inp_dut inn vbn outp outn preamp
vstb strobe_src 0 0
rstb strobe_src strobe 100
xslicer vdd 0 outp outn strobe q slicer

.option method=gear reltol=1e-4

.control
set noaskquit

* settling after a single-ended input step at the corner
alterparam vstep = -3m
reset
tran 20p 160n
let diff = v(outp) - v(outn)
meas tran before avg diff from=10n to=20n
meas tran after avg diff from=150n to=160n
let error = abs(diff - after)/abs(after - before)
meas tran settled when error=1e-3 cross=last
if settled < 20.1n
  echo "preamp: settling measure found no crossing"
else
  let settle_ns = (settled - 20.1n)*1e9
  let temp_c = v(tsense)[0]
  let supply = v(vdd)[0]
  echo "at $&temp_c C and $&supply V"
  echo "settle_ns = $&settle_ns"
end
destroy all
alterparam vstep = 0

* gain over temperature at the corner supply, then at 1.08 V and 85 C
reset
option temp = 27
op
let temp_c = v(tsense)
let supply = v(vdd)
set temp_c = "$&temp_c"
set supply = "$&supply"
ac dec 10 1k 10meg
let vd = mag(v(outp) - v(outn))
meas ac gain find vd at=1k
let cin = imag(i(vsensep)/v(inp_dut))/(2*pi*frequency)*1e15
meas ac cin_ff find cin at=1meg
echo "at $temp_c C and $supply V"
echo "gain_27c = $&gain"
echo "input_cap_ff = $&cin_ff"
set gain_27c = "$&gain"
destroy all

reset
option temp = 85
op
let temp_c = v(tsense)
let supply = v(vdd)
set temp_c = "$&temp_c"
set supply = "$&supply"
ac dec 10 1k 10meg
let vd = mag(v(outp) - v(outn))
meas ac gain find vd at=1k
echo "at $temp_c C and $supply V"
echo "gain_85c = $&gain"
set gain_85c = "$&gain"
destroy all

reset
option temp = -40
op
let temp_c = v(tsense)
let supply = v(vdd)
set temp_c = "$&temp_c"
set supply = "$&supply"
let pair1 = v(xdut.mid_p) - v(xdut.src1)
let pair2 = v(outp) - v(xdut.src2)
set pair1 = "$&pair1"
set pair2 = "$&pair2"
ac dec 10 1k 10meg
let vd = mag(v(outp) - v(outn))
meas ac gain find vd at=1k
echo "at $temp_c C and $supply V"
echo "gain_m40c = $&gain"
echo "pair1_vds_m40c_v = $pair1"
echo "pair2_vds_m40c_v = $pair2"
set gain_m40c = "$&gain"
destroy all

let hot = abs($gain_85c/$gain_27c - 1)*100
let cold = abs($gain_m40c/$gain_27c - 1)*100
let gain_drift_pct = max(hot, cold)
echo "gain_drift_pct = $&gain_drift_pct"

alterparam vdd = 1.08
reset
option temp = 85
op
let temp_c = v(tsense)
let supply = v(vdd)
set temp_c = "$&temp_c"
set supply = "$&supply"
let pair1 = v(xdut.mid_p) - v(xdut.src1)
let pair2 = v(outp) - v(xdut.src2)
let pair_vds_v = min(pair1, pair2)
let tail_vds = v(xdut.src1)
let out_cm = (v(outp) + v(outn))/2
set pair1 = "$&pair1"
set pair2 = "$&pair2"
set pair_vds = "$&pair_vds_v"
set tail_vds = "$&tail_vds"
set out_cm = "$&out_cm"
ac dec 10 1k 10meg
let vd = mag(v(outp) - v(outn))
meas ac gain find vd at=1k
echo "at $temp_c C and $supply V"
echo "gain_85c_1v08 = $&gain"
echo "pair1_vds_v = $pair1"
echo "pair2_vds_v = $pair2"
echo "pair_vds_v = $pair_vds"
echo "tail_vds_v = $tail_vds"
echo "output_cm_v = $out_cm"
.endc
.end

slicer offset, resolution and kickback behind the preamplifier

* supply and corner temperature
vsup vdd 0 {vdd}
btemp tsense 0 v = temper

* bias unit fed like the reference (n kT/q over an rsil resistance, 10 uA at tt and 27 C),
* loaded by the tail gates of the other seven preamplifiers
vrref rref 0 0.2
xrref rref 0 0 rsil w=1u l=380u mm_ok=0
bbias vdd vbn i = 10u*(temper+273.15)/300.15*(-i(vrref))*2617/0.2
xunit vbn vbn 0 0 sg13_lv_nmos w=5u l=1u ng=1
xothers 0 vbn 0 0 sg13_lv_nmos w=560u l=1u ng=112

* differential input: level pre until tp, a until t1, a ramp to b at t2, b until t3, then c
.param pre=-8m a=-8m b=8m c=8m tp=1n t1=10n t2=1610n t3=2u
vdiff diff 0 pwl(0 {pre} {tp} {pre} {tp+0.1n} {a} {t1} {a} {t2} {b} {t3} {b} {t3+0.1n} {c})
bsrcp srcp 0 v = 0.7 + v(diff)/2
bsrcn srcn 0 v = 0.7 - v(diff)/2
rsp srcp inp 250
rsn srcn inn 250
xcsp inp 0 cap_cmim w=51.6u l=51.6u
xcsn inn 0 cap_cmim w=51.6u l=51.6u

* preamplifier and slicer, strobe high for 8 ns
.param period=20n
xpre vdd 0 inp inn vbn outp outn preamp
vstb strobe_src 0 pulse(0 {vdd} 5n 100p 100p 7.9n {period})
rstb strobe_src strobe 100
xdut vdd 0 outp outn strobe q slicer
xload q_load q vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4

.control
set noaskquit
op
let half = v(vdd)/2
let temp_c = v(tsense)
set half = "$&half"
set temp_c = "$&temp_c"
set supply = "$&v(vdd)"
echo "at $temp_c C and $supply V"

* each measure is preset to a value that cannot pass, because a failed measure keeps its old
* value. Strobes rise at 5 ns plus a whole number of periods.

* coarse ramp up, 0.2 mV a strobe at the preamplifier input
tran 50p 1.62u
let pre_in = v(inp) - v(inn)
let q_first = 2
let t_trip = 0
meas tran q_first find v(q) at=12n
meas tran t_trip when v(q)=$half rise=1 td=12n
if q_first > $half
  echo "slicer: trip point below the coarse ramp"
  quit 1
end
if t_trip < 12n
  echo "slicer: no trip point on the coarse ramp"
  quit 1
end
let t_one = 5.05n + floor((t_trip - 5n)/20n)*20n
meas tran coarse find pre_in at=$&t_one
let fine_low = coarse - 0.3m
let fine_high = coarse + 0.3m
let fine_below = coarse - 1.3m
let fine_above = coarse + 1.3m
set fine_low = "$&fine_low"
set fine_high = "$&fine_high"
set fine_below = "$&fine_below"
set fine_above = "$&fine_above"
destroy all

* fine ramp up, 0.01 mV a strobe 40 ns apart
* the first strobe sees 1 mV below the ramp, because the latch leaves the operating point
* undecided and the first decision after it is not typical. The ramp starts on a strobe, so
* that both fine ramps sample the same levels.
alterparam pre = $fine_below
alterparam a = $fine_low
alterparam b = $fine_high
alterparam c = $fine_high
alterparam tp = 25n
alterparam t1 = 85.05n
alterparam t2 = 2485.05n
alterparam t3 = 2.6u
alterparam period = 40n
reset
tran 50p 2.49u
let slicer_in = v(outp) - v(outn)
let pre_in = v(inp) - v(inn)
let q_first = 2
let t_trip = 0
meas tran q_first find v(q) at=52n
meas tran t_trip when v(q)=$half rise=1 td=52n
if q_first > $half
  echo "slicer: trip point below the fine ramp"
  quit 1
end
if t_trip < 52n
  echo "slicer: no rising trip point on the fine ramp"
  quit 1
end
let t_one = 5.05n + floor((t_trip - 5n)/40n)*40n
let t_zero = t_one - 40n
meas tran s_one find slicer_in at=$&t_one
meas tran s_zero find slicer_in at=$&t_zero
meas tran p_one find pre_in at=$&t_one
meas tran p_zero find pre_in at=$&t_zero
meas tran s_start find slicer_in at=85.05n
meas tran s_end find slicer_in at=2485.05n
meas tran p_start find pre_in at=85.05n
meas tran p_end find pre_in at=2485.05n
let slicer_up = (s_one + s_zero)/2
let pre_up = (p_one + p_zero)/2
let gain = (s_end - s_start)/(p_end - p_start)
set slicer_up = "$&slicer_up"
set pre_up = "$&pre_up"
set gain = "$&gain"
destroy all

* fine ramp down
alterparam pre = $fine_above
alterparam a = $fine_high
alterparam b = $fine_low
alterparam c = $fine_low
reset
tran 50p 2.49u
let slicer_in = v(outp) - v(outn)
let pre_in = v(inp) - v(inn)
let q_first = -1
let t_trip = 0
meas tran q_first find v(q) at=52n
meas tran t_trip when v(q)=$half fall=1 td=52n
if q_first < $half
  echo "slicer: trip point above the fine ramp"
  quit 1
end
if t_trip < 52n
  echo "slicer: no falling trip point on the fine ramp"
  quit 1
end
let t_zero = 5.05n + floor((t_trip - 5n)/40n)*40n
let t_one = t_zero - 40n
meas tran s_one find slicer_in at=$&t_one
meas tran s_zero find slicer_in at=$&t_zero
meas tran p_one find pre_in at=$&t_one
meas tran p_zero find pre_in at=$&t_zero
let slicer_down = (s_one + s_zero)/2
let pre_down = (p_one + p_zero)/2

* offset is the mean of both trip points, memory half their distance
let offset_mv = ($slicer_up + slicer_down)/2*1e3
let input_offset_mv = ($pre_up + pre_down)/2*1e3
let memory_mv = (slicer_down - $slicer_up)/2*1e3
let trip = ($pre_up + pre_down)/2
let step = 0.5m/$gain
let below = trip - 1m
let above = trip + step
let under = trip - step
echo "at $temp_c C and $supply V"
echo "offset_mv = $&offset_mv"
echo "input_offset_mv = $&input_offset_mv"
echo "memory_mv = $&memory_mv"
echo "preamp_gain = $gain"
set offset = "$&offset_mv"
set below = "$&below"
set above = "$&above"
set under = "$&under"
destroy all

* 0.5 mV each way at the slicer input, strobes 70 ns apart so that the preamplifier settles
alterparam pre = $below
alterparam a = $below
alterparam b = $above
alterparam c = $under
alterparam tp = 1n
alterparam t1 = 15n
alterparam t2 = 15.1n
alterparam t3 = 85n
alterparam period = 70n
reset
tran 10p 160n
let slicer_in = v(outp) - v(outn)
let pre_in = v(inp) - v(inn)
let rise_time = -1
let fall_time = -1
meas tran s_up find slicer_in at=75n
meas tran s_down find slicer_in at=145n
meas tran rise_time trig v(strobe) val=$half rise=2 targ v(q) val=$half td=70n rise=1
meas tran fall_time trig v(strobe) val=$half rise=3 targ v(q) val=$half td=140n fall=1
if rise_time < 0
  echo "slicer: no decision at +0.5 mV"
  quit 1
end
if fall_time < 0
  echo "slicer: no decision at -0.5 mV"
  quit 1
end
meas tran kick_high max slicer_in from=75n to=83n
meas tran kick_low min slicer_in from=75n to=83n
meas tran p_up find pre_in at=75n
meas tran pre_high max pre_in from=75n to=83n
meas tran pre_low min pre_in from=75n to=83n
let resolve_ns = max(rise_time, fall_time)*1e9
let kickback_mv = max(kick_high - s_up, s_up - kick_low)*1e3
let input_kickback_uv = max(pre_high - p_up, p_up - pre_low)*1e6
let up_mv = s_up*1e3 - $offset
let down_mv = s_down*1e3 - $offset
echo "at $temp_c C and $supply V"
echo "overdrive_up_mv = $&up_mv"
echo "overdrive_down_mv = $&down_mv"
echo "resolve_ns = $&resolve_ns"
echo "kickback_mv = $&kickback_mv"
echo "input_kickback_uv = $&input_kickback_uv"
.endc
.end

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

* differential input: level one until t1, two until t2, then three
.param one=-9m two=0 three=0 t1=14n t2=1u
vdiff diff 0 pwl(0 {one} {t1} {one} {t1+0.1n} {two} {t2} {two} {t2+0.1n} {three})
bsrcp srcp 0 v = 0.7 + v(diff)/2
bsrcn srcn 0 v = 0.7 - v(diff)/2
rsp srcp inp 250
rsn srcn inn 250
xcsp inp 0 cap_cmim w=51.6u l=51.6u
xcsn inn 0 cap_cmim w=51.6u l=51.6u

* preamplifier and slicer, strobe high for 8 ns
.param period=55n
xpre vdd 0 inp inn vbn outp outn preamp
vstb strobe_src 0 pulse(0 {vdd} 5n 100p 100p 7.9n {period})
rstb strobe_src strobe 100
xdut vdd 0 outp outn strobe q slicer
xload q_load q vdd 0 sg13g2_inv_1

* at the default reltol the offset read 0.02 mV lower at tt
.option method=gear reltol=1e-4

.control
set noaskquit
op
let half = v(vdd)/2
let low = v(vdd)/10
let high = v(vdd) - low
let temp_c = v(tsense)
set half = "$&half"
set low = "$&low"
set high = "$&high"
set temp_c = "$&temp_c"
set supply = "$&v(vdd)"
echo "at $temp_c C and $supply V"
destroy all

* each event measure is preset to a value that cannot pass, because a failed measure keeps its
* old value

* bisection on the trip point at the preamplifier input, rising then falling, to under 1 uV
* Every trial is a transient of its own. Its first strobe, 1 mV beyond the bracket, sets the
* previous decision, because the operating point leaves the latch undecided. The input then
* steps to the trial level and settles for 46 ns before the second strobe at 60 ns.
set lo = -8m
set hi = 8m
foreach sense 1 -1
  set lo_start = $lo
  set hi_start = $hi
  set lo_seen = 0
  set hi_seen = 0
  while $hi - $lo > 1u
    let level = ($lo + $hi)/2
    if $sense > 0
      let first = $lo - 1m
    else
      let first = $hi + 1m
    end
    set level = "$&level"
    set first = "$&first"
    alterparam one = $first
    alterparam two = $level
    reset
    save v(q) v(outp) v(outn) v(inp) v(inn)
    * a 0.125 ns cap gave the same offsets to six digits at tt
    tran 0.5n 68n
    if time[length(time) - 1] < 67.9n
      echo "slicer: the trial at $level V stopped early"
      quit 1
    end
    let slicer_in = v(outp) - v(outn)
    let pre_in = v(inp) - v(inn)
    let q_set = $half
    let q_trial = $half
    meas tran q_set find v(q) at=12.5n
    meas tran q_trial find v(q) at=67.5n
    meas tran s_set find slicer_in at=5.05n
    meas tran p_set find pre_in at=5.05n
    meas tran s_trial find slicer_in at=60.05n
    meas tran p_trial find pre_in at=60.05n
    if $sense > 0 & q_set > $low
      echo "slicer: the first strobe at $first V gave no zero, so the rising trip point lies below it"
      quit 1
    end
    if $sense < 0 & q_set < $high
      echo "slicer: the first strobe at $first V gave no one, so the falling trip point lies above it"
      quit 1
    end
    if q_trial > $low & q_trial < $high
      echo "slicer: the latch reached no rail at $level V"
      quit 1
    end
    if q_trial > $half
      set hi = $level
      set hi_seen = 1
      set s_hi = "$&s_trial"
      set p_hi = "$&p_trial"
    else
      set lo = $level
      set lo_seen = 1
      set s_lo = "$&s_trial"
      set p_lo = "$&p_trial"
    end
    set s_first = "$&s_set"
    set p_first = "$&p_set"
    destroy all
  end
  if $lo_seen = 0 | $hi_seen = 0
    if $sense > 0
      echo "slicer: no rising trip point between $lo_start and $hi_start V"
    else
      echo "slicer: no falling trip point between $lo_start and $hi_start V"
    end
    quit 1
  end

  let slicer_trip = ($s_lo + $s_hi)/2
  let pre_trip = ($p_lo + $p_hi)/2
  if $sense > 0
    set slicer_up = "$&slicer_trip"
    set pre_up = "$&pre_trip"
    set s_first_up = $s_first
    set p_first_up = $p_first
    * the falling search spans 0.64 mV either side of the rising trip point
    let lo = pre_trip - 0.64m
    let hi = pre_trip + 0.64m
    set lo = "$&lo"
    set hi = "$&hi"
  else
    set slicer_down = "$&slicer_trip"
    set pre_down = "$&pre_trip"
    set s_first_down = $s_first
    set p_first_down = $p_first
  end
  destroy all
end

* offset is the mean of both trip points, memory half their distance. The gain comes from the
* settled levels at the first strobes of the last rising and falling trials, about 2 mV apart.
let offset_mv = ($slicer_up + $slicer_down)/2*1e3
let input_offset_mv = ($pre_up + $pre_down)/2*1e3
let memory_mv = ($slicer_down - $slicer_up)/2*1e3
let gain = ($s_first_down - $s_first_up)/($p_first_down - $p_first_up)
let trip = ($pre_up + $pre_down)/2
let step = 0.5m/gain
let below = trip - 1m
let above = trip + step
let under = trip - step
echo "at $temp_c C and $supply V"
echo "offset_mv = $&offset_mv"
echo "input_offset_mv = $&input_offset_mv"
echo "memory_mv = $&memory_mv"
echo "preamp_gain = $&gain"
set offset = "$&offset_mv"
set below = "$&below"
set above = "$&above"
set under = "$&under"
destroy all

* 0.5 mV each way at the slicer input, on the strobes at 60 and 115 ns
alterparam one = $below
alterparam two = $above
alterparam three = $under
alterparam t2 = 69n
reset
save v(q) v(strobe) v(outp) v(outn) v(inp) v(inn)
* resolve_ns read 1.0795 ns at tt, and 1.0817 ns with a 2.5 ps cap
tran 10p 120n
if time[length(time) - 1] < 119.9n
  echo "slicer: the resolution run stopped early"
  quit 1
end
let slicer_in = v(outp) - v(outn)
let pre_in = v(inp) - v(inn)
let rise_time = -1
let fall_time = -1
let q_one = $half
let q_zero = $half
meas tran rise_time trig v(strobe) val=$half rise=2 targ v(q) val=$half td=55n rise=1
meas tran fall_time trig v(strobe) val=$half rise=3 targ v(q) val=$half td=110n fall=1
meas tran q_one find v(q) at=67.5n
meas tran q_zero find v(q) at=119.5n
if rise_time < 0 | q_one < $high
  echo "slicer: no decision at +0.5 mV"
  quit 1
end
if fall_time < 0 | q_zero > $low
  echo "slicer: no decision at -0.5 mV"
  quit 1
end
meas tran s_up find slicer_in at=60n
meas tran s_down find slicer_in at=115n
meas tran kick_high max slicer_in from=60n to=68n
meas tran kick_low min slicer_in from=60n to=68n
meas tran p_up find pre_in at=60n
meas tran pre_high max pre_in from=60n to=68n
meas tran pre_low min pre_in from=60n to=68n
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
rusage all
.endc
.end

input-referred noise as sampled charge, an estimate from .noise plus kT/C

.include $ROOT/spice/channel.spice
.include $ROOT/benches/noise_array.spice

* sampling array, for the kept share and the node capacitances
* The bias starts awake at its operating point, and every switch starts closed as in power-down.
* The switch drives are released at 6 ns on a falling clock edge, frame F starts at 10 + 64F ns,
* and frames 0 and 1 are left to the release, after which the dark hold value settles by a factor
* of four a frame.
vclk clk_source 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 3.9n 8n)
rclk clk_source clk 100
rbias_pwrdn bias_pwrdn 0 1k
vpwrdn pwrdn_source 0 pwl(0 {vdd} 6n {vdd} 6.1n 0)
rpwrdn pwrdn_source pwrdn 1k

* ring outputs and strobe latches
* p<k> is high through phase k and strobe<k> follows p<k-2> on each falling clock edge. Their
* edges lag the clock by 0.3 and 0.4 ns, later than clk_b and gclk as in the phase generator, so
* the window edges of every switch come from the clock through the real select and drive.
vp0 p0_source 0 pulse(0 {vdd} 10.25n 0.1n 0.1n 7.9n 64n)
vp1 p1_source 0 pulse(0 {vdd} 18.25n 0.1n 0.1n 7.9n 64n)
vp2 p2_source 0 pulse(0 {vdd} 26.25n 0.1n 0.1n 7.9n 64n)
vp3 p3_source 0 pulse(0 {vdd} 34.25n 0.1n 0.1n 7.9n 64n)
vp4 p4_source 0 pulse(0 {vdd} 42.25n 0.1n 0.1n 7.9n 64n)
vp5 p5_source 0 pulse(0 {vdd} 50.25n 0.1n 0.1n 7.9n 64n)
vp6 p6_source 0 pulse(0 {vdd} 58.25n 0.1n 0.1n 7.9n 64n)
vp7 p7_source 0 pulse(0 {vdd} 66.25n 0.1n 0.1n 7.9n 64n)
rp0 p0_source p0 1k
rp1 p1_source p1 1k
rp2 p2_source p2 1k
rp3 p3_source p3 1k
rp4 p4_source p4 1k
rp5 p5_source p5 1k
rp6 p6_source p6 1k
rp7 p7_source p7 1k
vstrobe0 strobe0_source 0 pulse(0 {vdd} 62.35n 0.1n 0.1n 7.9n 64n)
vstrobe1 strobe1_source 0 pulse(0 {vdd} 70.35n 0.1n 0.1n 7.9n 64n)
vstrobe2 strobe2_source 0 pulse(0 {vdd} 14.35n 0.1n 0.1n 7.9n 64n)
vstrobe3 strobe3_source 0 pulse(0 {vdd} 22.35n 0.1n 0.1n 7.9n 64n)
vstrobe4 strobe4_source 0 pulse(0 {vdd} 30.35n 0.1n 0.1n 7.9n 64n)
vstrobe5 strobe5_source 0 pulse(0 {vdd} 38.35n 0.1n 0.1n 7.9n 64n)
vstrobe6 strobe6_source 0 pulse(0 {vdd} 46.35n 0.1n 0.1n 7.9n 64n)
vstrobe7 strobe7_source 0 pulse(0 {vdd} 54.35n 0.1n 0.1n 7.9n 64n)
rstrobe0 strobe0_source strobe0 1k
rstrobe1 strobe1_source strobe1 1k
rstrobe2 strobe2_source strobe2 1k
rstrobe3 strobe3_source strobe3 1k
rstrobe4 strobe4_source strobe4 1k
rstrobe5 strobe5_source strobe5 1k
rstrobe6 strobe6_source strobe6 1k
rstrobe7 strobe7_source strobe7 1k

xarray vdd iph clk bias_pwrdn pwrdn p0 p1 p2 p3 p4 p5 p6 p7 strobe0 strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7 noise_array

* photodiode: 1 pF; a lone 28 fC bit on channel 2 in frame 3, 10 fC in 1 ns on channel 3 in
* frame 4, then 28 fC in every bit from frame 6
* Corners every 0.1 ns from 291.8 to 293.9 ns put time points through the 10 fC pulse and where
* the diode node is read. With the 0.5 ns cap alone there, its capacitance read 10% high.
cdiode iph 0 1p
ilight iph 0 pwl(0n 0 217.9n 0 218.1n 3.5e-06 225.9n 3.5e-06 226.1n 0
+ 291.8n 0 291.9n 0 291.95n 0 292.05n 1e-05 292.1n 1e-05 292.2n 1e-05 292.3n 1e-05 292.4n 1e-05
+ 292.5n 1e-05 292.6n 1e-05 292.7n 1e-05 292.8n 1e-05 292.9n 1e-05 292.95n 1e-05 293.05n 0
+ 293.1n 0 293.2n 0 293.3n 0 293.4n 0 293.5n 0 293.6n 0 293.7n 0 293.8n 0 293.9n 0
+ 393.9n 0 394.1n 3.5e-06)
* The pwrdn source is high at t = 0, so the operating points of the small-signal analyses below
* find every switch closed, where every node is defined.

* this is an estimate, because ngspice has no periodic noise analysis. The preamplifier's
* noise comes from .noise. The slicer's comes from .noise of its input pair and tail frozen as
* at the start of its integration, weighted by its integration window. Switch noise is kT/C.

* supply and corner temperature
vsupply vdd 0 {vdd}
btemp tsense 0 v = temper

* bias unit fed like the reference (n kT/q over an rsil resistance, 10 uA at tt and 27 C),
* loaded by the tail gates of the other seven preamplifiers
vrref rref 0 0.2
xrref rref 0 0 rsil w=1u l=380u mm_ok=0
bbias vdd vbn i = 10u*(temper+273.15)/300.15*(-i(vrref))*2617/0.2
xunit vbn vbn 0 0 sg13_lv_nmos w=5u l=1u ng=1
xothers 0 vbn 0 0 sg13_lv_nmos w=560u l=1u ng=112

* preamplifier inputs
* The sampling and trim capacitors load the preamplifier's inputs for .noise; the charge
* conversion uses the node capacitances measured on the sampling array. The bias resistors are
* noiseless, because the switches are open during the hold and their noise is counted below
* as kT/C.
vinp srcp 0 0.7
vinn srcn 0 0.7 ac 1
rsp srcp inp 250 noisy=0
rsn srcn inn 250 noisy=0
xsamplep inp 0 cap_cmim w=51.6u l=51.6u
xdacp inp 0 cap_cmim w=11.5u l=11.5u
vsample inn sample_plate 0
xsamplen sample_plate 0 cap_cmim w=51.6u l=51.6u
vdac inn dac_plate 0
xdacn dac_plate 0 cap_cmim w=11.5u l=11.5u

* preamplifier and its slicer
xdut vdd 0 inp inn vbn outp outn preamp
vstb strobe_src 0 pulse(0 {vdd} 5n 100p 100p 4n 20n)
rstb strobe_src strobe 100
xslicer vdd 0 outp outn strobe q slicer

* slicer copy frozen at the start of its integration
* its outputs and internal nodes are held at the supply, so that only the input pair and the
* tail carry current, and the inputs sit at the preamplifier's output common mode.
.param probe_cm = 0.9
vprobep probe_p 0 {probe_cm} ac 1
vproben probe_n 0 {probe_cm}
vprobe_strobe probe_strobe 0 {vdd}
xprobe vdd 0 probe_p probe_n probe_strobe probe_q slicer
vholdp xprobe.dp 0 {vdd}
vholdn xprobe.dn 0 {vdd}
vholdfp xprobe.fallp 0 {vdd}
vholdfn xprobe.falln 0 {vdd}
bsense probe_sense 0 v = i(vholdp) - i(vholdn)

.control
set noaskquit

* kept share and node capacitances, from the sampling array
save v(xarray.s2) v(xarray.r2) v(iph) v(xarray.xsampler.dref) v(xarray.vbn) v(xarray.vreset)
tran 0.5n 488.5n

* the operating point must find the reference running
let start_vbn = v(xarray.vbn)[0]
let start_vreset = v(xarray.vreset)[0]
echo "array bias at the start: vbn $&start_vbn V, vreset $&start_vreset V"
if start_vbn lt 0.2
  echo "noise: the bias of the array did not start at its operating point"
  quit 1
end

let held2 = v(xarray.r2) - v(xarray.s2)
let diode = v(iph) - v(xarray.xsampler.dref)
* hold values 3.5 ns into the next phase, and the diode node either side of the 10 fC pulse
let before2 = 100
let lone2 = 100
let after2 = 100
let run2 = 100
let light_before = 100
let light_after = 100
meas tran before2 find held2 at=165.5n
meas tran lone2 find held2 at=229.5n
meas tran after2 find held2 at=357.5n
meas tran run2 find held2 at=485.5n
meas tran light_before find diode at=291.8n
meas tran light_after find diode at=293.9n
let found = time[length(time) - 1] ge 488.4e-9 and abs(before2) lt 10 and abs(lone2) lt 10 and abs(after2) lt 10 and abs(run2) lt 10 and abs(light_before) lt 10 and abs(light_after) lt 10
if found eq 0
  echo "noise: the array transient ended early or a hold value was not found"
  quit 1
end
let dark2 = (before2 + after2)/2
* A long run of ones samples exactly its charge, which gives the node's capacitance;
* 10 fC on the photodiode node while channel 3 samples gives both nodes together.
let share = (lone2 - dark2)/(run2 - dark2)
let c_node_run = 28e-15/(run2 - dark2)
let c_both = -10e-15/(light_after - light_before)
let c_diode_run = c_both - c_node_run
if share le 0 or share ge 1 or c_node_run le 0 or c_diode_run le 0
  echo "noise: kept share or node capacitances out of range"
  quit 1
end
set share = "$&share"
set cnode = "$&c_node_run"
set cdiode = "$&c_diode_run"
echo "kept_share = $&share"
let cnode_pf = c_node_run*1e12
let cdiode_pf = c_diode_run*1e12
echo "node_cap_pf = $&cnode_pf"
echo "diode_cap_pf = $&cdiode_pf"
destroy all

* probe at the output common mode
* the transient's save list would otherwise leave the outputs out of this operating point
save all
op
let cm = (v(outp) + v(outn))/2
alterparam probe_cm = $&cm
reset
op
let temp_k = v(tsense) + 273.15
let supply = v(vdd)
let probe_in = v(probe_p)
echo "at $&temp_k K and $&supply V, slicer inputs at $&probe_in V"
set temp_k = "$&temp_k"

* gain and capacitances
ac dec 10 1k 10meg
let vd = mag(v(outp) - v(outn))
let gain = 0
meas ac gain find vd at=1k
if gain le 0
  echo "noise: no preamplifier gain found"
  quit 1
end
set gain = "$&gain"
echo "preamp_gain = $&gain"

* integration time of the slicer
* the integration is taken to end when the outputs have fallen by 5% of the supply, where the
* cross-coupled pairs take over. A shorter window reads more noise.
tran 10p 7n
let half = v(vdd)[0]/2
let edge = 0.95*v(vdd)[0]
let out_cm = (v(xslicer.fallp) + v(xslicer.falln))/2
let integration = 0
meas tran integration trig v(strobe) val=$&half rise=1 targ out_cm val=$&edge fall=1
if integration > 0
  set integration = "$&integration"
else
  echo "noise: no integration time found"
  quit 1
end
let integration_ps = integration*1e12
echo "integration_ps = $&integration_ps"

* preamplifier noise, 1 kHz to 10 GHz
* right after .noise the integrated plot is current and the spectra are the previous plot
noise v(outp,outn) vinn dec 20 1k 10g
let preamp_in = onoise_total/$gain
set preamp_in = "$&preamp_in"

* slicer noise through its integration window
noise v(probe_sense) vprobep dec 20 1k 100g
setplot previous
let x = pi*frequency*$integration
let window = (sin(x)/x)^2
let weighted = integ(inoise_spectrum^2*window)
let slicer_v = sqrt(weighted[length(weighted) - 1])
set slicer_v = "$&slicer_v"

* sampled charge
let k_t = 1.380649e-23*$temp_k
let reset_q2 = 2*k_t*$cnode
let sample_q2 = 2*k_t*$cnode*$cdiode/($cnode + $cdiode)
let ktc_fc = sqrt(reset_q2 + sample_q2)*1e15
let preamp_fc = $preamp_in*$cnode*1e15
let slicer_fc = $slicer_v/$gain*$cnode*1e15
let sampled_fc = sqrt(ktc_fc^2 + preamp_fc^2 + slicer_fc^2)
let input_fc_rms = sampled_fc/$share
let preamp_uv = $preamp_in*1e6
let slicer_mv = $slicer_v*1e3
echo "preamp_noise_uv = $&preamp_uv"
echo "slicer_noise_mv = $&slicer_mv"
echo "ktc_fc = $&ktc_fc"
echo "preamp_fc = $&preamp_fc"
echo "slicer_fc = $&slicer_fc"
echo "sampled_fc = $&sampled_fc"
echo "input_fc_rms = $&input_fc_rms"
rusage all
.endc
.end

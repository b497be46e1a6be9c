input-referred noise as sampled charge, an estimate from .noise plus kT/C

.include $ROOT/spice/channel.spice
.include $ROOT/spice/fiemux.spice

* receiver, for the kept share and the node capacitances
* supply and inputs
vground vss 0 0
vclk clk_source 0 pulse(0 {vdd} 1.95n 0.1n 0.1n 3.9n 8n)
rclk clk_source clk 100
vpwrdn pwrdn_source 0 pwl(0 {vdd} 102n {vdd} 102.1n 0)
rpwrdn pwrdn_source pwrdn 1k
vhigh high 0 {vdd}
rsearch trim_search 0 1k
ribias0 ibias_trim0 0 1k
ribias1 ibias_trim1 0 1k
ribias2 high ibias_trim2 1k
* code 37 on every channel (100101)
rcode0 high code0 1k
rcode1 code1 0 1k
rcode2 high code2 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rcode5 high code5 1k

xrx vdd vss iph clk pwrdn trim_search ibias_trim0 ibias_trim1 ibias_trim2 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 code0 code1 code2 code3 code4 code5 data0 data1 data2 data3 data4 data5 data6 data7 word_clk trim_clk fiemux

cdata0 data0 0 5f
cdata1 data1 0 5f
cdata2 data2 0 5f
cdata3 data3 0 5f
cdata4 data4 0 5f
cdata5 data5 0 5f
cdata6 data6 0 5f
cdata7 data7 0 5f
cword word_clk 0 5f
* clock pins of the trim logic
ctrim_clk trim_clk 0 20f

* photodiode: 1 pF; a lone 28 fC bit on channel 2 in frame 8, 10 fC in 1 ns on
* channel 3 in frame 9, then 28 fC in every bit from frame 11
cdiode iph 0 1p
ilight iph 0 pwl(0n 0 633.9n 0 634.1n 3.5e-06 641.9n 3.5e-06 642.1n 0 707.95n 0 708.05n 1e-05 708.95n 1e-05 709.05n 0 809.9n 0 810.1n 3.5e-06)
* The receiver starts in power-down and is released at 102 ns; frame F starts at
* 106 + 64F ns and frames 0 to 6 are left to the wake. Its pwrdn source is high at
* t = 0, so the operating points of the small-signal analyses below find it in
* power-down, where every node is defined.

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
* conversion uses the node capacitances measured on the receiver. The bias resistors are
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

* kept share and node capacitances, from the receiver
save v(vdd) v(xrx.s2) v(xrx.r2) v(iph) v(xrx.xsampler.dref)
tran 0.1n 968.5n
let held2 = v(xrx.r2) - v(xrx.s2)
let diode = v(iph) - v(xrx.xsampler.dref)
meas tran before2 find held2 at=581.5n
meas tran lone2 find held2 at=645.5n
meas tran after2 find held2 at=773.5n
meas tran run2 find held2 at=965.5n
meas tran light_before find diode at=707.8n
meas tran light_after find diode at=709.9n
let dark2 = (before2 + after2)/2
* A long run of ones samples exactly its charge, which gives the node's capacitance;
* 10 fC on the photodiode node while channel 3 samples gives both nodes together.
let share = (lone2 - dark2)/(run2 - dark2)
let c_node_run = 28e-15/(run2 - dark2)
let c_both = -10e-15/(light_after - light_before)
let c_diode_run = c_both - c_node_run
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
meas ac gain find vd at=1k
set gain = "$&gain"
echo "preamp_gain = $&gain"

* integration time of the slicer
* the integration is taken to end when the outputs have fallen by 5% of the supply, where the
* cross-coupled pairs take over. A shorter window reads more noise.
tran 10p 7n
let half = v(vdd)[0]/2
let edge = 0.95*v(vdd)[0]
let out_cm = (v(xslicer.fallp) + v(xslicer.falln))/2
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
.endc
.end

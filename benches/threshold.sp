Fiemux threshold bench: bisection of every channel's threshold at the supply and temperature extremes

.include $ROOT/spice/channel.spice
.include $ROOT/benches/threshold_fixture.spice

rpwrdn 0 pwrdn 1k

* The receiver starts awake with an empty ring, so phase 0 starts at the first rising clock edge
* (2.05 ns at the mid crossing) and every select stays high until then. With pwrdn low the
* sampling array floats, so the operating point gets it at vreset. Channel 0's first window
* opens here at that edge, half a bit sooner than in the receiver, whose latch has not yet seen
* p7. The frame is dark and precedes the kernel's reference frame.
.param release=0.1n phase0=2.05n select_before={vdd}
.param trim_start=10n
.ic v(iph)=0.7 v(xsampler.dref)=0.7
.ic v(s0)=0.7 v(r0)=0.7 v(s1)=0.7 v(r1)=0.7 v(s2)=0.7 v(r2)=0.7 v(s3)=0.7 v(r3)=0.7 v(s4)=0.7 v(r4)=0.7 v(s5)=0.7 v(r5)=0.7 v(s6)=0.7 v(r6)=0.7 v(s7)=0.7 v(r7)=0.7

* phase timing at each extreme
* Delays and ramps of the phase generator's outputs were read from 300 ns whole-receiver
* transients at tt with the typical model sections, one at each extreme, by
* scripts/phase_timing.py (a delay from the clock source's mid crossing to the net's, a ramp
* as the 20-80% time over 0.6, each the mean over every edge from 66 ns on). The loop below
* sets vdd and temperature before each reset, and they pick the set.
.param temperature=27
.param low={vdd < 1.2} cold={temperature < 27}
* The trim transient at 1.2 V and 27 C takes the typical set of the array fixture, read at tt by
* the same script with word_clk counted in the ring.
.param trim_point={abs(vdd - 1.2) < 0.01}
.param select_rise={trim_point ? 184p : low ? (cold ? 234p : 229p) : (cold ? 149p : 157p)}
.param select_rise_ramp={trim_point ? 174p : low ? (cold ? 195p : 215p) : (cold ? 133p : 145p)}
.param select_fall={trim_point ? 284p : low ? (cold ? 363p : 358p) : (cold ? 230p : 244p)}
.param select_fall_ramp={trim_point ? 152p : low ? (cold ? 174p : 191p) : (cold ? 112p : 130p)}
.param ring_rise={trim_point ? 398p : low ? (cold ? 511p : 499p) : (cold ? 323p : 342p)}
.param ring_rise_ramp={trim_point ? 116p : low ? (cold ? 129p : 136p) : (cold ? 90p : 105p)}
.param ring_fall={trim_point ? 393p : low ? (cold ? 509p : 498p) : (cold ? 320p : 340p)}
.param ring_fall_ramp={trim_point ? 99p : low ? (cold ? 116p : 123p) : (cold ? 78p : 91p)}
.param word_rise={trim_point ? 398p : low ? (cold ? 529p : 519p) : (cold ? 334p : 356p)}
.param word_rise_ramp={trim_point ? 116p : low ? (cold ? 164p : 168p) : (cold ? 113p : 130p)}
.param word_fall={trim_point ? 393p : low ? (cold ? 525p : 515p) : (cold ? 331p : 353p)}
.param word_fall_ramp={trim_point ? 99p : low ? (cold ? 139p : 152p) : (cold ? 95p : 114p)}
.param strobe_rise={trim_point ? 482p : low ? (cold ? 600p : 597p) : (cold ? 391p : 417p)}
.param strobe_rise_ramp={trim_point ? 209p : low ? (cold ? 242p : 260p) : (cold ? 169p : 194p)}
.param strobe_fall={trim_point ? 472p : low ? (cold ? 593p : 592p) : (cold ? 383p : 411p)}
.param strobe_fall_ramp={trim_point ? 166p : low ? (cold ? 202p : 217p) : (cold ? 133p : 155p)}

* bisection controller (threshold_ctl.v) and trim logic, one Verilator model (threshold_cosim.v)
* tick leads each rising edge of the receiver's clock by 0.1 ns, so that each new charge ramps
* across its bit boundary
* It stays low through the trim transient, which keeps the controller in its dark reset state.
vtick tick 0 pulse(0 {trimmed*vdd} 1.895n 10p 10p 3.99n 8n)
asense [tick word_clk data7 data6 data5 data4 data3 data2 data1 data0] [tick_d word_d decision7 decision6 decision5 decision4 decision3 decision2 decision1 decision0] sense_bridge
* With a single threshold at vdd/2 one transient stopped on a time step too small while a
* slicer regenerated, and with hysteresis it ran through.
.model sense_bridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p)

* The controller sees word_clk and the decisions only as copies latched on the falling edge of
* tick, 0.1 ns before a strobe. A decision that reached d_cosim while its slicer was still
* regenerating stopped the transient on a time step too small.
ainvert tick_d tick_b tick_inverter
.model tick_inverter d_inverter(rise_delay=1p fall_delay=1p)
aword word_d tick_b null null word_q null hold
adecision7 decision7 tick_b null null decision_q7 null hold
adecision6 decision6 tick_b null null decision_q6 null hold
adecision5 decision5 tick_b null null decision_q5 null hold
adecision4 decision4 tick_b null null decision_q4 null hold
adecision3 decision3 tick_b null null decision_q3 null hold
adecision2 decision2 tick_b null null decision_q2 null hold
adecision1 decision1 tick_b null null decision_q1 null hold
adecision0 decision0 tick_b null null decision_q0 null hold
.model hold d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

acontrol [tick_d word_q decision_q7 decision_q6 decision_q5 decision_q4 decision_q3 decision_q2
+ decision_q1 decision_q0 trim_clk_in word_in rst_n_d pwrdn_d start_d data_in7 data_in6 data_in5 data_in4
+ data_in3 data_in2 data_in1 data_in0]
+ [charge9 charge8 charge7 charge6 charge5 charge4 charge3 charge2 charge1 charge0 done_d search_d
+ range_d7 range_d6 range_d5 range_d4 range_d3 range_d2 range_d1 range_d0 code_d47 code_d46 code_d45
+ code_d44 code_d43 code_d42 code_d41 code_d40 code_d39 code_d38 code_d37 code_d36 code_d35 code_d34
+ code_d33 code_d32 code_d31 code_d30 code_d29 code_d28 code_d27 code_d26 code_d25 code_d24 code_d23
+ code_d22 code_d21 code_d20 code_d19 code_d18 code_d17 code_d16 code_d15 code_d14 code_d13 code_d12
+ code_d11 code_d10 code_d9 code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0]
+ controller
.model controller d_cosim simulation="./threshold_cosim.so" delay=1p
alevel [charge9 charge8 charge7 charge6 charge5 charge4 charge3 charge2 charge1 charge0] [level9 level8 level7 level6 level5 level4 level3 level2 level1 level0] level_bridge
.model level_bridge dac_bridge(out_low=0 out_high=1 t_rise=200p t_fall=200p)

* light: 0.025 fC a code over the 8 ns bit, read back through vlight
blight lit 0 i=3.125n*(512*v(level9) + 256*v(level8) + 128*v(level7) + 64*v(level6) + 32*v(level5) + 16*v(level4) + 8*v(level3) + 4*v(level2) + 2*v(level1) + 1*v(level0))
vlight iph lit 0

btemp temp_c 0 v=temper

.control
* Icarus runs once a process, and this run needs five transients, so the controller and the trim
* logic run in Verilator
shell 'ngspice vlnggen $ROOT/benches/threshold_cosim.v $ROOT/benches/threshold_ctl.v $ROOT/benches/trim_sar_cosim.v $ROOT/rtl/trim_sar.sv > vlnggen.log 2>&1'

* Any XSPICE device cuts trtol to 1 for the whole circuit, which slows this transient several times.
* Keep the project's trtol (the default, 7) instead.
set xtrtol=7

* trim at 27 C and 1.2 V in the dark, once for the die
alterparam vdd = 1.2
alterparam temperature = 27
reset
option temp = 27
save vdd temp_c done trim_search dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47
* done rose 562 ns in on the threshold fixture at tt, after a wait of 8 clocks and six frames
tran 0.2n 600n
let last = length(time) - 1
let trim_vdd = v(vdd)[last]
let trim_temp = v(temp_c)[last]
let trim_done = v(done)[last] gt 0.5*trim_vdd
echo "trim_vdd_v = $&trim_vdd"
echo "trim_temp_c = $&trim_temp"
echo "trim_done = $&trim_done"
echo "vdd $&trim_vdd" > trim.txt
echo "temp $&trim_temp" >> trim.txt
echo "done $&trim_done" >> trim.txt
foreach k 0 1 2 3 4 5 6 7
  let code = 0
  let weight = 1
  foreach j 0 1 2 3 4 5
    let pin = 6*$k + $j
    set pin_name = dac_code{$&pin}
    let code = code + weight*(v($pin_name)[last] gt 0.5*trim_vdd)
    let weight = 2*weight
  end
  echo "code$k = $&code"
  echo "code$k $&code" >> trim.txt
  alterparam code{$k} = $&code
end
alterparam trimmed = 1

* Each transient starts from an operating point with pwrdn low. The sharing kernel comes from the
* responses to a dark frame and to 20 fC on channels 1 and 5 (equal channel gains assumed), and
* threshold_post.py turns each decision's input charges into sampled charge with it. The run ends
* one bit after word_clk has carried the decisions on the last frame of the search.
foreach supply 1.08 1.32
  foreach temperature -40 85
    alterparam vdd = $supply
    alterparam temperature = $temperature
    reset
    option temp = $temperature
    save vdd temp_c word_clk data0 data1 data2 data3 data4 data5 data6 data7 i(vlight)
    save trim_search dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47
    save xch0.outp xch0.outn xch1.outp xch1.outn xch2.outp xch2.outn xch3.outp xch3.outn xch4.outp xch4.outn xch5.outp xch5.outn xch6.outp xch6.outn xch7.outp xch7.outn
    * At 1.08 V and -40 C one mismatch sample stopped on a time step too small at 704 ns with a
    * 0.2 ns cap and ran through at 0.1 ns.
    let step_cap = 0.2e-9 - 0.1e-9*(($supply lt 1.2) and ($temperature lt 0))
    tran $&step_cap 830n
    meas tran supply_v find v(vdd) at=100n
    meas tran temp_run find v(temp_c) at=100n
    foreach pin trim_search dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47
      let low = vecmin(v($pin))
      let high = vecmax(v($pin))
      echo "{$supply}_{$temperature} $&supply_v $pin $&low $&high" >> held.txt
    end

    * linearize pads a stopped transient with zeros, so a short one writes no file
    let run_end = time[length(time) - 1]
    if run_end < 8.299e-7
      echo threshold transient at $supply V and $temperature C stopped at $&run_end s
    else
      let light_charge = integ(i(vlight))
      linearize vdd temp_c word_clk data0 data1 data2 data3 data4 data5 data6 data7 xch0.outp xch0.outn xch1.outp xch1.outn xch2.outp xch2.outn xch3.outp xch3.outn xch4.outp xch4.outn xch5.outp xch5.outn xch6.outp xch6.outn xch7.outp xch7.outn light_charge
      set wr_singlescale
      set wr_vecnames
      wrdata threshold_{$supply}_{$temperature}.txt vdd temp_c word_clk data0 data1 data2 data3 data4 data5 data6 data7 xch0.outp xch0.outn xch1.outp xch1.outn xch2.outp xch2.outn xch3.outp xch3.outn xch4.outp xch4.outn xch5.outp xch5.outn xch6.outp xch6.outn xch7.outp xch7.outn light_charge
    end
  end
end
rusage all
.endc

.end

Fiemux threshold bench: bisection of every channel's threshold at the supply and temperature extremes

.include $ROOT/spice/channel.spice
.include $ROOT/spice/fiemux.spice
.include $ROOT/benches/receiver_fixture.spice

rpwrdn 0 pwrdn 1k

* With pwrdn low the ring latches and the sampling array float, so the operating point gets an
* empty ring (phase 0 starts at the first clock edge) and the array at vreset.
.ic v(xdut.xphases.p0)=0 v(xdut.xphases.p1)=0 v(xdut.xphases.p2)=0 v(xdut.xphases.p3)=0 v(xdut.xphases.p4)=0 v(xdut.xphases.p5)=0 v(word_clk)=0 v(xdut.xphases.p7)=0
.ic v(iph)=0.7 v(xdut.xsampler.dref)=0.7
.ic v(xdut.s0)=0.7 v(xdut.r0)=0.7 v(xdut.s1)=0.7 v(xdut.r1)=0.7 v(xdut.s2)=0.7 v(xdut.r2)=0.7 v(xdut.s3)=0.7 v(xdut.r3)=0.7 v(xdut.s4)=0.7 v(xdut.r4)=0.7 v(xdut.s5)=0.7 v(xdut.r5)=0.7 v(xdut.s6)=0.7 v(xdut.r6)=0.7 v(xdut.s7)=0.7 v(xdut.r7)=0.7

* bisection controller (threshold_ctl.v through Verilator)
* tick leads the clock by 0.1 ns, so that each new charge ramps across its bit boundary
vtick tick 0 pulse(0 {vdd} 1.895n 10p 10p 3.99n 8n)
asense [tick word_clk data7 data6 data5 data4 data3 data2 data1 data0] [tick_d word_d decision7 decision6 decision5 decision4 decision3 decision2 decision1 decision0] sense_bridge
.model sense_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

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

acontrol [tick_d word_q decision_q7 decision_q6 decision_q5 decision_q4 decision_q3 decision_q2 decision_q1 decision_q0] [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] controller
.model controller d_cosim simulation="./threshold_ctl.so" delay=1p
alevel [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] [level9 level8 level7 level6 level5 level4 level3 level2 level1 level0] level_bridge
.model level_bridge dac_bridge(out_low=0 out_high=1 t_rise=200p t_fall=200p)

* light: 0.025 fC a code over the 8 ns bit, read back through vlight
blight lit 0 i=3.125n*(512*v(level9) + 256*v(level8) + 128*v(level7) + 64*v(level6) + 32*v(level5) + 16*v(level4) + 8*v(level3) + 4*v(level2) + 2*v(level1) + 1*v(level0))
vlight iph lit 0

btemp temp_c 0 v=temper

.control
* Icarus runs once a process, and this run needs four transients, so the controller runs in Verilator
shell 'ngspice vlnggen $ROOT/benches/threshold_ctl.v > vlnggen.log 2>&1'

* Any XSPICE device cuts trtol to 1 for the whole circuit, which slows this transient several times.
* Keep the project's trtol (the default, 7) instead.
set xtrtol=7

* Each transient starts from an operating point with pwrdn low. The sharing kernel comes from the
* responses to a dark frame and to 20 fC on channels 1 and 5 (equal channel gains assumed), and
* threshold_post.py turns each decision's input charges into sampled charge with it. The run ends
* one bit after word_clk has carried the decisions on the last frame of the search, so that a ring
* that leaves the operating point a bit late still delivers them (at 85 C it starts a bit early).
foreach supply 1.08 1.32
  foreach temperature -40 85
    alterparam vdd = $supply
    reset
    option temp = $temperature
    save vdd temp_c word_clk data0 data1 data2 data3 data4 data5 data6 data7 i(vlight)
    save xdut.xch0.outp xdut.xch0.outn xdut.xch1.outp xdut.xch1.outn xdut.xch2.outp xdut.xch2.outn xdut.xch3.outp xdut.xch3.outn xdut.xch4.outp xdut.xch4.outn xdut.xch5.outp xdut.xch5.outn xdut.xch6.outp xdut.xch6.outn xdut.xch7.outp xdut.xch7.outn
    tran 0.2n 830n
    meas tran supply_v find v(vdd) at=100n
    meas tran temp_run find v(temp_c) at=100n

    * linearize pads a stopped transient with zeros, so a short one writes no file
    let run_end = time[length(time) - 1]
    if run_end < 8.299e-7
      echo threshold transient at $supply V and $temperature C stopped at $&run_end s
    else
      let light_charge = integ(i(vlight))
      linearize vdd temp_c word_clk data0 data1 data2 data3 data4 data5 data6 data7 xdut.xch0.outp xdut.xch0.outn xdut.xch1.outp xdut.xch1.outn xdut.xch2.outp xdut.xch2.outn xdut.xch3.outp xdut.xch3.outn xdut.xch4.outp xdut.xch4.outn xdut.xch5.outp xdut.xch5.outn xdut.xch6.outp xdut.xch6.outn xdut.xch7.outp xdut.xch7.outn light_charge
      set wr_singlescale
      set wr_vecnames
      wrdata threshold_{$supply}_{$temperature}.txt vdd temp_c word_clk data0 data1 data2 data3 data4 data5 data6 data7 xdut.xch0.outp xdut.xch0.outn xdut.xch1.outp xdut.xch1.outn xdut.xch2.outp xdut.xch2.outn xdut.xch3.outp xdut.xch3.outn xdut.xch4.outp xdut.xch4.outn xdut.xch5.outp xdut.xch5.outn xdut.xch6.outp xdut.xch6.outn xdut.xch7.outp xdut.xch7.outn light_charge
    end
  end
end
.endc

.end

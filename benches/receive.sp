Fiemux receive bench: power-down, release and PRBS-7 at 24 and 28 fC a bit

.include $ROOT/spice/channel.spice
.include $ROOT/spice/fiemux.spice
.include $ROOT/benches/receiver_fixture.spice
.include $ROOT/benches/trim_loop.spice
.include $ROOT/benches/receive_light.spice

* Both transients start from an operating point in power-down, because the awake one failed to
* converge at ss. The trim transient releases power-down at 14 ns and the trim logic's reset
* at 400 ns, once the bias and vreset have settled, and stays dark. The corner's transient
* releases power-down at 102 ns, on a falling clock edge.
.param light_gain={trimmed*1e-6}
.param release={trimmed ? 102n : 14n} trim_start=400n
vpwrdn pwrdn_source 0 pwl(0 {vdd} {release} {vdd} {release + 0.1n} 0)
rpwrdn pwrdn_source pwrdn 1k

* trim logic, built in the run folder by ngspice vlnggen before the first transient
atrim [trim_clk_in word_in rst_n_d pwrdn_d start_d data_in7 data_in6 data_in5 data_in4 data_in3 data_in2
+ data_in1 data_in0]
+ [done_d search_d range_d7 range_d6 range_d5 range_d4 range_d3 range_d2 range_d1 range_d0 code_d47
+ code_d46 code_d45 code_d44 code_d43 code_d42 code_d41 code_d40 code_d39 code_d38 code_d37 code_d36
+ code_d35 code_d34 code_d33 code_d32 code_d31 code_d30 code_d29 code_d28 code_d27 code_d26 code_d25
+ code_d24 code_d23 code_d22 code_d21 code_d20 code_d19 code_d18 code_d17 code_d16 code_d15 code_d14
+ code_d13 code_d12 code_d11 code_d10 code_d9 code_d8 code_d7 code_d6 code_d5 code_d4 code_d3
+ code_d2 code_d1 code_d0] trim_logic
.model trim_logic d_cosim simulation="./trim_sar_cosim.so" delay=10p

btemp temp_c 0 v=temper

* Sparse 1.3 spent 30% of a run at ss_cold factoring the matrix. KLU gives the same figures.
.option klu

* The operating point otherwise finds the slicer latches' balanced solution, and power-down, where
* no strobe comes, holds it, so each latch is set to a rail as after any decision.
.ic v(data0)=0 v(xdut.xch0.xslice.qb)={vdd} v(data1)=0 v(xdut.xch1.xslice.qb)={vdd} v(data2)=0 v(xdut.xch2.xslice.qb)={vdd} v(data3)=0 v(xdut.xch3.xslice.qb)={vdd} v(data4)=0 v(xdut.xch4.xslice.qb)={vdd} v(data5)=0 v(xdut.xch5.xslice.qb)={vdd} v(data6)=0 v(xdut.xch6.xslice.qb)={vdd} v(data7)=0 v(xdut.xch7.xslice.qb)={vdd}

* supply charge in power-down, integrated by the simulator's own rule, so that the current spikes
* of the clock edges cancel as they do in the circuit (an average over the time points did not at
* a 1 ns step); 1 pF gives 1 mV a femtocoulomb, and 1 GOhm gives the node a dc path
bcharge 0 supply_charge i = (time > 10n && time < 101n) ? -i(vsupply) : 0
ccharge supply_charge 0 1p
rcharge supply_charge 0 1g

.control
* the corner, before the trim transient moves supply and temperature
set corner_temp = $temp
let corner_vdd = @vsupply[dc]

shell 'ngspice vlnggen $ROOT/benches/trim_sar_cosim.v $ROOT/rtl/trim_sar.sv > trim_vlnggen.log 2>&1'

* Any XSPICE device cuts trtol to 1 for the whole circuit. Keep the default, 7.
set xtrtol=7

* trim at 27 C and 1.2 V in the dark
alterparam vdd = 1.2
reset
option temp = 27
save vdd temp_c done trim_search dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47
* done rose at 963 ns at ss_hot and ss_cold, 563 ns after the trim logic's reset
tran 0.2n 1000n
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

* the corner, with the codes from sources
alterparam trimmed = 1
alterparam vdd = $&corner_vdd
reset
option temp = $corner_temp
save data0 data1 data2 data3 data4 data5 data6 data7 word_clk
save xdut.xch0.outp xdut.xch0.outn xdut.xch1.outp xdut.xch1.outn xdut.xch2.outp xdut.xch2.outn xdut.xch3.outp xdut.xch3.outn xdut.xch4.outp xdut.xch4.outn xdut.xch5.outp xdut.xch5.outn xdut.xch6.outp xdut.xch6.outn xdut.xch7.outp xdut.xch7.outn
save vdd temp_c i(vsupply) supply_charge xdut.s0 xdut.r0 trim_search dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47
tran 0.2n 3232n

* power-down current with the clock running, and power over the counted bits (1106 to 3138 ns)
let supply_power = -v(vdd)*i(vsupply)
meas tran charge_start find v(supply_charge) at=20n
meas tran charge_end find v(supply_charge) at=100n
meas tran receive_w avg supply_power from=1106n to=3138n
meas tran supply_v avg v(vdd) from=1106n to=3138n
meas tran temp_run find v(temp_c) at=1106n
let powerdown_ua = (charge_end - charge_start)*1e-12/80e-9*1e6
let power_mw = receive_w*1e3
echo "powerdown_ua = $&powerdown_ua"
echo "power_mw = $&power_mw"
echo "vdd = $&supply_v"
echo "temp = $&temp_run"

* every code pin over the corner's transient
foreach pin trim_search dac_code0 dac_code1 dac_code2 dac_code3 dac_code4 dac_code5 dac_code6 dac_code7 dac_code8 dac_code9 dac_code10 dac_code11 dac_code12 dac_code13 dac_code14 dac_code15 dac_code16 dac_code17 dac_code18 dac_code19 dac_code20 dac_code21 dac_code22 dac_code23 dac_code24 dac_code25 dac_code26 dac_code27 dac_code28 dac_code29 dac_code30 dac_code31 dac_code32 dac_code33 dac_code34 dac_code35 dac_code36 dac_code37 dac_code38 dac_code39 dac_code40 dac_code41 dac_code42 dac_code43 dac_code44 dac_code45 dac_code46 dac_code47
  let low = vecmin(v($pin))
  let high = vecmax(v($pin))
  echo "receive $&supply_v $pin $&low $&high" >> held.txt
end

* decisions and preamplifier outputs for receive_post.py, on the 0.2 ns grid
linearize vdd xdut.s0 xdut.r0 data0 data1 data2 data3 data4 data5 data6 data7 word_clk xdut.xch0.outp xdut.xch0.outn xdut.xch1.outp xdut.xch1.outn xdut.xch2.outp xdut.xch2.outn xdut.xch3.outp xdut.xch3.outn xdut.xch4.outp xdut.xch4.outn xdut.xch5.outp xdut.xch5.outn xdut.xch6.outp xdut.xch6.outn xdut.xch7.outp xdut.xch7.outn
set wr_singlescale
set wr_vecnames
wrdata receive.txt vdd xdut.s0 xdut.r0 data0 data1 data2 data3 data4 data5 data6 data7 word_clk xdut.xch0.outp xdut.xch0.outn xdut.xch1.outp xdut.xch1.outn xdut.xch2.outp xdut.xch2.outn xdut.xch3.outp xdut.xch3.outn xdut.xch4.outp xdut.xch4.outn xdut.xch5.outp xdut.xch5.outn xdut.xch6.outp xdut.xch6.outn xdut.xch7.outp xdut.xch7.outn
.endc

.end

Fiemux receive bench: power-down, release and PRBS-7 at 24 and 28 fC a bit

.include $ROOT/spice/channel.spice
.include $ROOT/spice/fiemux.spice
.include $ROOT/benches/receiver_fixture.spice
.include $ROOT/benches/receive_light.spice

* release at 102 ns, on a falling clock edge
vpwrdn pwrdn_source 0 pwl(0 {vdd} 102n {vdd} 102.1n 0)
rpwrdn pwrdn_source pwrdn 1k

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
save data0 data1 data2 data3 data4 data5 data6 data7 word_clk
save xdut.xch0.outp xdut.xch0.outn xdut.xch1.outp xdut.xch1.outn xdut.xch2.outp xdut.xch2.outn xdut.xch3.outp xdut.xch3.outn xdut.xch4.outp xdut.xch4.outn xdut.xch5.outp xdut.xch5.outn xdut.xch6.outp xdut.xch6.outn xdut.xch7.outp xdut.xch7.outn
save vdd temp_c i(vsupply) supply_charge xdut.s0 xdut.r0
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

* decisions and preamplifier outputs for receive_post.py, on the 0.2 ns grid
linearize vdd xdut.s0 xdut.r0 data0 data1 data2 data3 data4 data5 data6 data7 word_clk xdut.xch0.outp xdut.xch0.outn xdut.xch1.outp xdut.xch1.outn xdut.xch2.outp xdut.xch2.outn xdut.xch3.outp xdut.xch3.outn xdut.xch4.outp xdut.xch4.outn xdut.xch5.outp xdut.xch5.outn xdut.xch6.outp xdut.xch6.outn xdut.xch7.outp xdut.xch7.outn
set wr_singlescale
set wr_vecnames
wrdata receive.txt vdd xdut.s0 xdut.r0 data0 data1 data2 data3 data4 data5 data6 data7 word_clk xdut.xch0.outp xdut.xch0.outn xdut.xch1.outp xdut.xch1.outn xdut.xch2.outp xdut.xch2.outn xdut.xch3.outp xdut.xch3.outn xdut.xch4.outp xdut.xch4.outn xdut.xch5.outp xdut.xch5.outn xdut.xch6.outp xdut.xch6.outn xdut.xch7.outp xdut.xch7.outn
.endc

.end

# Fiemux

Fiemux is a 125 Mb/s charge-demultiplexing optical burst receiver macro for IHP SG13G2, designed
at transistor level in SPICE. It takes 24 to 28 fC per 8 ns bit from an on-chip PIN photodiode of
1 pF and delivers eight decisions every 64 ns, for a duty-cycled sensor chip that wakes for
optical bursts. Eight clock phases steer each bit of photocurrent onto its own pair of 4 pF
sampling capacitors. The channel that took the bit holds it for six bit periods while a
two-stage preamplifier and a StrongARM slicer decide, and resets it in the eighth, so every
analog block works at one eighth of the bit rate.

```
            +----------------------------- bias ------------------------------+
            |  beta multiplier, start-up, pwrdn, ibias_trim -> vbn, vstep, vreset |
            +-------------------------------------------------------------------+
 iph -+-- sampler (8 x 2 x 4 pF, pseudo-differential) --> preamp x8 --> slicer x8 --> data[7:0]
 1 pF |     ^ switch drives, clamp      ^ trimdac x8 (dac_code, trim_search)   ^ strobes
 clk ---> phases: clock gate, one-hot ring, release hold, drives, DAC steps --> word_clk, trim_clk
 pwrdn -> bias, phases
```

## Results

Every figure below is from a schematic simulation (`signoff sim signoff/fiemux.toml BENCH --corner
CORNER`, netlists with estimated wire loads) of one bench at one corner, made while this commit
was prepared. The bias, preamp, vstep and slicer benches contain no block that changed since.
The others ran on receivers that differ from this one as the notes say. Nothing is extracted yet, and the Python model is not built. The trim logic
is not built either, so every bench applies the code that an ideal channel trims to (37) on every
channel, and the receive bench does not trim.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| receive_typical, prbs_errors: bit errors at 24 and 28 fC | 0 | 0 (a) | 0 (a) | not ended (a) | 0 (a) | receive |
| wake_time (ns) | 1000 | 20 (a) | 76 (a) | not ended (a) | 60 (a) | receive |
| receive_power (mW) | 2.4 at tt | 2.159 (a) | 1.645 (a) | | 2.841 (a) | receive |
| powerdown_current (uA) | 2 at tt | 0.351 (a) | 0.930 (a) | | 0.152 (a) | receive |
| decision-point signal at 24 fC (mV) | | 30.32 (a) | 26.27 (a) | not ended (a) | 33.00 (a) | receive |
| bias_startup (ns) | 500 | 178 | 296 | 296 | 231 | bias |
| vreset_restore (ns) | 400 | 316 | 378 | 246 | 247 | bias |
| bias_supply (uA) | 200 at tt | 180 | | | | bias |
| preamp_headroom (V) | 0.3 min | 0.373 | 0.400 | 0.400 | 0.346 | preamp |
| preamp_gain_drift (%) | 5 | 2.96 | 2.56 | 2.56 | 3.32 | preamp |
| preamp_settling (ns) | 40 | 25.6 | 34.4 | 25.3 | 17.8 | preamp |
| vstep_drift (%) | 0.35 | 0.245 | 0.771 (unmet) | 0.771 (unmet) | 0.298 | vstep |
| vstep_loaded (V) | 0.219 to 0.242 at tt | 0.2303 | | | | vstep |
| sampler_kept_share | 0.755 min | 0.7732 (b) | 0.7682 (b) | 0.7683 (b) | 0.7682 (b) | sampler |
| sampler_residue (%) | 0.1 | 0.180 (b, unmet) | 0.541 (b, unmet) | 0.343 (b, unmet) | -0.113 (b, unmet) | sampler |
| powerdown_light_oxide (V) | 1.32 | 1.200 (b) | 1.080 (b) | 1.080 (b) | 1.320 (b) | pdlight |
| dac_step_sign | 1 min | 1 (b) | 1 (b) | 1 (b) | 1 (b) | trimdac |
| dac_settling (ns) | 1 | 0.340 (b) | 0.546 (b) | 0.529 (b) | 1.287 (b, unmet) | trimdac |
| dac_diode_charge (fC) | 0.05 | 0.107 (b, unmet) | 0.110 (b, unmet) | 0.103 (b, unmet) | 0.108 (b, unmet) | trimdac |
| slicer_resolution (ns) | 2 | not run | 1.676 | not run | 0.739 | slicer |
| noise, input-referred (fC rms) | 0.8, stretch 0.6 | 0.399 (d) | 0.464 (d) | 0.373 (d) | 0.337 (d) | noise |

(a) From the whole `signoff run` of commit 994a0bc. At ss_cold the run had not ended when this
table was written.
(b) From the block benches on the array fixture (benches/array_fixture.spice), with the
preamplifier as it was before its input pair was neutralised (Gate-drain feedback onto the held
input, in the design failures).
(d) An estimate from .noise plus kT/C, referred to the input by the kept share of a transient of
the sampling array behind its own bias and switch drives (Cost of the noise bench, in the design
failures), with the preamplifier before its neutralisation.

| noise bench | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| kept share | 0.7737 | 0.7691 | 0.7690 | 0.7692 |
| sampling node (pF) | 4.724 | 5.107 | 5.128 | 4.350 |
| diode node (pF) | 1.160 | 1.146 | 1.155 | 1.166 |
| preamplifier gain | 10.33 | 9.80 | 9.90 | 10.36 |
| preamplifier noise at its input (uV rms) | 44.4 | 47.9 | 38.6 | 40.3 |
| slicer noise at its input (mV rms) | 0.144 | 0.167 | 0.120 | 0.118 |
| kT/C, sampled (fC rms) | 0.216 | 0.244 | 0.198 | 0.184 |
| preamplifier, sampled (fC rms) | 0.210 | 0.245 | 0.198 | 0.175 |
| slicer, sampled (fC rms) | 0.066 | 0.087 | 0.062 | 0.050 |
| total, sampled (fC rms) | 0.308 | 0.357 | 0.287 | 0.259 |
| total, input-referred (fC rms) | 0.399 | 0.464 | 0.373 | 0.337 |
| CPU minutes | 3.5 | 3.1 | 3.7 | 3.8 |

The rows not shown were not run at this commit. `signoff run` runs every row at every corner,
and the rows that are not met stand in signoff/pending with their figures.

The receiver has 1097 transistors (`make netlist`). At tt the decisions, the preamplifier output
and the sampling capacitors of channel 0 look as below (doc/receive_tt.png, made by `make
receive` and `make plot`; this one is from a receive run at tt of the receiver of commit 4a2cd66,
which is the receiver of this commit).

![receive at tt](doc/receive_tt.png)

## Blocks

| block | netlist | content |
|---|---|---|
| bias | spice/bias.spice | beta-multiplier reference with start-up, power-down and 3-bit trim, giving vbn for the preamplifier tails, vstep for the trim DACs and vreset from a PMOS follower |
| sampler | spice/sampler.spice | signal and reference 4 pF cap_cmim of eight channels with PMOS sampling and reset switches, a 1 pF dummy diode and the power-down clamps |
| preamp | spice/preamp.spice | two rsil-loaded NMOS pairs, gain about 10 |
| slicer | spice/slicer.spice | StrongARM with a NAND set-reset latch |
| trimdac | spice/trimdac.spice | 6-bit complementary capacitive DAC with twelve fixed units and a half-code unit |
| phases | spice/phases.spice | sg13g2_stdcell clock gate, one-hot ring, release counter, switch drives, DAC steps and strobes |
| channel, fiemux | spice/channel.spice, spice/fiemux.spice | the levels above, with estimated wire loads |

Device sizes come from the gm/ID tables in gmid/tables, which `make tables` rebuilds from the
kit's models (gmid/sweep.sp and gmid/make_tables.py). The datasheet is doc/datasheet.rst, the
design review doc/design_review.rst and the design failures met so far doc/failures.rst.

## Use

| command | what it does |
|---|---|
| `make setup` | installs what the project uses (ngspice, Icarus Verilog, Verilator, numpy, pytest, matplotlib) |
| `make test` | pytest, then `signoff run` on each configuration in signoff/; CI runs this |
| `make receive` | the receive bench at tt, with its figures |
| `make netlist` | transistor counts and nets with a single connection |
| `make tables` | rebuilds the gm/ID tables |

The project needs `signoff`, the sign-off command installed on the design machines, and the
IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run signoff/fiemux.toml` runs every bench of the
configuration at its corners and holds each figure to its limit. Only its last line, SIGNOFF
PASS, is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending,
which `make test` prints before the run.

## Simulation cost

Each full-receiver transient is the cost of a landing. A profile of 400 ns of the receive bench
at tt took 4223 time points and 17392 Newton iterations of 15.5 ms each, 84% of it in device
evaluation, so the cost follows the transistor count times the number of edges, and the step cap
hardly matters. The figures below are CPU time of single runs on the 8-core design machine with
five to eight other runs going, with the design before its phase ring took trim_clk (1095
transistors).

| run | CPU minutes | CPU s per simulated ns |
|---|---|---|
| receive at tt, 3232 ns, step cap 0.2 ns, default tolerances | 49.9 | 0.93 |
| the same, step cap 1 ns | 49.7 | 0.92 |
| the same, 1 ns, klu and trtol=20 | 33.6 | 0.62 |
| the same, 1 ns, trtol=20 and abstol=1e-10 | 37.2 | 0.69 |

The looser settings gave the same bit errors and a decision-point signal 0.2% apart at tt, but
trtol=20 stopped on a time step too small at ss_cold and with the trapezoidal rule, so the
benches keep the default tolerances and a 0.2 ns cap (doc/failures.rst). The `minutes` of each
bench in signoff/fiemux.toml are set above these runs, with room for a machine whose every core
is busy: receive 100, threshold 120 (four transients of 830 ns, 67 wall minutes a sample with
six to nine runs on eight cores), vstep 20 (7 to 12), sampler
12 (3.7 to 5.3), noise 10 (3.1 to 3.8), slicer 10 (about 1.5 a sample), trimdac 5 (about 1.6),
bias and preamp 5 (under 1) and pdlight 2 (0.3).

The whole `signoff run` of this commit had not been timed when this table was written.

That is over the 200 CPU minutes that a 2-core machine can spend inside the CI limit. The
threshold bench's four samples (62 CPU minutes each, down from about 75 for transients of
1160 ns) and the four receive runs (about 50 each) are most of it.

The sampler, trimdac and pdlight benches run on an array fixture (benches/array_fixture.spice) of
467 transistors. It holds the bias block, the sampling array, eight trim DACs and
preamplifiers with the receiver's wire loads, and the last gates of the phase generator (nand2_2
and inv_16 for the switches, nor3_1 and inv_2 for the DAC steps). The selects, ring outputs and
strobes that feed those gates come from sources whose delays and ramps were read from 300 ns
whole-receiver transients at each corner. The fixture's switch and DAC edges land within 15 ps of
the receiver's at tt and ff_cold and within 31 ps at ss_cold. The benches start with the bias
awake and every switch closed through the selects, so they skip the wake and the operating point
is still defined. At tt they agree with the whole receiver within 2% on the kept share (0.7732
against 0.7737), the residue (0.180% against 0.177%), the DAC settling (0.340 against 0.341 ns)
and the diode charge (0.107 against 0.107 fC), and the oxide reads 1.200 V in both. At ss_cold
the four figures agree within 4% (the residue reads 0.343% against 0.357%), and at ff_cold the
settling reads 1.287 against 1.278 ns. The residue
is about 10 uV on a 5.9 mV sample, so a drift of the dark frames moves it. With two frames left
to settle it read 0.190%, and the sampler bench leaves four.

Each bench's step cap was checked against a cap four times smaller at tt.

| bench | cap | figure | at the cap | at a quarter of it |
|---|---|---|---|---|
| sampler (two settling frames) | 0.5 ns | kept share, residue | 0.7730, 0.1896% | 0.7728, 0.1934% |
| trimdac | 0.1 ns | settling, diode charge | 0.340 ns, 0.1070 fC | 0.349 ns, 0.1074 fC |
| pdlight | 0.5 ns | oxide | 1.200 V | 1.200 V |

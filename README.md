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
 1 pF |     ^ switch drives               ^ trimdac x8 (dac_code, trim_search)   ^ strobes
 clk ---> phases: clock gate, one-hot ring, drives, DAC steps --> word_clk, trim_clk
 pwrdn -> bias, phases            trim_sar (SystemVerilog, on trim_clk) reads data, drives dac_code
```

## Results

Every figure below but those marked (e) comes from one whole `signoff run` of commit fb8717e
(schematic simulation, netlists with estimated wire loads), made with `.ci/run` in a fresh clone
with an empty HOME on the 8-core design machine. The commits after it change documents and tests,
add the trimcharge bench, and change the trim DAC, whose half-code unit moved to the signal side
and whose units became separate instances. After that change `signoff sim` at tt (commit 6224df0,
schematic) read a DAC settling of 0.4126 ns and a diode charge of 0.1071 fC (trimdac bench), and a
kept share of 0.7733 and a residue of 0.0333% (sampler bench). Nothing is extracted yet, and the
Python model is not built. The trim logic is not built either, so every bench applies the code that
an ideal channel trims to (37) on every channel, and the receive bench does not trim. The verdict
was SIGNOFF OPEN: 23 of 36 items passed, and every row that failed stands in signoff/pending.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| receive_typical, prbs_errors: bit errors at 24 and 28 fC | 0 | 0 | 0 | 0 | 0 | receive |
| wake_time (ns) | 1000 | 20 | 68 | 100 | 60 | receive |
| receive_power (mW) | 2.4 at tt | 2.159 | 1.645 | 1.574 | 2.841 | receive |
| powerdown_current (uA) | 2 at tt | 0.351 (a) | 0.930 (a) | 0.006 (a) | 0.152 (a) | receive |
| decision-point signal at 24 fC (mV) | | 30.77 | 26.67 | 27.28 | 33.43 | receive |
| noise, input-referred (fC rms) | 0.8, stretch 0.6 | 0.394 (b) | 0.459 (b) | 0.369 (b) | 0.333 (b) | noise |
| threshold_error (fC), 4 samples at tt | 1.5 | 4.23, none, none, 5.91 (unmet, untrimmed) (d) | | | | threshold |
| bias_startup (ns) | 500 | 178 | 296 | 296 | 231 | bias |
| bias_wake (ns) | 400 | 269 | 296 | 317 | 248 | bias |
| vreset_restore (ns) | 400 | 316 | 378 | 246 | 247 | bias |
| vreset_level (V) | 0.62 to 0.8 | 0.699 | 0.718 | 0.776 | 0.693 | bias |
| bias_supply (uA) | 200 at tt | 180 | 153 | 150 | 215 | bias |
| preamp_headroom (V) | 0.3 min | 0.373 | 0.400 | 0.400 | 0.346 | preamp |
| preamp_gain_drift (%) | 5 | 2.96 | 2.56 | 2.56 | 3.32 | preamp |
| preamp_settling (ns) | 40 | 25.9 | 34.9 | 25.6 | 17.9 | preamp |
| vstep_drift (%) | 0.35 | 0.244 | 0.770 (unmet) | 0.770 (unmet) | 0.298 | vstep |
| vstep_loaded (V) | 0.219 to 0.242 at tt | 0.2303 | 0.2172 | 0.2160 | 0.2437 | vstep |
| sampler_kept_share | 0.755 min | 0.7732 (c) | 0.7707 (c) | 0.7684 (c) | 0.7664 (c) | sampler |
| sampler_residue (%) | 0.1 | 0.033 (c) | 0.111 (c, unmet) | 0.120 (c, unmet) | 0.175 (c, unmet) | sampler |
| dac_step_sign | 1 min | 1 (c) | 1 (c) | 1 (c) | 1 (c) | trimdac |
| dac_settling (ns) | 1 | 0.415 (c) | 0.641 (c) | 0.626 (c) | 0.282 (c) | trimdac |
| dac_diode_charge (fC) | 0.05 | 0.107 (c, unmet) | 0.104 (c, unmet) | 0.103 (c, unmet) | 0.110 (c, unmet) | trimdac |
| dac_search_shift (codes) | -0.55 to -0.45 | -0.500 (e) | -0.500 (e) | -0.500 (e) | -0.500 (e) | trimcharge |
| dac_step_mismatch (fC rms, 30 samples) | 0.15 at tt | 0.045 (e) | 0.049 (e) | 0.049 (e) | 0.041 (e) | trimcharge |
| powerdown_light_oxide (V) | 1.32 | 1.200 (c) | 1.080 (c) | 1.080 (c) | 1.320 (c) | pdlight |
| slicer_resolution (ns) | 2 | 1.080 | 1.676 | 1.514 | 0.738 | slicer |
| slicer_offset (mV rms, 30 samples) | 3 at tt | 2.25 | | | | slicer |
| input_offset (mV rms, 30 samples) | 1.1 at tt | 0.646 | | | | slicer |

Rows that the specification states at tt alone were still run at every corner, and their other
corners are shown for reference.
(a) Supply charge in power-down with the clock running, with every slicer latch set to a rail at
the start (Slicer latches balanced through power-down, in the design failures).
(b) An estimate from .noise plus kT/C, referred to the input by the kept share of a transient of
the sampling array behind its own bias and switch drives (Cost of the noise bench, in the design
failures).
(c) From the block benches on the array fixture (benches/array_fixture.spice).
(d) From the threshold bench on the threshold fixture (benches/threshold_fixture.spice). Samples
2 and 3 give no figure, because one channel decided only ones down to the bottom of the search
(5.19 fC in sample 2, 5.74 fC in sample 3). On the whole receiver the whole run of 9789a16 read
4.65 to 5.86 fC. A mismatch sample on the fixture is a different die from the same sample on the
receiver, because the draws follow the netlist's order.
(e) Not from the whole run: `signoff sim` of the trimcharge bench at each corner on commit
8c98982 (schematic), one trim DAC with both inputs held at 0.7 V and vstep ideal at 0.2306 V.
The shift is the change of the balance point while trim_search is high, in steps of d0, and the
sigma is that of the charge step from code 25 to code 37.

The noise bench's contributions, from runs of its own at each corner with the preamplifier
before its neutralisation (0.399 fC at tt then, against 0.394 fC in the whole run):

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

The receiver has 1097 transistors (`make netlist`). At tt the decisions, the preamplifier output
and the sampling capacitors of channel 0 look as below (doc/receive_tt.png, made by `make
receive` and `make plot`; this one is from a receive run at tt of the receiver of commit 4a2cd66,
which is the receiver of this commit).

![receive at tt](doc/receive_tt.png)

## Blocks

| block | netlist | content |
|---|---|---|
| bias | spice/bias.spice | beta-multiplier reference with start-up, power-down and 3-bit trim, giving vbn for the preamplifier tails, vstep for the trim DACs and vreset from a PMOS follower |
| sampler | spice/sampler.spice | signal and reference 4 pF cap_cmim of eight channels with PMOS sampling and reset switches, and a 1 pF dummy diode |
| preamp | spice/preamp.spice | two rsil-loaded NMOS pairs, gain about 10, the first pair neutralised by cross-coupled cap_cmim |
| slicer | spice/slicer.spice | StrongARM with a NAND set-reset latch |
| trimdac | spice/trimdac.spice | 6-bit complementary capacitive DAC with twelve fixed units and a half-code unit on the signal side, every unit its own instance |
| phases | spice/phases.spice | sg13g2_stdcell clock gate, one-hot ring, switch drives, DAC steps and strobes |
| channel, fiemux | spice/channel.spice, spice/fiemux.spice | the levels above, with estimated wire loads |
| trim_sar | rtl/trim_sar.sv | successive-approximation trim of the eight channels' codes, on trim_clk behind its own clock gate |

Device sizes come from the gm/ID tables in gmid/tables, which `make tables` rebuilds from the
kit's models (gmid/sweep.sp and gmid/make_tables.py). The datasheet is doc/datasheet.rst, the
design review doc/design_review.rst, the design failures met so far doc/failures.rst, and the
block benches and receive runs at crossed corners doc/crossed_corners.rst.

## Use

| command | what it does |
|---|---|
| `make setup` | installs what the project uses (ngspice, Icarus Verilog, Verilator, numpy, pytest, matplotlib, gdstk) |
| `make test` | pytest, the sampler layout, then `signoff run` on each configuration in signoff/; CI runs this |
| `make layout` | build/layout/sampler.gds from layout/sampler.py, and its picture doc/sampler.png (doc/sampler_layout.rst) |
| `make receive` | the receive bench at tt, with its figures |
| `make crossed` | the block benches at four crossed corners, outside CI (`CROSSED_BENCHES=receive` for the whole receiver) |
| `make netlist` | transistor counts and nets with a single connection |
| `make tables` | rebuilds the gm/ID tables |

The project needs `signoff`, the sign-off command installed on the design machines, and the
IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run signoff/fiemux.toml` runs every bench of the
configuration at its corners and holds each figure to its limit. Only its last line, SIGNOFF
PASS, is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending,
which `make test` prints before the run.

## Simulation cost

The whole `signoff run` of commit fb8717e took 44 wall minutes and 344 CPU minutes on the 8-core
design machine (`.ci/run` in a fresh clone with an empty HOME, under `/usr/bin/time`), against 54
and 414 for commit 8985469 and 81 and 572 for commit 9789a16. That is still about 1.7 times the
200 CPU minutes that a 2-core machine can spend inside the CI limit, so the run does not fit such
a machine. The receive and threshold benches are 84% of it.

| bench | runs | minutes a run in the whole run | `minutes` |
|---|---|---|---|
| receive, 3232 ns | 4 corners | 40.5 tt, 40.0 ss_hot, 41.3 ss_cold, 42.7 ff_cold | 100 |
| threshold, on the threshold fixture, four transients of 830 ns | 4 samples at tt | 30.7 to 32.4 | 65 |
| slicer, 26 transients of 68 to 120 ns | 4 corners and 30 samples at tt | 0.3 to 0.5 | 3 |
| noise, with its own array transient | 4 corners | 3.3 to 3.9 | 10 |
| sampler, on the array fixture | 4 corners | 2.7 to 3.0 | 12 |
| vstep | 4 corners | 2.0 to 2.4 | 20 |
| trimdac, on the array fixture | 4 corners | 1.2 to 1.4 | 5 |
| bias, preamp, pdlight | 4 corners | 0.1 to 0.4 | 5, 5, 2 |

The trimcharge bench, one trim DAC over 80 ns, is not in that run yet. It took 1.4 to 1.7 CPU
seconds a run at the four corners in `signoff sim` on commit 8c98982, and has `minutes = 2`.

These are wall times from the run folders, with each of eight runs on one of the eight cores, so
they are close to CPU time. The receive bench is the same as in the run of 8985469, where it took
48.5 to 52.2 minutes a run; separate runs with a few others going took 2411, 2383, 2445 and 2546
CPU seconds at tt, ss_hot, ss_cold and ff_cold (0.75 to 0.79 CPU seconds per simulated ns), so a
run's time depends on the load of the machine by about a fifth. The threshold bench's samples
took 38.9 to 39.8 minutes in that run, so both long benches ran about a fifth faster this time,
the receive bench with no change at all.

A receive run of the 1097-transistor receiver therefore takes 40 to 43 CPU minutes, close to the
45 minutes that the plan allows before transistors and time points must be cut. A profile of its
first 300 ns at tt took 3129 time points and 14129 Newton iterations, 91% of the time in device
evaluation. About five points a ns, the 0.2 ns cap, fall in the quiet half of each clock period,
and 22 and 45 points go to the rising and falling clock edges and the decisions that follow them.
At ss_cold the same profile spent 100 of 338 seconds factoring the matrix with Sparse 1.3, which
KLU does in 9, so the bench uses KLU (Factorisation at ss_cold, in the design failures). Every
other cut tried left the run as long or stopped it at some corner: a 1 ns step cap, looser
tolerances (trtol=20, chgtol=1e-13), and the trapezoidal rule, undamped or damped with xmu=0.4,
which ran 20 to 35% faster where it ran through (doc/failures.rst). The locked rows alone need
four receive runs and four threshold samples, about 290 CPU minutes at these costs, so the
200-minute budget cannot be reached by cutting time points. The next cut in transistors is the
phase generator, which holds 608 of them.

The block rows run on fixtures instead of the whole receiver. The sampler, trimdac and pdlight
benches use benches/array_fixture.spice (467 transistors): the bias block, the sampling array,
eight trim DACs and preamplifiers with the receiver's wire loads, and the last gates of the phase
generator (nand2_2 and inv_16 for the switches, nor3_1 and inv_2 for the DAC steps). The selects,
ring outputs and strobes that feed those gates come from sources whose delays and ramps
scripts/phase_timing.py reads from 300 ns whole-receiver transients at each corner (`array-deck`,
then `array-read`), and the fixture's switch and DAC edges land
within 15 ps of the receiver's at tt and ff_cold and within 31 ps at ss_cold. The benches start
with the bias awake and every switch closed through the selects, so they skip the wake. Before
the preamplifier's neutralisation they agreed with the whole receiver at tt within 2% on the kept
share (0.7732 against 0.7737), the residue (0.180% against 0.177%), the DAC settling (0.340
against 0.341 ns) and the diode charge (0.107 against 0.107 fC), and within 4% at ss_cold. The
noise bench takes its kept share and node capacitances from a transient of its own
(benches/noise_array.spice, 461 transistors), which gave 0.7737 at tt against 0.7735 on the whole
receiver.

Each block bench's step cap was checked against a cap four times smaller at tt.

| bench | cap | figure | at the cap | at a quarter of it |
|---|---|---|---|---|
| sampler (two settling frames) | 0.5 ns | kept share, residue | 0.7730, 0.1896% | 0.7728, 0.1934% |
| trimdac | 0.1 ns | settling, diode charge | 0.340 ns, 0.1070 fC | 0.349 ns, 0.1074 fC |
| trimcharge | 0.02 ns | trim_search shift, 12-code step | -0.500001, 11.9969 fC | -0.499999, 11.9969 fC |
| pdlight | 0.5 ns | oxide | 1.200 V | 1.200 V |
| noise | 0.5 ns | kept share, input-referred noise | 0.77370, 0.39857 fC | 0.77338, 0.39864 fC |

The threshold bench runs on benches/threshold_fixture.spice (603 transistors), the array fixture
with the whole channel (trim DAC, preamplifier and slicer) behind each sampling pair, the strobes
driving the slicers and the receiver's data and strobe loads. The part common to both fixtures is
benches/array_core.spice, and after the split the sampler and trimdac benches at tt read the same
kept share (0.773194), DAC settling (0.4148 ns) and diode charge (0.107055 fC) as before, and a
residue of 0.0333613% against 0.0333601%. Sources stand in for the phase generator's flip-flops
and latches, so the selects, ring outputs, strobes and word_clk are PWL sources behind 1 kOhm.
Their delays and ramps were read by scripts/phase_timing.py from 300 ns whole-receiver transients
at tt at 1.08 and 1.32 V and at -40 and 85 C, and the bench picks the set of each extreme from vdd
and the temperature that it sets before each reset. The fixture costs 0.54 CPU seconds a simulated
ns against 0.88 on the receiver, because a Newton iteration costs about 0.6 of the receiver's and
the sources' corners add about a fifth more time points.

The fixture was checked against the receiver with no mismatch. The run decks of sample 1 of the
bench on the receiver (commit 9086873) and on the fixture (commit 54dc332) were switched to the
typical model sections (mos_tt, res_typ, cap_typ, hbt_typ) and run with ngspice, one extreme a
deck (schematic).

| threshold (fC) | ch0 | ch1 | ch2 | ch3 | ch4 | ch5 | ch6 | ch7 |
|---|---|---|---|---|---|---|---|---|
| 1.08 V, -40 C, whole receiver | 11.388 | 11.427 | 11.425 | 11.425 | 11.425 | 11.387 | 11.424 | 11.414 |
| 1.08 V, -40 C, threshold fixture | 11.388 | 11.427 | 11.387 | 11.387 | 11.388 | 11.387 | 11.387 | 11.414 |
| 1.08 V, 85 C, whole receiver | 11.270 | 11.273 | 11.274 | 11.275 | 11.275 | 11.275 | 11.275 | 11.281 |
| 1.08 V, 85 C, threshold fixture | 11.270 | 11.273 | 11.274 | 11.275 | 11.275 | 11.275 | 11.275 | 11.281 |
| 1.32 V, -40 C, whole receiver | 11.382 | 11.386 | 11.421 | 11.311 | 11.429 | 11.386 | 11.307 | 11.340 |
| 1.32 V, -40 C, threshold fixture | 11.422 | 11.307 | 11.311 | 11.311 | 11.312 | 11.313 | 11.312 | 11.341 |
| 1.32 V, 85 C, whole receiver (0.1 ns cap) | 11.308 | 11.311 | 11.312 | 11.312 | 11.313 | 11.312 | 11.312 | 11.336 |
| 1.32 V, 85 C, threshold fixture (0.1 ns cap) | 11.308 | 11.311 | 11.312 | 11.312 | 11.313 | 11.313 | 11.312 | 11.336 |

The thresholds move in steps of the final brackets (0.025 to 0.05 fC), and the fixture agrees with
the receiver within 0.038 fC at 1.08 V, within 0.001 fC at 1.32 V and 85 C, and within 0.117 fC
at 1.32 V and -40 C, where three channels land two to three brackets apart. With no mismatch both
decks stopped on a time step too small at 1.32 V and 85 C at the bench's 0.2 ns cap, the
receiver's at 511 ns and the fixture's at 647 ns (Time step at a decision, in the design
failures), so both were run there at a 0.1 ns cap. A transient took 728 to 834 CPU seconds on
the receiver at 0.2 ns (1024 at 0.1 ns) and 428 to 558 on the fixture (582 at 0.1 ns).

The threshold bench's four samples took 126 CPU minutes in the whole run of fb8717e and 157 in that
of 8985469 (see Simulation cost for the load), against 260 on the whole receiver.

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

Every figure below comes from one whole `signoff run` of commit 6bec40d on both configurations,
made with `.ci/run` in a fresh clone with an empty HOME on the 8-core design machine. The drawn
sampling array is simulated extracted (capacitance only) in every bench that holds it, and every
other block is schematic with estimated wire loads. The receive and threshold benches trim each die
with trim_sar through d_cosim in a transient of their own at 27 C and 1.2 V, and drive its codes
from sources in every later transient. The Python model, the logic bench, the reset test and the
flow are not built. The verdicts were SIGNOFF OPEN for fiemux (25 of 38 items passed, and every row
that failed stands in signoff/pending) and SIGNOFF PASS for sampler.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| receive_typical, prbs_errors: bit errors at 24 and 28 fC | 0 | 0 | 0 | 0 | 0 | receive |
| wake_time (ns) | 1000 | 52 | 100 | 124 | 60 | receive |
| receive_power (mW) | 2.4 at tt | 2.148 | 1.635 | 1.565 | 2.827 | receive |
| powerdown_current (uA) | 2 at tt | 0.348 (a) | 0.929 (a) | 0.006 (a) | 0.144 (a) | receive |
| decision-point signal at 24 fC (mV) | | 30.19 | 26.21 | 26.84 | 32.78 | receive |
| noise, input-referred (fC rms) | 0.8, stretch 0.6 | 0.400 (b) | 0.465 (b) | 0.374 (b) | 0.338 (b) | noise |
| threshold_error (fC), 4 samples at tt | 1.5 | 1.44, 1.40, 2.42 (unmet), 1.36 (d) | | | | threshold |
| bias_startup (ns) | 500 | 179 | 298 | 298 | 230 | bias |
| bias_wake (ns) | 400 | 267 | 298 | 325 | 250 | bias |
| vreset_restore (ns) | 400 | 316 | 376 | 245 | 247 | bias |
| vreset_level (V) | 0.62 to 0.8 | 0.699 | 0.718 | 0.776 | 0.693 | bias |
| bias_supply (uA) | 200 at tt | 180 | | | | bias |
| bias_powerdown (nA) | 100 at tt | 6.4 | | | | bias |
| preamp_headroom (V) | 0.3 min | 0.373 | 0.400 | 0.400 | 0.346 | preamp |
| preamp_gain_drift (%) | 5 | 2.96 | 2.56 | 2.56 | 3.32 | preamp |
| preamp_settling (ns) | 40 | 25.9 | 34.9 | 25.6 | 17.9 | preamp |
| vstep_drift (%) | 0.35 | 0.237 | 0.786 (unmet) | 0.786 (unmet) | 0.306 | vstep |
| vstep_loaded (V) | 0.219 to 0.242 at tt | 0.2377 | | | | vstep |
| sampler_kept_share | 0.755 min | 0.7782 (c) | 0.7756 (c) | 0.7733 (c) | 0.7717 (c) | sampler |
| sampler_residue (%) | 0.1 | 0.013 (c) | 0.136 (c, unmet) | 0.144 (c, unmet) | 0.169 (c, unmet) | sampler |
| dac_step_sign | 1 min | 1 (c) | 1 (c) | 1 (c) | 1 (c) | trimdac |
| dac_settling (ns) | 1 | 0.439 (c) | 0.901 (c) | 0.653 (c) | 0.289 (c) | trimdac |
| dac_diode_charge (fC) | 0.05 | 0.098 (c, unmet) | 0.095 (c, unmet) | 0.094 (c, unmet) | 0.100 (c, unmet) | trimdac |
| dac_search_shift (codes) | -0.55 to -0.45 | -0.500 (e) | -0.500 (e) | -0.500 (e) | -0.500 (e) | trimcharge |
| dac_step_mismatch (fC rms, 30 samples) | 0.15 at tt | 0.045 (e) | | | | trimcharge |
| powerdown_light_oxide (V) | 1.32 | 1.200 (c) | 1.080 (c) | 1.080 (c) | 1.320 (c) | pdlight |
| slicer_resolution (ns) | 2 | 1.080 | 1.676 | 1.514 | 0.738 | slicer |
| slicer_offset (mV rms, 30 samples) | 3 at tt | 2.25 | | | | slicer |
| input_offset (mV rms, 30 samples) | 1.1 at tt | 0.646 | | | | slicer |

Rows that the specification states at tt alone were still run at every corner, and their other
corners are shown for reference.
(a) Supply charge in power-down with the clock running, with every slicer latch set to a rail at
the start (Slicer latches balanced through power-down, in the design failures). trim_sar runs
through d_cosim and draws no supply current; its leakage and clock-gate current wait for the
flow, which is not built.
(b) An estimate from .noise plus kT/C, referred to the input by the kept share of a transient of
the sampling array behind its own bias and switch drives (Cost of the noise bench, in the design
failures).
(c) From the block benches on the array fixture (benches/array_fixture.spice).
(d) From the threshold bench on the threshold fixture (benches/threshold_fixture.spice), each
sample trimmed once and measured at 1.08 and 1.32 V, -40 and 85 C. Sample 3 misses on one
channel (Threshold drift after trim, in the design failures).
(e) One trim DAC with both inputs held at 0.7 V and vstep ideal at 0.2306 V (trimcharge bench).
The shift is the change of the balance point while trim_search is high, in steps of d0, and the
sigma is that of the charge step from code 25 to code 37.

The trimmed codes and the mean threshold of each threshold sample, and the codes of the receive
runs, from the same run:

| run | codes, channels 0 to 7 | mean threshold (fC) | largest distance from 12 fC (fC) |
|---|---|---|---|
| threshold, sample 1 | 39 33 38 43 43 39 40 38 | 11.57 | 1.44 |
| threshold, sample 2 | 39 42 35 38 38 34 41 36 | 12.44 | 1.40 |
| threshold, sample 3 | 37 38 38 38 38 35 40 33 | 11.29 | 2.42 |
| threshold, sample 4 | 40 33 34 39 32 38 41 39 | 12.40 | 1.36 |
| receive, each corner (no mismatch) | 38 on every channel | | |

Every trim transient ran at 27.0 C and 1.2 V and raised done, and every later transient held its
codes, or the post-processing would have failed.

The drawn sampler (doc/sampler_layout.rst) is 441.5 um by 246.3 um. Its rows stood 27.5 um
apart in the run of 6bec40d and 27.6 um now. In that run its own configuration found no DRC
error and an LVS match, and drawn_kept_share read 0.7784, 0.7753, 0.7730 and 0.7719 at tt,
ss_hot, ss_cold and ff_cold (extracted, limit 0.755). The whole run of fe8907d, on the present
layout, read the same four figures, no DRC error and an LVS match.

![drawn sampler](doc/sampler.png)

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
| sampler | spice/sampler.spice, layout/sampler.py | signal and reference 4 pF cap_cmim of eight channels with PMOS sampling and reset switches, and a 1 pF dummy diode; drawn in common centroid with gdstk |
| preamp | spice/preamp.spice | two rsil-loaded NMOS pairs, gain about 10, the first pair neutralised by cross-coupled cap_cmim |
| slicer | spice/slicer.spice | StrongARM with a NAND set-reset latch |
| trimdac | spice/trimdac.spice | 6-bit complementary capacitive DAC with twelve fixed units and a half-code unit on the signal side, every unit its own instance |
| phases | spice/phases.spice | sg13g2_stdcell clock gate, one-hot ring, switch drives, DAC steps and strobes |
| channel, fiemux | spice/channel.spice, spice/fiemux.spice | the levels above, with estimated wire loads of the blocks that are not drawn |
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

The whole run of commit 6bec40d (`.ci/run` in a fresh clone with an empty HOME, under
`/usr/bin/time`, both configurations) took 43.4 wall minutes and 326 CPU minutes on the
8-core design machine. That is within the 90 wall minutes that the project allows on such a
machine, and no single run took more than 38.4 minutes. On a 2-core machine it would exceed
CI's 120 minutes. The receive and threshold benches are most of it.

| bench | runs | minutes a run in the whole run | `minutes` |
|---|---|---|---|
| receive, 1000 ns trim and 3232 ns at the corner | 4 corners | 36.1 tt, 35.8 ss_hot, 37.3 ss_cold, 38.4 ff_cold | 100 |
| threshold, 600 ns trim and four transients of 830 ns | 4 samples at tt | 29.6 to 31.8 | 80 |
| noise, with its own array transient | 4 corners | 2.4 to 3.1 | 10 |
| sampler, on the array fixture | 4 corners | 2.4 to 3.0 | 12 |
| vstep | 4 corners | 1.3 to 1.5 | 20 |
| trimdac, on the array fixture | 4 corners | 1.0 to 1.2 | 5 |
| slicer, 26 transients of 68 to 120 ns | 4 corners and 30 samples at tt | 0.2 to 0.3 | 3 |
| bias, preamp, pdlight | 4 corners | 0.1 to 0.3 | 5, 5, 2 |
| trimcharge | 4 corners and 30 samples at tt | under 0.1 | 2 |
| sampler configuration: DRC, LVS, extraction, sampler bench | 4 corners | 3.6 for the four bench runs together | 12 |

These are wall times from the run folders, with each of eight runs on one of the eight cores, so
they are close to CPU time. A receive run now holds a trim transient of 1000 ns before its 3232 ns
at the corner, and the simulated receiver holds 96 more transistor instances than the schematic's
1097, because the extracted sampler gives each switch finger its own device. The threshold bench
trims in a 600 ns transient before its four extremes, and runs the one at 1.08 V and -40 C at a
0.1 ns cap (Threshold drift after trim, in the design failures).

Before the trim and the drawn sampler, in the whole run of fb8717e, a receive run took 40 to 43
minutes, close to the 45 minutes that the plan allows before transistors and time points must be
cut. A profile of its first 300 ns at tt took 3129 time points and 14129 Newton iterations, 91%
of the time in device evaluation. About five points a ns, the 0.2 ns cap, fall in the quiet half of each clock period,
and 22 and 45 points go to the rising and falling clock edges and the decisions that follow them.
At ss_cold the same profile spent 100 of 338 seconds factoring the matrix with Sparse 1.3, which
KLU does in 9, so the bench uses KLU (Factorisation at ss_cold, in the design failures). Every
other cut tried left the run as long or stopped it at some corner: a 1 ns step cap, looser
tolerances (trtol=20, chgtol=1e-13), and the trapezoidal rule, undamped or damped with xmu=0.4,
which ran 20 to 35% faster where it ran through (doc/failures.rst). The locked rows alone need
four receive runs and four threshold samples, about 290 CPU minutes at these costs, so a
200-minute budget cannot be reached by cutting time points, and the budget is set in wall time
on the 8-core machines instead. The next cut in transistors is the phase generator, which holds
608 of them.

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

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
| receive_typical, prbs_errors: bit errors at 24 and 28 fC | 0 | 0 (c) | 0 (c) | not ended (c) | 0 (c) | receive |
| wake_time (ns) | 1000 | 20 (c) | 76 (c) | not ended (c) | 60 (c) | receive |
| receive_power (mW) | 2.4 at tt | 2.159 (c) | 1.645 (c) | | 2.841 (c) | receive |
| powerdown_current (uA) | 2 at tt | 0.351 (c) | 0.930 (c) | | 0.152 (c) | receive |
| decision-point signal at 24 fC (mV) | | 30.32 (c) | 26.27 (c) | not ended (c) | 33.00 (c) | receive |
| bias_startup (ns) | 500 | 178 | 296 | 296 | 231 | bias |
| vreset_restore (ns) | 400 | 316 | 378 | 246 | 247 | bias |
| bias_supply (uA) | 200 at tt | 180 | | | | bias |
| preamp_headroom (V) | 0.3 min | 0.373 | 0.400 | 0.400 | 0.346 | preamp |
| preamp_gain_drift (%) | 5 | 2.96 | 2.56 | 2.56 | 3.32 | preamp |
| preamp_settling (ns) | 40 | 25.6 | 34.4 | 25.3 | 17.8 | preamp |
| vstep_drift (%) | 0.35 | 0.245 | 0.771 (unmet) | 0.771 (unmet) | 0.298 | vstep |
| vstep_loaded (V) | 0.219 to 0.242 at tt | 0.2303 | | | | vstep |
| sampler_kept_share | 0.755 min | 0.7737 (a) | not run | 0.7682 | not run | sampler |
| sampler_residue (%) | 0.1 | 0.177 (a, unmet) | not run | 0.357 (unmet) | not run | sampler |
| powerdown_light_oxide (V) | 1.32 | 1.200 (b) | 1.080 (b) | 1.080 | 1.320 (b) | pdlight |
| dac_step_sign | 1 min | 1 (b) | not run | 1 | not run | trimdac |
| dac_settling (ns) | 1 | 0.345 (b) | not run | 0.539 | not run | trimdac |
| dac_diode_charge (fC) | 0.05 | 0.108 (b, unmet) | not run | 0.102 (unmet) | not run | trimdac |
| slicer_resolution (ns) | 2 | not run | 1.676 | not run | 0.739 | slicer |
| noise, input-referred (fC rms) | 0.8, stretch 0.6 | not measured (c) | 0.464 (c) | not measured (c) | 0.338 (c) | noise |

(a) At commit 3da7fbc, whose receiver differs from this one only by the trim_clk inverter. (b) With the
phase ring built from latches (commit 222ddd1), which was later reverted (doc/failures.rst).
(c) From the whole `signoff run` of commit 994a0bc, in which the noise bench's slicer probe sat
at 0.9 V instead of the preamplifier's output common mode and its transient stopped at tt on a
time step too small; both are mended since (doc/failures.rst) and not yet rerun. At ss_cold the
run had not ended when this table was written.
The rows not shown were not run at this commit. `signoff run` runs every row at every corner,
and the rows that are not met stand in signoff/pending with their figures.

The receiver has 1097 transistors (`make netlist`). At tt the decisions, the preamplifier output
and the sampling capacitors of channel 0 look as below (doc/receive_tt.png, made by `make
receive` and `make plot`; this one is from the tt run of the whole `signoff run` of commit 994a0bc,
which did not yet write the sampling nodes).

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
six to nine runs on eight cores), noise 90 (one run at ss_cold
did not finish in 40 wall minutes with eleven runs on eight cores), sampler 60 (15 to 30
measured), trimdac 45 (12 to 18), vstep 20 (7 to 12), pdlight 15 (2 to 4), slicer 10 (about 1.5
a sample), bias and preamp 5 (under 1).

The whole `signoff run` of this commit had not been timed when this table was written.

That is over the 200 CPU minutes that a 2-core machine can spend inside the CI limit. The
threshold bench's four samples (62 CPU minutes each, down from about 75 for transients of
1160 ns) and the four receive runs (about 50 each) are most of it, and the next cut is in
merging the block benches that simulate the whole receiver (sampler, trimdac, pdlight, noise)
into one release.

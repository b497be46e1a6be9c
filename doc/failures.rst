Design failures
===============

Each failure met while designing, with its cause and fix. Figures are schematic simulations at
the corner named.

Phase generator
---------------

Slow switch edges
   With an a221oi select, an inverter and an inv_8 driver, the sampling switch of the channel
   that ends opened 0.49 ns after the clock's rising edge at tt and 0.77 ns at ss_cold. The
   first part of each bit then went to the previous channel, which costs about
   (1 - a)^2 d/T of the kept share. Cause: a 3-high PMOS stack in the select, and the latches
   loading clk_b. Fix: the latches take their own clock inverter, the select is an a22oi and
   power-down enters in a nand2_2, which cut the delay by about a fifth at both corners. A
   nand2-nand2-nand3 select was tried and was slower (0.60 and 0.97 ns) with the gap inverted
   at ss_cold. The drive changed again when one inv_16 came to drive a channel's sampling
   switches and the next channel's reset switches. No bench has measured the delay since, so
   the datasheet kept this cut's figures after that change; it now gives none.

A dangling select input
   Channel 6's select was left on the net p6 after the ring's sixth output had been renamed
   word_clk. p6 floated high, so channel 6 closed in every clock-low half and drained the
   array into vreset: the kept share read 0.50 and a run of ones lost 12% of its charge.
   Fix: the select reads word_clk. scripts/netlist.py now lists every net that reaches one
   pin, and a test runs it on every subcircuit.

Transistor budget
   The first complete netlist had 1111 transistors against the limit of 1100. Fix: one inv_16
   drives a channel's sampling switches and the next channel's reset switches, with the same
   timing as two inv_8, and the DAC returns at the falling edge inside the reset phase (nor3)
   instead of its start (nor4). The return then has 4 ns, six time constants of the reset at
   ss_cold, and the part it leaves is the same in every frame. The receiver has 1095. With the
   trim_clk driver it has 1097.

Ring of latches
   Each ring flip-flop was replaced by a slave latch behind the strobe latch, which is already
   the flip-flop's master, for 1001 transistors. The sampler bench gave the same kept share and
   residue at tt, but the operating point failed at ss_cold in the sampler and pdlight benches.
   The first master latches inject, which is high in power-down, so channel 1's strobe was high
   and its StrongARM sat in evaluation at the operating point. Fix: the flip-flop ring is back.
   A separate master for inject would keep the strobe low for 18 transistors more and has not
   been tried.

Reset residue, open
   The sampler bench read 0.177% of a 36 fC sample left one frame later at tt, against 0.1%,
   with the phase ring before and after its change to latches (0.1768% and 0.1773%). In a trial
   phase generator whose strobes ended earlier inside the reset phase it fell only to 0.1678%,
   and on the array fixture, which has no slicer, it read 0.180% at tt, 0.541% at ss_hot, 0.343%
   at ss_cold and -0.113% at ff_cold. Most of that was the preamplifier's gate-drain feedback
   (below), which moved charge onto the input while the first stage recovered from the large
   sample. With the input pair neutralised the fixture reads 0.033% at tt, 0.111% at ss_hot,
   0.120% at ss_cold and 0.175% at ff_cold, where the next sample lies below the dark frames.
   The bench now prints the size of the share, because signoff refuses a negative figure against
   a maximum. Four diagnostic runs of the sampler bench at ss_cold, none of them kept, trace the
   rest. Read just before the strobe the residue is the same 0.12%, and with the preamplifiers
   replaced by 400 fF it is 0.145%, so it is not the preamplifier. Against a second run with no
   light, which removes the drift of the dark frames, it is 0.148%, and it decays by a factor of
   about 3 a frame (0.05% two frames on), as vreset does after a reset takes up a sample. With
   the bench's ideal 1 pF photodiode replaced by a cap_cmim like the dummy it falls to 0.045%.
   The follower's slow tail therefore leaves vreset a little off for the next frames, and the
   difference between the photodiode's capacitance and the dummy's (the cap_cmim is above its
   nominal value at the wcs corner and below it at bcs, which is why the sign turns at ff_cold)
   turns that common offset into a differential one. 60 um reset switches lowered the residue
   only from 0.111% to 0.097% at ss_hot. Trials of the bias block on the same bench, none
   landed: a second 4.8 pF on vreset gave 0.0997% at ss_cold, the follower's standing current
   raised from 40 to 80 uA gave 0.083% at ss_cold and 0.085% at ff_cold, and 120 uA gave 0.053%
   at ss_cold. The bias block already draws 180 uA at tt against its 200 uA budget, so the extra
   standing current has to come out of another branch first. Open.

DAC charge through vstep, open
   The trimdac bench reads 0.107 fC of DAC charge on the photodiode node against the dummy at tt
   and 0.103 to 0.110 fC at the other corners, against 0.05 fC. A run at tt that saved the bias
   lines shows the cause. On the clock edge where channel 2 steps, channel 4's DAC returns to
   vstep, and channel 2's rest and step switches conduct together for about 0.1 ns while the
   nor3 output rises, so vstep falls by 4 mV and recovers with the 30 ns time constant of its
   resistor string. Channel 3, which is sampling, has its DAC bus on vstep with 49 units on the
   reference side and 26 on the signal side, so the droop reaches the photodiode node against
   the dummy (31 uV at the step, less 13 uV of drift as vstep recovers across the bench's
   window). The error is the same in every frame, so the trim takes it up, but the row is not
   met. A break-before-make drive of the step and rest switches, or a bus that leaves vstep
   while its channel samples, needs gates that the 1100-transistor budget does not leave room
   for. Trials with more decoupling on vstep, not landed, gave 0.059 fC at tt with 24.6 pF and
   0.043 fC with 36.9 pF. vstep then settles from its 2.5 kOhm resistor string with a time
   constant of about 90 ns, which alone needs about 420 ns to reach 1% against the bias wake's
   400 ns (worked out, not simulated), and each 6.15 pF cap_cmim adds 0.004 mm2. Open.

Clamps to vss and the oxide row
   A trial of the later power-down scheme (sampling switches open, reset switches closed, NMOS
   clamps holding iph and the dummy node at vss, a ten-frame release hold) read 1.219 V across a
   sampling switch's oxide at tt with 1.5 uA of light, with iph 16 mV below vss while it floats
   for about 3 ns between the clamp opening and the first window. At ff_cold the gate sits at
   vdd = 1.32 V, the limit itself, so any dip of iph below vss misses the row. The trial was not
   landed; the power-down scheme with every switch closed keeps iph at vdd (1.32 V across the
   oxide at ff_cold, 1.20 V at tt).

Kept share with small capacitors, open
   At ss transistors with bcs passives, 1.08 V and 85 C, a crossing outside the locked corners,
   the sampler bench read a kept share of 0.7442 against 0.755. The cap_cmim corner makes the
   sampling capacitors about 10% smaller while the photodiode stays at 1 pF, and the switches
   are at their slowest there. At ff_cold, with the same passives but fast switches, it is
   0.766. Larger sampling capacitors or switches would mend it, and both move the other rows.
   Listed in signoff/pending (doc/crossed_corners.rst).

Trim DAC and vstep
------------------

Step of a code
   The plan's vstep of 0.25 V on the least MIM unit (1.15 um square, 2.17 fF) gives 0.54 fC a
   unit, 1.08 fC a code, so the twelve added codes would put the threshold at 13 fC. Fix:
   the vstep leg carries 92 uA instead of 100 uA, for 0.2306 V under load and 0.5 fC a unit.

Trimmed thresholds low
   With the trim in the loop, the threshold bench's two mismatch samples at tt read mean
   thresholds of 11.19 and 11.81 fC of sampled charge over their eight channels and four
   extremes, and sample 1 reached 1.45 fC from 12 fC (schematic, signoff sim of commit
   5fdfb31). Their vstep read 0.2343 and 0.2504 V at the operating point against 0.2454 V
   without mismatch, and the means follow vstep, so a die without mismatch would centre near
   11.6 fC. Twelve codes thus give about 3% less than 12 fC of the bench's sampled charge, on
   top of a die-to-die spread of vstep of about 4%, which a hand estimate from the device areas
   (not simulated) puts mostly on the 1:9 mirror of the reference's small unit device into the
   vstep leg at gm/ID 24. Fix: the vstep resistors
   are 3.5% longer, which gives 0.2377 V under load at tt (vstep bench, schematic), so that a
   die without mismatch centres on 12 fC. The spread itself is left to ibias_trim at test.

DAC settling at ff_cold, open
   The trimdac bench reads 1.287 ns at ff_cold against 1 ns (1.278 ns on the whole receiver).
   The bus, the unit plates and each hold node settle within 0.4 ns of the step's edge. The
   difference of the hold nodes then sits about 40 uV past its final value, 1.6% of the 2.5 mV
   step, and creeps back with the first-stage output of the preamplifier (mid_p, mid_n), which
   is still moving 3 ns after the step. The path is most likely the gate-drain capacitance of
   the input pair. No fix has been tried.

Half-code unit on the reference side
   With the half-code unit on the reference side, trim_search high raised the threshold by half
   a code, the same way as a higher code, so the search flipped half a code below balance and
   returned one code below the code nearest balance. The trimcharge bench read +0.500 codes at
   tt on that DAC (schematic, commit 7bce912 with the bench added). Fix: the half-code unit
   stands on the signal side and the reference side takes its dummy, so both sides keep 76
   units. The bench reads -0.500 codes at every locked and crossed corner (schematic, commit
   8c98982), and the old connection is kept as a planted fault.

Units grouped with m
   Each binary group and the fixed units were one cap_cmim instance with m set to the group's
   size, and copies made with m share one mismatch draw. Over 30 mismatch samples at tt the
   charge step from code 25 to code 37 then had a sigma of 0.262 fC, against the 0.15 fC that
   the threshold budget gives DAC mismatch (trimcharge bench, schematic, commit 7bce912 with the
   bench added). Fix: every unit is its own instance (152 cap_cmim in each DAC), which gives
   0.045 fC at tt (commit 8c98982). The array fixture's trimdac bench took 46 CPU seconds at tt
   against 40 s before, because each cap_cmim adds an internal node.

Slow parking of the top group
   The first trimcharge bench stepped the DAC 4 ns after each code change and read a 12-code
   step of 27.9 fC at ss_cold and 20.7 fC at ss_hot, against 12.0 fC at tt. When d5 rises, the
   32 signal units are parked at vdd through a 0.5 um PMOS whose gate sits at vstep, and at
   ss_cold the plates took about 6 ns to come within 2 mV of vdd, so the step was read while
   they still moved. Fix: the bench steps 14 ns after the code change and reads 13.09 fC at both
   ss corners, twelve times the code step there. In the receiver a code changes only in its
   channel's 8 ns reset phase, and a plate still moving when the reset switch opens adds charge
   to the next sample, so the change must come early in that phase.

Bias
----

Supply sensitivity of the core
   With the 1:8 pair in NMOS the core current moved 1.3% from 1.08 to 1.32 V, because the
   wide device sat under a single cascode whose drain follows vdd. Fix: the pair moved to
   PMOS with a 1:1 NMOS mirror; a second NMOS cascode, biased from a resistor step, took the
   remaining 0.8% down to about 0.1%.

Temperature slope of the current
   The PMOS pair works partly in moderate inversion, so with rsil alone the current fell 6%
   from -40 to 85 C and the preamplifier gain would have drifted about 10%. Fix: 8% rppd in
   the reference resistor keeps the current to kT/q over rsil within 1.6%.

Mirror cascode in triode
   At ff and 85 C vn fell to 0.31 V, the NMOS diode's cascode left saturation and the mirror
   ratio rose 0.8%. Fix: a narrower mirror device (4 um) and a smaller cascode step.

Slow wake
   vp charged through the 21 kOhm cascode resistor into 3.6 pF of PMOS gates, and the
   start-up overshoot held vstep 9% high for 300 ns. Fix: mirror PMOS length 0.25 um instead
   of 0.5 um (cascodes unchanged) and a stronger start-up.

vreset undershoot
   After release the follower's gate fell to 0 V before the reference current arrived and
   pulled vreset to 0.36 V, which took over 600 ns to recover. Fix: the gate resistor's switch
   follows the start-up node instead of the inverted pwrdn.

Slow restore of the array
   A 40 um by 0.25 um follower in moderate inversion restored 74 pF in 404 to 504 ns. Fix: a
   100 um by 0.13 um follower in weak inversion with 40 uA standing current: 241 to 373 ns.

rhigh under its least length
   The first vstep split used rhigh 0.76 um long, under the 0.96 um minimum. Fix: 5 um by
   1.05 um.

vstep drift at ss, open
   At ss the reference's temperature slope is 0.75% steeper than at tt, which puts vstep's
   spread at 0.77% against 0.35%. A larger rhigh share or a 0.5 um pair moves it only to 0.5
   to 0.6% and costs margin at tt and ff, and wake time. Listed in signoff/pending.

vreset across crossed corners, open
   vreset read 0.610 V at ff transistors with bcs passives, 1.08 V and 85 C, against 0.62 V,
   and 0.795 V at ss with wcs, 1.32 V and -40 C. The follower's gate resistor is half rsil so
   that g tracks the follower's vsg over temperature, but the pmos threshold and the resistor
   corners move it together at a crossing, and the spread of 0.185 V exceeds the window of
   0.18 V. Listed in signoff/pending (doc/crossed_corners.rst).

Preamplifier and slicer
-----------------------

Tail copies carrying 29% too much
   Tails drawn as 10 um fingers (w=60u ng=6) carried 15.5 units instead of 12, because the
   model's current per um depends on finger width and the vbn unit is one 5 um finger. Fix:
   5 um fingers in every tail (ng=12 and ng=4).

Gain drift with a plain PTAT bench bias
   Fed with 10 uA times T/300.15 K, the gain drifted about 20% over temperature, because the
   rsil loads drift +3100 ppm/K and the gain is their drop over n kT/q. The real reference
   gives n kT/q over an rsil resistance. Fix: the benches feed the preamplifier by that law,
   which brings the drift to 2.6 to 3.3%.

Second pair out of headroom
   With equal stage gains the second pair kept only 0.28 V at tt, 1.08 V and 85 C, because its
   drain-source voltage is about its own vgs plus the first stage's drop less its own. Fix:
   the first stage takes more of the gain (3.7 and 2.75), which gives 0.37 V.

Slow settling at ss_hot
   The first band-limit capacitors (0.6 pF across the first pair, 0.49 pF on each output) made
   the preamplifier take 57 ns to settle to 0.1% at ss_hot, where the rsil loads are 18%
   higher. Fix: 0.3 pF and 0.22 pF, 34 ns.

Slicer hysteresis
   With the StrongARM outputs on the upper (A) inputs of the NAND latch, the switching gate's
   Miller charge held every decision for more than 8 mV. On the lower (B) inputs with 2 um
   regeneration devices, the latch's state-dependent load still pulled each decision 3.4 mV
   towards the opposite state. Fix: B inputs and 32 um cross-coupled pairs, under 0.3 mV.

Slicer offset
   Cross-coupled pairs at 0.13 um and a strong tail gave 8.6 mV rms. Fix: a 32 um by 1 um input
   pair, 0.5 um and 0.25 um cross pairs and a 2.5 um tail, 2.4 mV rms over 30 samples.

Gate-drain feedback onto the held input
   The trimdac bench read the DAC step settled in 1.28 ns at ff_cold against 1 ns, where it had
   read 0.35 ns at tt. The held input did not settle late from the DAC. It crept by 2.4% of the
   step over the next 10 ns while the first stage's output moved, because the input pair's
   gate-drain charge (80 um wide) feeds the output swing back onto the 4.6 pF node, and the
   bench took its final value 3.5 ns after the step, in the middle of the creep. A stand-alone
   deck of the preamplifier on two held 4 pF nodes (not kept in the project) gave 2.4% at tt,
   2.3% at ss_hot, 2.2% at ss_cold and 2.5% at ff_cold. Fix: a 4.7 um cap_cmim from each input
   to the first stage's opposite output, which leaves +0.05%, +0.3%, +0.3% and -0.2% on the same
   bench. The preamplifier rows stay met (settling 25.9 ns at tt and 34.9 ns at ss_hot).

Slow resolution at ss_hot
   The 0.5 um PMOS cross pair and a 2 um tail resolved 0.5 mV in 1.95 ns at ss_hot. Fix:
   0.25 um PMOS and a 2.5 um tail, 1.68 ns.

Time step on vbn
   A mismatch sample stopped with "timestep too small" on vbn, which carried only one
   preamplifier's gates. Fix: the bench loads vbn with the other seven preamplifiers' tails.

Threshold drift after trim
   With the trim in the loop, the threshold bench's four mismatch samples at tt, each trimmed
   once at 27 C and 1.2 V, read 1.44, 1.40, 2.42 and 1.36 fC from 12 fC over their eight
   channels and four extremes (extracted sampler, whole run of 6bec40d). The miss is one
   channel: channel 5 of sample 3, trimmed to code 35, reads 9.58 fC at 1.08 V and -40 C and
   12.61 fC at 1.32 V and 85 C. Across the samples a channel's threshold moves by 0.5 to 3 fC over the four extremes,
   against the 0.35 fC that the plan gives offset drift, and the worst extreme is 1.08 V and
   -40 C in three samples of four. The trim cancels each channel's offset at 27 C alone. A hand
   estimate, not separated by simulation, puts most of the drift on the slicer, whose offset
   (2.25 mV rms at its own input, about 1 fC referred through the preamplifier) comes largely
   from its latch devices during regeneration, which change with supply and temperature. The
   row stays open with 2.42 fC. Attempts:

   1. Trim in the loop with the half-code unit on the signal side (schematic sampler, commit
      5fdfb31): samples 1 and 2 read 1.45 and 0.58 fC, and their mean thresholds 11.19 and
      11.81 fC followed each die's vstep.
   2. vstep raised 3% so that a die without mismatch centres on 12 fC (extracted sampler,
      signoff sim of commit c1a10e0, sample 4's stopped extreme rerun at a 0.1 ns cap): the
      mean thresholds read 11.58, 12.44, 11.29 and 12.40 fC, and the worst channels 1.44, 1.40,
      2.38 and 1.36 fC. Kept, and the whole run of 6bec40d, with the 0.1 ns cap at 1.08 V and
      -40 C in every sample, read 1.44, 1.40, 2.42 and 1.36 fC.
   3. The slicer's PMOS latch devices at 0.5 um instead of 0.25 um, for half their mismatch
      (sample 3 of attempt 2 alone, run outside signoff): channel 5 read 10.53 fC at 1.08 V and
      -40 C (1.47 fC from 12 fC), but at 1.08 V and 85 C its decisions no longer bracketed a
      threshold, and slicer_resolution read 2.33 ns at ss_hot against 2 ns. Not kept.

   The next step is a slicer whose offset is smaller at its source, or more preamplifier gain
   ahead of it, with slicer_resolution kept, and the threshold bench's own check of a
   channel's drift at the four extremes.

Trim logic
----------

Wide output vector through d_cosim
   With its outputs as one 58-bit vector, the d_cosim wrapper of trim_sar ended a noiseless
   search with codes 37, 37, 12, 63, 63, 22, 22 and 50 against 37, 38, 12, 63, 63, 13, 63 and
   49, and with done and trim_search high together. The Verilator shim of ngspice 45 tests each
   output bit with an int mask, so bits 32 to 57 of a 64-bit port read bits 0 to 25. Fix: the
   outputs are two 29-bit halves. vlnggen keeps the declared order within a width class (up to
   8, 16, 32 and 64 bits), so in a netlist the halves read as the one vector.

Library name from vlnggen
   vlnggen names the library after its first argument that ends in .v, and with the .sv sources
   of trim_sar it wrote a library named .so. Fix: the wrapper is a .v file and comes first.

Two Verilator models in one deck
   The threshold bench with the bisection controller and the trim logic as two d_cosim models
   crashed ngspice with a segmentation fault at the start of its first transient, and so did a
   small deck with the two models alone. Every library that vlnggen builds holds the same class
   names (Vlng), so the second one loaded runs the first one's code. Fix: the threshold bench
   builds both as one model (benches/threshold_cosim.v).

Reset at time zero
   With rst_n low from the start of the Icarus run, no flip-flop saw an edge on its asynchronous
   clear, and every output stayed unknown. Fix: the logic bench lowers rst_n 1 ns into the run.

A phase slip that the channel model hides
   With word_clk sampled on the rising edge of trim_clk, every code changed one bit late, at
   the start of its channel's sampling phase instead of its reset phase, and every case of the
   logic bench still ended on the right codes, because the channel model takes its code at the
   DAC step. Fix: the bench also counts code changes away from the edge that starts the
   channel's reset phase and fails on any.

Whole-receiver benches
----------------------

Awake operating point at ss
   The receive bench's trim transient first started from an operating point with pwrdn low.
   In the whole run of bde01ec that operating point failed with a time step too small at
   ss_hot and ss_cold (ss process at 27 C and 1.2 V), so no trim ran and both runs gave no
   figure, while tt and ff_cold trimmed. Fix: the trim transient starts in power-down like
   the corner's transient, releases power-down at 14 ns and the trim logic's reset at 400 ns,
   once the bias and vreset have settled, and lasts 1000 ns. Its search then ended at 963 ns
   at ss with every code at 38 (trim transient alone, run outside signoff).

Two drivers on word_d
   The trim logic's input bridge first wrote its copy of word_clk to word_d, the node of the
   controller's own bridge, which was harmless while both followed word_clk. Once an AND gate
   held the trim logic's inputs low after the trim, the two outputs fought, the controller never
   saw word_clk, and a threshold transient ended with no kernel pulse. Fix: the trim logic's
   inputs have their own nodes, and a test fails on any XSPICE node with two drivers in the
   receive and threshold decks.

Gating the trim logic's inputs
   Sample 4 of the threshold bench stopped with a time step too small at 703.6 ns at 1.08 V and
   -40 C, 1.55 ns after a strobe, with the decisions also feeding the trim logic's d_cosim
   inputs. Holding those inputs low once the codes were set gave the same stop at the same time,
   so the inputs were not the cause; the gate was kept, because the trim logic has nothing to do
   then. A 0.1 ns cap at that extreme ran through (Threshold drift after trim).

Icarus runs once a process
   A second transient or a reset after a d_cosim run with Icarus prints "This VVP simulation
   has already run and can not be reused", and the controller then gets no inputs. The
   threshold bench needs four transients. Fix: the controller is built with Verilator
   (ngspice vlnggen) in the run folder; Icarus still runs its own test.

XSPICE slows the whole circuit
   Any XSPICE device sets trtol to 1 for the whole circuit, and one extreme of the threshold
   bench had not finished after 30 minutes. Fix: the deck sets xtrtol to the project's trtol.

Bisection on input charge
   Searching on the bit's charge and converting afterwards missed the threshold by up to
   1.5 fC in a third to a half of the channels, because the neighbours' charges moved between
   steps. Fix: each trial charge is set so that the sampled charge meets the target through a
   nominal sharing kernel, with a margin of 1/16 of the bracket.

A decision on the wrong side
   On the receiver one early trial of channel 2 landed 0.128 fC on the wrong side of the later
   decisions, which inverted the bracket. Fix: the threshold is the pair of neighbouring
   sampled charges with the fewest decisions on the wrong side; the post script prints their
   number and fails if the bracket is wider than 0.1 fC or a quarter of the decisions are on
   the wrong side.

Time step at a decision
   Two mismatch samples of the threshold bench stopped with "timestep too small" and no
   trouble node, one at 800 ns at 1.08 V and -40 C and one at 759 ns at an extreme that was
   not recorded. Both times fall 1.1 to 1.6 ns after a strobe for a ring that starts on time,
   while a slicer held by the search within a few tenths of a millivolt of its trip point was
   still regenerating. The decision lines fed d_cosim directly, and d_cosim cannot abandon a
   time step. The stop was not reproduced: sample 1 at 1.08 V and -40 C ran through 780 ns of
   the old schedule. Fix, not yet tried against the stop itself: word_clk and the decisions
   reach the controller through XSPICE flip-flops clocked on the falling edge of tick, 0.1 ns
   before a strobe, so d_cosim sees an input only at tick edges. The eight transients of
   samples 1 and 2 ran through with it. With the typical model sections in place of the
   mismatch ones, the whole-receiver deck stopped the same way at 511 ns at 1.32 V and 85 C,
   0.6 ns after a strobe, so the copies do not prevent the stop. The fixture's deck with no
   mismatch stopped there too, at 647 ns. Both ran through at a 0.1 ns cap, and the fixture's
   also at 0.2 ns with the decision bridge's thresholds at 0.3 and 0.7 of the supply instead
   of one at half. Fix: the bridge has that hysteresis; the decisions are read at tick, long
   after every slicer has settled. At 0.2 ns the thresholds of that run lay up to 0.07 fC from
   those at 0.1 ns. With the hysteresis the bench's four mismatch samples at tt read 4.23, none,
   none and 5.91 fC against 4.37, none, none and 5.90 before, which is the size of the figure's
   numerical spread: one decision that turns at a trip point moves a channel's later trials.

Threshold run length
   Four extremes of 1160 ns took about 70 CPU minutes a sample. Fix: one dark frame before the
   kernel pulse instead of two, with the pulse on channels 1 and 5 so that h(-1) is read on
   channel 0 against the same dark frame; a search from 4.8 to 19.2 fC of sampled charge with a
   guard of 1/32 of the bracket in nine steps instead of 0 to 25.6 fC with 1/16 in twelve; the
   transient ends one bit after the last decisions are carried, at 830 ns. A model of the search
   with the measured kernel gave brackets under 0.1 fC in 300 of 300 runs with thresholds from
   6 to 18 fC. Below about 2.5 fC the neighbours' carry alone exceeds the target, so no
   schedule that searches every channel at once can reach a lower threshold.

Controller build
   Verilator refused a 10-bit sum into a 9-bit output and the reserved word ``before``, and
   mixing unsigned registers with signed numbers wrapped negative charges. Fix: explicit
   widths, a new name, and integer conversion first.

Time step of the bench stand-in
   XSPICE d_dff adds its own 1 ns output delay, which moved the stand-in's samples and made a
   false precursor in the kernel. Fix: explicit delays.

Power-down current read from time points
   With the receive bench's step capped at 1 ns instead of 0.2 ns, the average of the supply
   current over its time points read 37 uA in power-down against 0.35 uA, because the clock
   edges' current spikes were sampled unevenly. Fix: the bench integrates the supply current into
   a 1 pF node with the simulator's own rule and reads the charge drawn over 80 ns. The node first
   had no dc path and made the operating point singular, so it has 1 GOhm to ground and the
   current is switched in after 10 ns.

Slicer latches balanced through power-down
   In the whole run of commit 9789a16 the receive bench started seven of the eight slicer
   latches at tt, and one at ff_cold, with both outputs near mid-supply (0.61 V at tt, 0.68 V at
   ff_cold). The operating point found the latches' balanced solution, and in power-down the
   strobes stay low, so nothing in a noiseless transient moved them until the first strobe after
   the release. The power-down current was read from that state: 0.351 uA at tt and 58.7 uA at
   ff_cold, where the one balanced latch drew almost all of it. A nodeset on each latch did not
   change the operating point. Fix: an initial condition sets each latch to a rail, as after any
   decision. Runs of the bench's first 130 ns then read 0.351 uA at tt, 0.930 uA at ss_hot,
   0.006 uA at ss_cold and 0.152 uA at ff_cold, with every latch at a rail until the first
   strobe.

Step cap of 1 ns
   Capping the receive bench's step at 1 ns instead of 0.2 ns took the run at tt from 49.9 to
   49.7 CPU minutes with the same figures, because the clock and switch edges set the steps. At
   ff_cold, in a run with the ring of latches, it stopped on a time step too small at the
   inverted pwrdn node of the bias block just after release. Fix: the bench keeps 0.2 ns.
   Tried again on the present design, a 1 ns cap gave the same bit errors, power, power-down
   current and decision-point signal to four digits at all four corners in 47 to 50 minutes a
   run against 48 to 52 (eight runs sharing the machine), and moved the wake at ss_hot from 68 to
   100 ns. It is not used.

Looser tolerances stop the receive run
   trtol=20 with klu took a third off the receive run at tt with the same bit errors and a
   decision-point signal 0.2% apart, but stopped on a time step too small at the inverted pwrdn
   node of the bias block 0.3 us into the run at ss_cold. trtol=20 with the trapezoidal rule
   stopped there at tt, as did klu with abstol=1e-10 and chgtol=1e-13. trtol=20 alone, with gear
   and the default solver, stopped the same way 0.43 us into the run at ss_cold. chgtol=1e-13
   with a 1 ns cap took 37% of the Newton iterations off the first 300 ns at tt (8908 against
   14074), but the whole run stopped at 1.95 us at tt and at 187 ns at ss_hot, again naming
   xdut.xbias.enable. That node is the first in the circuit's node list, and at a step of
   1e-21 s no finite device current can keep a node from converging, so the name points at a
   solution that went non-finite everywhere, not at the bias block. Stopping the ss_hot run
   0.006 ns before the failure showed no node more than 0.26 V outside the rails. Fix: the receiver
   benches keep the default tolerances with method=gear.

Factorisation at ss_cold
   A receive run took 81 CPU minutes at ss_cold against about 50 at tt. A profile of its first
   300 ns had the same Newton iterations as tt (14705 against 14074) but spent 100 of its 338
   seconds factoring the matrix with Sparse 1.3, against 15 of 187 at tt, and six times as long
   reordering it. KLU factored the same 300 ns in 9 seconds. Fix: the receive bench uses KLU. Whole runs then
   gave the same figures at all four corners (bit errors, wake, power, power-down current and
   decision-point signal to four digits) in 2411, 2383, 2445 and 2546 CPU seconds at tt, ss_hot,
   ss_cold and ff_cold, with ten runs sharing the eight cores. A 0.5 ns step cap on top took
   another 4% off at ss_cold and ff_cold with the same figures, and is not used.

Trapezoidal rule in the receive run
   With the trapezoidal rule in place of gear the first 300 ns at tt took 11801 Newton iterations
   against 14129, and whole runs at tt, ss_cold and ff_cold took 37 to 38 minutes against 47 to
   50 (eight runs sharing the machine), with the same bit errors and wake and a decision-point
   signal within 0.06 mV. At ss_hot the run stopped on a time step too small at 191 ns. Damped
   with xmu=0.4 it ran through ss_hot, ss_cold and ff_cold in 31 to 34 minutes with the same
   figures, but stopped at tt at 1.27 us. Fix: none; the bench keeps gear.

Threshold bench on the whole receiver
   Four transients of 830 ns on the whole receiver took about 65 CPU minutes a mismatch sample,
   260 of the 570 CPU minutes of a whole run. Fix: the bench runs on the threshold fixture, the
   array fixture with the whole channel behind each sampling pair, where sources stand in for the
   phase generator's flip-flops and latches. Their delays and ramps were read from 300 ns
   whole-receiver transients at tt at each of the bench's four extremes
   (scripts/phase_timing.py), and word_clk is a source with the timing of the ring's sixth
   output. The fixture has 603 transistors, so a Newton iteration costs about 0.6 of the
   receiver's, and the sources' corners add about a fifth more time points.
   With no mismatch, every channel's threshold at 1.08 V and -40 C was within 0.038 fC of the
   receiver's, and the transient took 449 CPU seconds against 728.

Corners of the phase sources
   The threshold fixture takes about 20 time points a simulated ns against 10 on the whole
   receiver, because each of its 25 pwl phase sources has eight corners a frame and every corner
   restarts the integration with a short step. Tanh steps with the same mid-crossing delays and
   20-80% times, and 100 ps instead of 10 ps edges on the tick source, took a threshold transient
   with no mismatch from 55031 to 58838 Newton iterations down to 44019 to 47553. Against the
   whole receiver its largest threshold difference stayed 0.117 fC (1.32 V, -40 C). On the array
   fixture, though, the same sources moved the sampler's reset residue from 0.175% to 0.401% at
   ff_cold and from 0.120% to 0.193% at ss_cold, and its kept share by up to 0.004, so the
   figures of that bench depend on the shape of the switch edges and not only on their timing.
   Fix: none; the sources stay pwl.

Controller outputs on the trim code nets
   In the first run on the threshold fixture the controller's digital outputs were still named
   code0 to code9, and the fixture's trim code nets code0 to code5 took the same names, so
   ngspice joined them. Every channel then decided 1 in the dark, the kernel pulse read negative
   and the post script stopped. Fix: the controller's outputs are charge0 to charge9, and a test
   fails if an XSPICE node of the bench shares its name with a net of the fixture.

Block benches
-------------

Block benches on the whole receiver
   The sampler, trimdac and pdlight benches simulated the whole receiver, whose phase generator
   alone has 608 of its 1097 transistors, and took 25 to 33, 12 to 18 and about 3 CPU minutes a
   corner. Fix: they run on the array fixture, where sources timed from whole-receiver
   transients at each corner drive the last gates of the phase generator. The fixture starts
   with the bias awake and every switch closed through the selects, so the operating point is
   defined without the wake. Four frames are left to settle in the sampler bench, because with
   two the drift of the dark frames moved the residue at tt from 0.180% to 0.190%. The three
   benches take 3.7 to 5.3, about 1.6 and 0.3 CPU minutes a corner.

Slicer probe at the wrong common mode
   The noise bench's operating point after its transient kept the transient's save list, so the
   preamplifier outputs were missing, alterparam failed, and the slicer's input pair was biased
   at the default 0.9 V instead of the output common mode (1.04 V at tt). Fix: save all before
   that operating point.

Time step too small in the noise bench
   With trim_clk added, the noise bench's transient stopped at tt on a time step too small at
   the clk node, 41 ns after release, at a 0.2 ns cap. The same transient ran through at a 0.1 ns
   cap, and also with 1 fF instead of 20 fF on trim_clk, so the stop is numerical. Fix: the noise
   bench caps its step at 0.1 ns.

Cost of the noise bench
   The noise bench took the kept share and the node capacitances from a 968 ns transient of the
   whole receiver at a 0.1 ns cap, 20 to 40 CPU minutes a corner. A first array bench that woke the
   bias inside its transient took 382 CPU seconds at tt, and its 398 ns wake alone, with every
   switch closed, took 99 in a separate run. Fix: the bench simulates the sampling array with the
   bias block, the switch drives of the phase generator (clock gate, selects, nand2_2 and inv_16)
   and the trim DACs and preamplifiers of the eight channels, 461 transistors. Pulse sources stand
   in for the ring and the strobe latches, so each window still opens and closes on the clock
   through the real select and drive. The bias starts at its operating point and the switches are
   released from power-down at 6 ns, which leaves two frames to the release instead of seven to the
   wake. At tt the kept share read 0.7737 against 0.7735 on the whole receiver, and the node
   capacitance 4.724 pF against 4.721 pF.

Dark level after the release
   With one frame left to the release, the dark hold value at ff_cold settled from -211 uV in frame
   0 to -51, -11 and -2 uV in the next three frames, and the 10 fC pulse moved the hold value read
   just after it in the same frame by 7 uV. The node capacitance read 4.331 pF against 4.347 pF
   with three frames left. Fix: two frames are left to the release, and the hold value after the
   lone bit is read a frame after the 10 fC pulse.

Diode capacitance and the step cap
   With a 0.5 ns cap the diode node capacitance read 1.273 pF at tt against 1.175 pF at 0.125 ns,
   although the light source had corners at the two reading times, because the 10 fC pulse and the
   charge sharing after it were integrated in long steps. Fix: the light source has corners every
   0.1 ns from the first reading to the second. The two caps then gave 1.160 and 1.162 pF, a kept
   share of 0.7737 and 0.7734, and an input-referred noise of 0.3986 fC rms from both.

Maximum step
   A transient written with a 10 ps print step ran with a 10 ps maximum step: 527 s for
   460 ns of the front end. Fix: 0.2 ns.

Operating point with the array floating
   With pwrdn low and the ring empty every switch is open, gmin and source stepping fail, and
   ngspice goes on from a transient operating point, which left the ring out of step with the
   light (the kept share read 0.03). Initial conditions on the floating nodes let it converge
   but started the array 0.08 V below vreset at ss_cold, and the follower took over 100 ns to
   recover in its weak direction. Initial conditions that filled the ring, so that every
   switch would be closed, left the flip-flops' inner latches inconsistent and the ring not
   one-hot (a run of ones sampled half its charge). Fix: the block benches start in
   power-down, where every switch is closed and the operating point is defined, release on a
   falling clock edge as the receiver is used, and leave seven frames to the wake.

Settling of the bias start-up
   The start-up time read 177 or 233 ns depending on the step, because the reference current
   leaves its 1% band briefly after first entering it. Fix: the release runs in its own
   transient held to 0.5 ns steps.

Control-block syntax
   ``>`` and ``<`` in ``let`` and ``if`` are taken as redirections, and measured values do not
   survive into the next transient's plot. Fix: ``gt`` and ``lt``, and values carried in
   variables.

Sampler layout
--------------

Coupling between the column lines
   The first draw ran the three nets of each unit column down to the channel on Metal4 lines
   1 um apart. Extraction gave 54 fF between s0 and r0, 20 fF between r0 and s1 and 18 fF
   between r0 and s7, so a channel that samples moved a held neighbour by 0.5% of its own step.
   Fix: the lines are 6 um apart, which gave 25 fF between s0 and r0 and left 11 fF between r0
   and s1, most of it from their neighbouring tracks in the channel below the array.

Metal5 plates too close between rows
   With the rows 27.5 um apart, the 26.97 um Metal5 bottom plates of two rows stood 0.53 um
   apart over about 21 um between the straps of each column, 90 places under the 0.6 um of
   the kit's rule M5.f beside a line wider than 10 um. The kit's KLayout deck reports none of
   them, so the sign-off DRC passed; a flat space check of merged Metal5 found them. The plates
   already enclose the MIM by the kit's minimum and cannot shrink. Fix: rows 27.6 um apart
   (0.63 um between plates), and a pytest that fails under 0.6 um between facing plates. This
   is layout geometry, not a simulation.

Opposite sides facing across the rows
   A placement that alternated signal and reference along the rows as well as up the columns
   put each unit beside the other side of the next channel. On the extracted array the sampler
   bench (whole run of signoff/sampler.toml at ceb6b7b) read a residue of 0.070% at tt, 0.214%
   at ss_hot, 0.218% at ss_cold and 0.080% at ff_cold, against 0.022%, 0.166%, 0.175% and 0.127%
   for the first draw (16731f9), because the coupling between channels became differential.
   Fix: the same side faces across the rows, and the channel tracks are ordered r0, s0, s1, r1,
   r2, s2 and so on, so that neighbouring tracks of two channels carry the same side. The
   largest differential coupling between channels fell from 15 fF (r0 to s1) to 5 fF, where a
   spare unit of channel 6 or 7 stands over another channel's reference unit. The whole run at
   bbb57bb read 0.014%, 0.135%, 0.143% and 0.169%.

Dummy node heavier than the photodiode node, open
   The extraction gives dref 84 fF of wiring capacitance against 54 fF on iph, so the dummy
   node is about 3% of the diode heavier. Most of the difference is the centre unit's own top
   plate fringe to its neighbours and to the bottom plates, not its line to the channel: that
   line on Metal3 instead of Metal4 saved only 2 fF. The difference adds to the one between the
   ideal photodiode of the benches and the cap_cmim dummy, which is larger at the wcs passives,
   and the residue on the extracted array is above the schematic's at ss_hot and ss_cold
   (0.135% and 0.143% against 0.111% and 0.120%) and below it at tt and ff_cold. The receive run
   at tt on the extracted sampler also decided ones on channels 0, 1, 3 and 5 in the first frame
   after release and read a wake of 52 ns against 20 ns on the schematic, most likely from the
   same difference, because both nodes fall from vdd in that frame (not checked). A dummy unit about 3% smaller (25.38 um square, with xdiode of the schematic
   changed to match) would balance the two nodes at tt. It has not been tried.

Blocks without a layout in the drawn configuration
   With the bias block, trim DACs and preamplifiers listed as cells with an empty layout in
   signoff/sampler.toml, signoff judged drawn_kept_share as met on the schematic only, and the
   row failed. Fix: those blocks are included as schematic subcircuits through the
   configuration's spice include, and the sampler is its only cell, so the bench holds the
   extracted array with its loads as schematic. signoff notes the kit devices that stand in no
   layout.

Photodiode node over its budget, open
   The noise bench's own array transient at tt on the extracted sampler reads 1.208 pF on the
   photodiode node with its 1 pF diode, so the switch drains and wiring add 0.208 pF against the
   plan's 0.2 pF (0.160 pF on the schematic with 20 fF of estimated wiring). Extraction gives iph
   54 fF of wiring, 35 fF of which is the coupling between the source and drain stripes of its
   eight switches, which the device model does not carry. The kept share is still above the
   schematic's at every corner (0.7719 at ff_cold), so no fix has been tried.

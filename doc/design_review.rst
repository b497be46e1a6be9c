Design review
=============

The plan was reviewed before design work, from the requirements and the plan alone. A second
reading of the plan added five cases (24 to 28), and a review of their fixes five more (29 to 33). Each failing case below was worked by hand or with short
simulations of the kit's transistors; the fix is the one the design now carries. "Covered by"
names the bench, row or test that exercises the case, or says plainly that nothing does yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 1
     - ss_cold, 28 fC: a 1.5 kOhm sampling switch keeps f = 0.68 of a bit, a zero after ones
       samples 9.0 fC
     - serious
     - sampling switches 40 um in four fingers, n-well at vreset (no back bias), about 0.2 kOhm
       at ss_cold; drains on the photodiode node counted in a
     - row sampler_kept_share (sampler bench) at every corner; receive at every corner
   * - 2
     - ss_cold, 28 fC: a slow reset leaves a third of the last sample
     - serious
     - reset switches as large as the sampling switches, tau about 0.9 ns in a 7.8 ns reset
     - row sampler_residue (sampler bench, 36 fC sample) at every corner; receive with runs of ones
   * - 3
     - the trim search truncates: balance at 25.98 gives code 37 and 11.02 fC
     - serious
     - half-code unit on trim_search in every trim DAC, on the signal side, so that the search
       returns the code nearest balance
     - row dac_search_shift (trimcharge bench, -0.5 codes) at every corner; the trim search
       itself is not built
   * - 4
     - vstep through rppd alone drifts 3.1% over temperature
     - serious
     - vstep through rppd with 12% rhigh, from a current proportional to kT/q over rsil
     - row vstep_drift (vstep bench); met at tt and ff_cold, missed at ss (listed)
   * - 5
     - the DAC's load pulls vstep down 4.7%
     - serious
     - vstep set at 0.238 V under the load of eight DACs at 125 MHz
     - row vstep_loaded (vstep bench)
   * - 6
     - preamplifier pair out of saturation at 1.08 V and 85 C
     - serious
     - vreset about 0.7 V, two stages, operating points checked at 1.08 V and 85 C
     - rows preamp_headroom and preamp_gain_drift (preamp bench); threshold row
   * - 7
     - a clock-gate cell on clk draws 1.6 to 2.2 uA in power-down
     - serious
     - a static nand2 with the inverted pwrdn is the only load on clk
     - powerdown_current (receive bench)
   * - 8
     - 28 full-receiver transients take about 4 hours a landing
     - serious
     - one receive run a corner with both charges, one threshold run a mismatch sample, under
       1100 transistors (1097 now); the block rows and the noise bench's kept share run on
       fixtures of the sampling array (about 470 transistors) and the threshold bench on the
       sampling array with whole channels (603 transistors) instead of the whole receiver; the
       receive bench factors with KLU, about 41 CPU minutes a corner
     - CI log; transistor count by scripts/netlist.py and its test; run times in the README
   * - 9
     - balance code 0 is not flagged
     - minor
     - out_of_range at balance code 0 and above 51
     - trim cases at both ends of the range in tests/test_trim_sar.py (Icarus); the logic bench row is not built
       (listed)
   * - 10
     - noise quoted in sampled charge reads low
     - minor
     - noise quoted input-referred, sampled-charge noise divided by f
     - noise bench prints both
   * - 11
     - one stage cannot give a gain near 10
     - serious
     - two resistor-loaded stages, the second at a third of the current
     - rows preamp_headroom and preamp_gain_drift
   * - 12
     - codes changed at the word edge make trim read a stale word
     - serious
     - trim_sar changes a channel's code in its reset phase and reads its decision six bits later
     - the trim case with the slicer one frame late in tests/test_trim_sar.py (Icarus), which also fails on a code change
       away from the channel's reset-phase edge; trim in the receive and threshold benches
   * - 13
     - a rising DAC step puts the threshold at -12 fC
     - serious
     - units rest at vstep through NMOS switches and step down to vss
     - row dac_step_sign (trimdac bench); receive at tt
   * - 14
     - a DAC step 100 ps ahead of the switch moves 9% of its charge to the next channel
     - serious
     - the DAC steps at the falling clock edge inside phase k+1
     - row dac_diode_charge (trimdac bench) at every corner
   * - 15
     - trim decisions near balance carry 0.5 fC rms on silicon
     - minor
     - majority of VOTES decisions a bit
     - the noisy trim case at VOTES 15 in tests/test_trim_sar.py (Icarus); the logic bench row is not built (listed)
   * - 16
     - no start rule for the trim, no rule for power-down during it
     - serious
     - search starts at least 1 us after release and restarts after any power-down
     - the trim cases with a late start and with power-down in the middle of a search in
       tests/test_trim_sar.py (Icarus); the logic bench row is not built (listed)
   * - 17
     - ngspice reset drops option temp, so a trim can run at the corner's temperature
     - serious
     - temperature and supply set again after every reset, and printed beside the figures
     - threshold bench prints them at each extreme
   * - 18
     - ibias_trim scales the threshold
     - minor
     - ibias_trim is the absolute adjustment at test, at mid-code in every bench
     - every bench holds code 4
   * - 19
     - a 32 um single-finger PMOS reads 1.19 kOhm at ss_cold
     - minor
     - fingers of at most 10 um everywhere, including the gm/ID tables
     - gmid/make_tables.py; row sampler_kept_share
   * - 20
     - the non-overlap gap cannot be held to 100 to 200 ps
     - minor
     - the gap is one inverter plus the switch's threshold on the gate edge; measured 0.11 ns at
       tt and 0.13 ns at ss_cold
     - row sampler_kept_share at ff_cold and ss_cold
   * - 21
     - wake leaves out the sampling array
     - serious
     - vreset follower sized to restore 74 pF within 400 ns; the array waits at vdd in power-down
     - row vreset_restore (bias bench); wake_time (receive bench)
   * - 22
     - a 1.14 um square MIM unit is under the 1.30 um2 minimum
     - minor
     - units of 1.15 um square (1.3225 um2, 2.17 fF)
     - row dac_step_sign; DRC once drawn
   * - 23
     - slicer noise and corner threshold errors missing from the model
     - serious
     - the noise bench prints the slicer's share; the model will take it
     - noise bench; the model is not built

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 24
     - a trim search restarted by power-down decides its MSB during the wake, so a channel
       balancing at 25.5 ends at code 44 and 18.5 fC
     - serious
     - trim_sar takes pwrdn and waits 128 clocks after release and after reset before its first
       trial, restarting from the MSB
     - the trim case with power-down in the middle of a search and wrong decisions for 1 us
       after release in tests/test_trim_sar.py (Icarus); the logic bench row is not built (listed)
   * - 25
     - trim logic clocked on clk draws about 98 uA in power-down, which a d_cosim controller
       never shows
     - serious
     - trim_sar runs on trim_clk, which phases takes from the gated clock and holds low in
       power-down, behind a clock gate that opens only during a search
     - trim_clk is loaded with 20 fF in every receiver bench, so powerdown_current includes its
       driver; the trim case that counts gated-clock edges in power-down and after done in
       tests/test_trim_sar.py (Icarus); the flow's leakage and clock-gate current are not built
       (listed)
   * - 26
     - the vreset driver is budgeted for half the array's charge, in one direction
     - serious
     - superseded by 29 and 30: the array rests at vdd in power-down and the PMOS follower pulls
       it down at release
     - rows vreset_restore (74 pF from vdd) and bias_wake; wake_time, whose bench starts in
       power-down
   * - 27
     - ibias_trim changed after the search unbalances the channels
     - serious
     - the trim search is run again after any change of ibias_trim, which then stays fixed
     - datasheet, trim procedure; every bench holds ibias_trim at code 4
   * - 28
     - light in power-down pulls the photodiode node below vss, about 1.8 V across a sampling
       switch's gate oxide
     - serious
     - superseded by 37: every sampling and reset switch is closed in power-down, so iph is
       held at vdd through the array and vreset. The NMOS clamps to vss of the later plan were
       dropped: in a trial iph dipped 16 mV below vss at release, and at ff_cold an open
       switch's gate sits at the 1.32 V limit itself
     - row powerdown_light_oxide (pdlight bench, 1.5 uA of light in power-down) at every corner

Review of the second review's fixes
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 29
     - an NMOS follower cannot make 0.7 V from 1.08 V at -40 C
     - serious
     - vreset from a 100 um PMOS follower in its own n-well, its gate set by a replica from the
       reference
     - row vreset_level (bias bench) at every corner; wake_time
   * - 30
     - the array has no fixed rest in power-down
     - serious
     - vreset is pulled to vdd and the reset switches are closed in power-down, so the array rests
       at vdd after any sleep
     - rows vreset_restore and bias_wake; wake_time, whose bench starts in power-down
   * - 31
     - trim_sar samples word_clk in a race with trim_clk
     - serious
     - word_clk is sampled on the falling edge of trim_clk and data on the rising edge
     - the trim case with word_clk launched 0.15 ns before the capturing edge in tests/test_trim_sar.py (Icarus);
       the flow's slack rows are not built (listed)
   * - 32
     - trim_sar cannot see pwrdn on a clock that stops in power-down
     - serious
     - pwrdn clears the search state and the wait counter asynchronously, never the codes, and
       its release is synchronised by two flip-flops on trim_clk
     - the trim case with a 2 ns power-down while trim_clk is stopped in tests/test_trim_sar.py (Icarus); the
       logic bench and reset test rows are not built (listed)
   * - 33
     - the clamps open at release before vreset has restored the array
     - minor
     - superseded by 37: with no clamps the case does not arise, because iph leaves power-down
       at vdd and a sampling switch holds it from the first clock edge, so the release counter
       was dropped
     - wake_time at every corner; row powerdown_light_oxide covers power-down

Review of the first cut
-----------------------

The landed first cut was read against the specification and the plan, with short simulations
of the trim DAC, a d_cosim model across ngspice's reset, and the bias on slow supply ramps.
Findings 37 and 38 changed the plan to follow what was built and measured.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - 34
     - the half-code unit on the reference side moves the flip point the same way as a higher
       code, so the search returns round(c0) - 1 and every trimmed threshold lands 0.5 to
       1.5 fC low (c0 = 25.45 ends at code 36 and 10.49 fC)
     - serious
     - the half-code unit stands on the signal side, so the search returns the code nearest
       balance
     - row dac_search_shift (trim_search shift of -0.5 code within 0.05) at every corner; the
       trim cases c0 = 25.45 to 37 and c0 = 25.98 to 38 in tests/test_trim_sar.py;
       threshold_error
   * - 35
     - a d_cosim model restarts from its reset at every ngspice reset, so a corner's transient
       would start from the reset codes or trim again at the corner's temperature
     - serious
     - the trim has its own transient at 27 C and 1.2 V; its 48 codes are read at its end and
       drive the code pins from sources set with alterparam in every later transient of the
       same die
     - the receive and threshold post-processing (benches/trim_check.py) fail unless the trim
       ran at 27.0 C and 1.2 V, finished, and every later transient held its codes; the codes
       are printed beside the figures
   * - 36
     - an m= group of DAC units takes one mismatch draw, so the 12-code step read a sigma of
       0.235 fC against 0.053 fC with separate units
     - minor (pessimistic)
     - every trim DAC unit is its own instance
     - row dac_step_mismatch (sigma of the 12-code step over 30 seeds, trimcharge bench)
   * - 37
     - the release hold and NMOS clamps of findings 28 and 33 are worse than the built
       power-down: at ff_cold an open switch's gate sits 1.32 V above a clamped iph, and the
       hold cost 830 ns of wake
     - serious (plan)
     - the plan follows the built power-down, with every switch closed, iph, the dummy node and
       the array at vdd, and no release hold or clamps; findings 28 and 33 are superseded. The
       whole run of fb8717e measured the wake at 20, 68, 100 and 60 ns at tt, ss_hot, ss_cold
       and ff_cold (schematic), and that of 6bec40d, with the trim in the loop and the sampler
       extracted, at 52, 100, 124 and 60 ns
     - row powerdown_light_oxide (pdlight bench) and wake_time at every corner
   * - 38
     - four receive runs and four threshold samples need about 290 CPU minutes, more than a
       200-minute budget
     - serious (plan)
     - the budget is set in wall time on the 8-core machines: the whole run under 90 minutes,
       no single run over 60 CPU minutes
     - the README's record of the whole run's wall and CPU time

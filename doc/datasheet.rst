Fiemux datasheet
================

Fiemux is a 125 Mb/s optical burst receiver macro for IHP SG13G2. It takes 24 to 28 fC per
8 ns bit from an on-chip PIN photodiode of 1 pF, with its cathode on ``iph`` and its anode on
the substrate, and delivers eight decisions every 64 ns. Eight clock phases each steer one bit
of photocurrent onto their own 4 pF sampling capacitor. A channel holds its bit for six bit
periods while a two-stage preamplifier and a StrongARM slicer decide, and resets it in the
eighth, so every analog block works at one eighth of the bit rate.

The figures measured so far, with the run that made each one, are in the README.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``iph``
     - analog in
     - photodiode cathode; light pulls current out of it
   * - ``clk``
     - in
     - 125 MHz bit clock, one static nand2 input
   * - ``pwrdn``
     - in
     - power-down, active high
   * - ``dac_code[47:0]``
     - in
     - trim codes, six bits a channel, channel k on bits 6k+5 to 6k; held through power-down
   * - ``trim_search``
     - in
     - half-code unit on; high only during the trim search
   * - ``ibias_trim[2:0]``
     - in
     - reference current trim, about 5% a step, code 4 nominal
   * - ``data[7:0]``
     - out
     - latched decisions, bit k from the bit sampled in phase k
   * - ``word_clk``
     - out
     - rises at the start of phase 6, when the eight latches hold one frame
   * - ``trim_clk``
     - out
     - the gated bit clock for the trim logic, low throughout power-down

Operation
---------

Phase k is the bit period that starts at the k-th rising edge of ``clk`` after the phase ring
has started; the light of bit k must arrive within it. Channel k's switches follow the clock's
rising edges with the delay of three gates, 0.39 ns at tt and 0.63 ns at ss_cold (schematic,
phases driver run at each corner), so a bit's boundary is best placed that much after the
rising edge. Benches place it on the edge, which is the conservative case.

A channel keeps a share f of its own bit and the photodiode keeps the rest, which goes to the
next channel. A long run of ones samples the full charge, a one after zeros samples fQ and a
zero after ones (1 - f)Q. The decision threshold is 12 fC of sampled charge, which sets the
input range of 24 to 28 fC a bit for f of about 0.77.

The user's logic captures ``data[7:0]`` at the rising edge of ``word_clk``. Bit k of a word
comes from the bit sampled in phase k of the frame before the one in which ``word_clk`` rose.

Power-down
----------

With ``pwrdn`` high the bias, the preamplifier tails, ``vstep`` and the clock are off and the
phase ring is held empty. Every sampling and reset switch is closed and ``vreset`` is pulled to
``vdd``, so the sampling array, the photodiode and its dummy wait at ``vdd``. Light during
power-down draws its photocurrent from ``vdd`` and cannot pull ``iph`` below ground. The
decision latches keep their last values, so the words of the first 600 ns after release are to
be discarded. The trim codes are pins and are held by the user through power-down. ``trim_clk``
stays low throughout power-down, so logic clocked by it does not toggle while the receiver sleeps.

Trim
----

The thresholds are trimmed once, at 27 C and 1.2 V with the input dark, at least 1 us after
power-down is released. For each channel the trim search finds the code that balances the
slicer with ``trim_search`` high, then adds 12 codes for the 12 fC threshold. ``ibias_trim``
scales every threshold by about 5% a step and is the absolute adjustment at test. The trim
search must be run again after any change of ``ibias_trim``, and ``ibias_trim`` then stays
fixed, because the offset that each channel's code cancels scales with it too.

The trim search logic is not built yet, and every bench applies the nominal code of an ideal
channel, 37, on every channel.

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
has started; the light of bit k must arrive within it. If ``pwrdn`` falls while ``clk`` is low,
the ring starts at the next rising edge of ``clk``. If it falls while ``clk`` is high, the ring
can start at once, with a short first phase; it is then one bit ahead of a count of rising
edges from the release, and every word is rotated by one bit against that count. Releasing
``pwrdn`` while ``clk`` is low avoids this.

Channel k's switches follow the clock's rising edges after the delay of the clock gate, the
select and the switch drive, so a bit's boundary is best placed that much after the rising
edge. Benches place it on the edge, which is the conservative case.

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

The thresholds are trimmed by the trim logic ``trim_sar``, which runs on ``trim_clk``, reads
``data[7:0]`` and drives ``dac_code[47:0]`` and ``trim_search``. The trim is run once at 27 C
and 1.2 V with the input dark. For each channel the logic finds the code that balances the
slicer with ``trim_search`` high, then adds 12 codes for the 12 fC threshold, saturating at 63.
``ibias_trim`` scales every threshold by about 5% a step and is the absolute adjustment at
test. The trim must be run again after any change of ``ibias_trim``, and ``ibias_trim`` then
stays fixed, because the offset that each channel's code cancels scales with it too.

A search runs while ``start`` is high and ``done`` is low. It waits 128 cycles of
``trim_clk`` (1.02 us) after reset and after every power-down release before its first trial,
so that no decision is taken while the bias settles. The six bits are tried from the MSB, and
each is kept by the majority of 15 decisions, one a frame, with the eight channels searched
together. A search therefore takes the wait and 91 frames, about 6.9 us. Each channel's code
changes only at the start of that channel's reset phase. The half-code unit that
``trim_search`` turns on places the flip point half a code above balance, so the search ends
on the code nearest balance and the threshold within half a code of 12 fC at 27 C and 1.2 V.
``out_of_range`` flags a channel whose balance code is 0 or above 51, whose offset the trim
cannot cancel.

A power-down or a fall of ``start`` during a search restarts it from the MSB after the full
wait, and the codes are held meanwhile. Once ``done`` is high it stays high until ``rst_n``,
so later power-downs of a trimmed receiver never start another search. The logic's registers
are clocked through an sg13g2_lgcp_1 clock gate that is open only during a search, so none of
them toggles after the trim or in power-down.

.. list-table:: trim_sar ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``trim_clk``
     - in
     - the receiver's ``trim_clk``
   * - ``word_clk``
     - in
     - the receiver's ``word_clk``, sampled on falling edges of ``trim_clk``
   * - ``rst_n``
     - in
     - asynchronous reset, active low; clears the search, ``done`` and ``out_of_range`` and
       sets every code to 37
   * - ``pwrdn``
     - in
     - the receiver's ``pwrdn``; clears the search asynchronously, never the codes
   * - ``start``
     - in
     - high to run the search
   * - ``data[7:0]``
     - in
     - the receiver's decisions
   * - ``dac_code[47:0]``
     - out
     - to the receiver's ``dac_code``, six bits a channel, channel k on bits 6k+5 to 6k
   * - ``trim_search``
     - out
     - to the receiver's ``trim_search``; high from reset release with ``start`` high until
       ``done``
   * - ``out_of_range[7:0]``
     - out
     - bit k set when channel k's balance code is 0 or above 51
   * - ``done``
     - out
     - high from the end of the search until ``rst_n``

The receive and threshold benches run trim_sar through d_cosim with one decision a bit and a
wait of 8 clocks, because their transients carry no noise. Each trims its die once in a
transient of its own at 27 C and 1.2 V, and drives the codes that it read at the end of that
transient from sources in every later transient.

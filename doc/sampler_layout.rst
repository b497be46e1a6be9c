Sampler layout
==============

The sampling array and its switch row are drawn by ``layout/sampler.py`` with gdstk, and ``make
layout`` writes ``build/layout/sampler.gds`` and the picture ``doc/sampler.png`` (generated, with
``layout/png.py``). The cell is ``sampler`` of ``spice/sampler.spice`` and keeps its port order.
The configuration ``signoff/sampler.toml`` checks it with the kit's KLayout DRC deck, LVS by Magic
and netgen, and the sampler bench on the extracted netlist. The bias block, trim DACs and
preamplifiers of that bench stay schematic.

.. image:: sampler.png

Floorplan
---------

The 65 cap_cmim units of 25.77 um square stand in a grid of 5 rows by 13 columns, inside a ring
of 40 dummy units whose plates are both on vss. The unit pitch is 29.5 um across and 27.6 um up.
The gap on the right of each unit holds its top plate tab, its TopVia1 and the stack down to
Metal4. Between two rows the 26.97 um Metal5 bottom plates stand 0.63 um apart, above the 0.6 um
that the kit's rule M5.f asks beside a line wider than 10 um over a run of more than 10 um. The
diode dummy (dref) is the centre unit. Every hold capacitor is four units in two pairs
mirrored through the centre, so its centroid is the centre unit. Each channel's signal and
reference units alternate up a column and down the mirrored column. Channels 6 and 7 use the
centre column and the spare pairs of the top and bottom rows.

============  ===================================================================
inner column  units from the bottom row up
============  ===================================================================
j (0 to 5)    sj, rj, sj, rj, then the spare pair of channel 6 or 7
6             s6, r6, dref, r6, s6
12 - j        the spare pair of channel 6 or 7, then rj, sj, rj, sj
============  ===================================================================

The bottom plates are joined on Metal5 by short straps across the gaps, so that no plate is wide
enough to need slots, and reach the substrate ties through one Metal4 line at the lower left
corner. Each net of a column runs down under the plates on its own Metal4 line, 6 um from the
next, to a channel of Metal3 tracks below the array. From the bottom these are iph, dref and
then r0, s0, s1, r1, r2, s2 and so on, so that neighbouring tracks of two channels carry the
same side. Across the rows, too, each unit faces the same side of the next channel, so the
coupling between channels is mostly common mode.

The 32 PMOS switches (w=40u l=0.13u ng=4, fingers of 10 um) stand in one row below that
channel, all in the same orientation, in one n-well tied to vreset along its lower edge. The
sixteen sampling switches are in the middle, each signal switch beside its reference switch, so
the photodiode track is only 112 um long. The reset switches of channels 0 to
3 are on the left and of channels 4 to 7 on the right. The gate lines sw_b0 to sw_b7 and
vreset run on Metal3 below the row, and a substrate tie stripe under them carries vss. Every
port is labelled on its Metal3 track in the top cell, and so is dref, which the benches probe.

Figures
-------

The whole ``signoff run signoff/sampler.toml`` of commit fe8907d (in ``.ci/run``, in a fresh clone)
passed on the present layout: no DRC error, an LVS
match of 49 devices and 27 ports (parallel fingers and units merged, and the 40 ring dummies
dropped as shorted), and drawn_kept_share at its four corners. The sampler bench ran on the
array fixture with the extracted sampler and the bias block, trim DACs and preamplifiers as
schematic. The schematic figures are those of the whole run of
fb8717e on the same fixture.

=======  =====================  =====================  ===================
corner   kept share, extracted  kept share, schematic  residue, extracted
=======  =====================  =====================  ===================
tt       0.7784                 0.7732                 0.013%
ss_hot   0.7753                 0.7707                 0.136%
ss_cold  0.7730                 0.7684                 0.144%
ff_cold  0.7719                 0.7664                 0.169%
=======  =====================  =====================  ===================

The limit of drawn_kept_share is 0.755. The residue row (0.1%) belongs to the receiver's
configuration and stays open there.

The cell is 441.5 um by 246.3 um (0.109 mm2). The array with its ring is 440.0 um by 192.6 um
(0.085 mm2), and the switch row with its two channels adds 53.8 um of height (0.024 mm2). The
capacitances below are the wiring capacitance to every other net in the netlist that the whole
run of fe8907d extracted from the present layout (capacitance only), beside the estimated loads
that the schematic simulations carried. The switches' junction and gate capacitances are in
their models and not included.

=================  =========  ===========================================
net                extracted  estimate in the schematic simulations
=================  =========  ===========================================
iph                53.8 fF    20 fF
dref               84.1 fF    none
sw_b0 to sw_b7     13 to 25   40 fF each
s0 to s7, r0 to    106 to     15 fF each in the fixtures' channel loads,
r7                 149 fF     which stay
=================  =========  ===========================================

Of the photodiode node's 53.8 fF, 35 fF is the coupling between the metal stripes of the drain
and source of its own eight switches, which the schematic counts only as device overlap. The
dummy node carries 30 fF more than the photodiode node, mostly the fringe of the centre unit's
top plate to its neighbours and to the bottom plates, so the two input nodes differ by about 3%
of the 1 pF diode.

The receiver's configuration simulates the sampler extracted in every bench that holds it. Single
runs of its benches at tt (``signoff sim signoff/fiemux.toml BENCH --corner tt`` on the layout of
bbb57bb, with rows 27.5 um apart, extracted sampler, other blocks schematic) read:

=========  ==========================================  ===========  ==========================
bench      figure                                      extracted    schematic, whole run of
                                                                    fb8717e
=========  ==========================================  ===========  ==========================
sampler    kept share                                  0.7783       0.7732
sampler    residue                                     0.014%       0.033%
trimdac    settling                                    0.441 ns     0.415 ns
trimdac    DAC charge on the photodiode node           0.096 fC     0.107 fC
noise      kept share                                  0.7786       0.7737 (own runs)
noise      photodiode node with the 1 pF diode         1.208 pF     1.160 pF (own runs)
noise      sampling node                               4.793 pF     4.724 pF (own runs)
noise      input-referred noise                        0.400 fC     0.394 fC
receive    bit errors at 24 and 28 fC                  0            0
receive    wake                                        52 ns        20 ns
receive    receive power                               2.148 mW     2.159 mW
receive    power-down current                          0.348 uA     0.351 uA
receive    decision-point signal at 24 fC              30.19 mV     30.77 mV
=========  ==========================================  ===========  ==========================

The receive run at tt took 19 wall minutes with two other simulations on the machine. Runs of
the receive bench at ss_cold and ff_cold on the same layout read no bit error, a wake of 124 ns
and 60 ns (100 ns and 60 ns on the schematic), a receive power of 1.565 mW and 2.827 mW, and a
decision-point signal of 26.83 mV and 32.78 mV (27.28 mV and 33.43 mV). The receive bench has
not been run at ss_hot on the extracted sampler, nor has the threshold bench.

The photodiode node's added capacitance (1.208 pF less the 1 pF diode) is 0.208 pF, just over the
0.2 pF that the plan allows for the switch drains and wiring. The kept share, which that budget
protects, is nonetheless higher than the schematic's at every corner.

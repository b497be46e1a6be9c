Crossed corners
===============

The locked corners cross slow transistors with slow passives and fast with fast. The block
benches were also run once at four crossings inside the specification's supply and temperature
ranges, defined in signoff/crossed/crossed.toml and run by ``make crossed`` outside CI. The
figures below are schematic simulations from that run, made on commit 9086873 with the
crossed configuration added. The vstep bench's step cap and the slicer bench's search changed
after it, and both reproduce their figures at tt within 0.0005% and 0.02 mV.

========================  =======  ========  ======  =======
corner                    process  passives  supply  temp
========================  =======  ========  ======  =======
ss_cold_high              ss       wcs       1.32 V  -40 C
ff_hot_low                ff       bcs       1.08 V  85 C
ss_hot_bcs                ss       bcs       1.08 V  85 C
ff_cold_wcs               ff       wcs       1.32 V  -40 C
========================  =======  ========  ======  =======

Results
-------

==============================  ==============  ============  ==========  ==========  ===========
row                             limit           ss_cold_high  ff_hot_low  ss_hot_bcs  ff_cold_wcs
==============================  ==============  ============  ==========  ==========  ===========
bias_startup (ns)               500             267           216         329         298
bias_wake (ns)                  400             309           216         329         341
vreset_restore (ns)             400             303           290         192         343
vreset_level (V)                0.62 to 0.8     0.795         **0.610**   0.746       0.666
bias_supply (uA)                200 at tt       154           211         205         160
bias_powerdown (nA)             100 at tt       0.2           404         18          3.5
preamp_headroom (V)             0.3 min         0.400         0.346       0.413       0.325
preamp_gain_drift (%)           5               3.16          2.87        2.40        3.92
preamp_settling (ns)            40              25.9          24.1        24.1        26.0
preamplifier gain at 27 C                       11.04         9.60        8.54        12.42
vstep_drift (%)                 0.35            **0.743**     0.315       **1.262**   **0.515**
vstep_loaded (V)                0.219 to 0.242  0.2163        0.2436      0.2384      0.2225
                                at tt
sampler_kept_share              0.755 min       0.7898        **0.7509**  **0.7442**  0.7932
sampler_residue (%)             0.1             **0.101**     **0.192**   **0.192**   **0.107**
dac_step_sign                   1 min           1             1           1           1
dac_settling (ns)               1               0.466         0.390       0.527       0.350
dac_diode_charge (fC)           0.05            **0.108**     **0.106**   **0.098**   **0.115**
dac_search_shift (codes)        -0.55 to -0.45  -0.500        -0.500      -0.500      -0.500
DAC 12-code step (fC)                           13.09         10.90       10.90       13.09
powerdown_light_oxide (V)       1.32            1.320         1.080       1.080       1.320
slicer_resolution (ns)          2               0.934         1.277       1.679       0.735
noise (fC rms)                  0.8             0.352         0.429       0.453       0.337
==============================  ==============  ============  ==========  ==========  ===========

Figures in bold miss their limit. The dac_search_shift row and the DAC step from code 25 to 37
come from the trimcharge bench, which was added later and run at the crossings on commit 8c98982
(schematic, vstep ideal at 0.2306 V, so the step follows the cap_cmim corner alone). Rows that
the specification states at tt alone (bias_supply, bias_powerdown, vstep_loaded) are shown for
reference. The sampler, trimdac and pdlight benches run on the array fixture, which picks its
switch timing from the supply alone, so at ff_hot_low they use the timing of the ss process at
1.08 V. The noise bench, with its own array transient, read a kept share of 0.759 there.

Two rows that hold at the locked corners miss at a crossing, and both stand in signoff/pending:

- The kept share falls to 0.744 with ss transistors and bcs passives at 1.08 V and 85 C. The
  sampling capacitors are about 10% smaller there while the photodiode stays at 1 pF, and the
  switches are at their slowest. At ff_cold, which also has bcs passives, it is 0.766.
- vreset falls to 0.610 V with ff transistors and bcs passives at 1.08 V and 85 C, and rises to
  0.795 V at ss_cold_high. The spread of 0.185 V is wider than the window of 0.18 V, because the
  follower's gate resistor tracks temperature but not the process and passive corners together.

The residue, vstep drift and DAC diode charge, which miss at the locked corners too, miss by
similar margins here.

Whole receiver
--------------

The phase generator has no block bench of its own, so the receive bench ran at the four
crossings (``make crossed CROSSED_BENCHES=receive``, commit a5de62e, schematic, 41 CPU minutes a
run).

==============================  ==========  ============  ==========  ==========  ===========
figure                          limit       ss_cold_high  ff_hot_low  ss_hot_bcs  ff_cold_wcs
==============================  ==========  ============  ==========  ==========  ===========
bit errors at 24 and 28 fC      0           0             0           0           0
wake_time (ns)                  1000        76            20          68          68
receive_power (mW)              2.4 at tt   2.069         2.239       2.109       2.227
powerdown_current (uA)          2 at tt     0.012         10.8        0.930       0.152
decision-point signal (mV)                  31.30         29.00       25.08       36.22
==============================  ==========  ============  ==========  ==========  ===========

The power-down current at ff_hot_low is the leakage of fast transistors at 85 C. The
specification states that row at typical, where it reads 0.351 uA.

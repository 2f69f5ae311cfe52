Crossings of supply and temperature
===================================

The specification's corners pair the slow process with the cold end and the fast process with
the hot end (ss_cold at -40 C, ff_hot at 125 C). The crossings take the other pairings: ff at
-40 C and ss at 125 C, each at both ends of the supply, 3.0 and 5.5 V, with VCCD at 1.8 V as
``make sim`` sets it. They are run outside CI to find what the corners miss.

Every table below comes from runs at commit a0c97d3, the circuit after the amplifier's margin
change (a fourth folding sink a side, NMOS cascodes w=20 l=1, Cc 0.65 pF), with each net between
blocks loaded once at the top level. The loop, psrr and noise benches reach their operating point
from a power-up transient and stop if VREF or VA is off the regulating state.

Whole circuit
-------------

Each crossing was run twice. At commit a0c97d3 ``make sim`` simulated every block from its
schematic, the core included, because it wrote a point configuration of its own without the
core's layout key (it now carries that key, so ``make sim`` simulates the
extracted core as sign-off does). signoff's note for each of those runs reads "Schematic of culvref_trim, culvref_shift,
culvref_core, ..." and the run's ``netlists/`` holds ``culvref_core.schematic.spice``. The same
decks were then run through ``signoff/culvref.toml`` at the crossing, which simulates the
C-extracted core (``netlists/culvref_core.spice``, "extracted by Magic") with the other blocks as
schematics. The passives follow the process (low at ff, high at ss) in both.

::

   make sim CORNER=ff TEMP=-40 VDD=3.0 SIM_BENCHES=vref
   signoff sim signoff/culvref.toml vref psrr loop startup noise sequencing --corner ff_hot \
       --at temp=-40 --at vdd=3.0 --at vccd=1.8 --samples 0 -j 1

``make sim`` was run once for each of its six decks (vref, psrr, loop, startup, noise,
sequencing) so that every deck keeps its own run folder. The extracted runs at ss take
``--corner ss_cold --at temp=125``. The first extracted run (ff, -40 C, 3.0 V) was made without
``--samples 0`` and so also ran the 20 seeds of untrimmed_spread (below).

ff, -40 C, 3.0 V
~~~~~~~~~~~~~~~~

=============================  ==============  ==============  ==============================
figure                         schematic       extracted core  limit (row)
=============================  ==============  ==============  ==============================
vref.vref_v                    1.2135 V        1.2135 V        1.20 to 1.26 V (vref_typical)
vref.error_pct                 0.21 %          0.21 %          at most 4 % (vref_corners)
vref.idd_ua                    19.0 uA         19.0 uA         at most 60 uA (supply_current)
loop.pm_deg                    65.9 deg        64.6 deg        at least 50 deg (phase_margin)
psrr.psrr_10k_db               63.5 dB         65.4 dB         at least 40 dB (psrr_10k)
psrr.out1_ratio_10k            1.003           1.003
noise.vn_1k_uv                 1.658 uV/rtHz   1.658 uV/rtHz   at most 1 uV/rtHz (noise_1k, stretch)
noise.vn_raw_uv                1.656 uV/rtHz   1.656 uV/rtHz
startup.settle_us              23.1 us         23.1 us         at most 50 us (startup)
startup.final_error_pct        0.21 %          0.21 %          at most 4 % (startup_level)
sequencing.deviation_pct       0.0004 %        0.0004 %        at most 1 % (vccd_sequencing)
=============================  ==============  ==============  ==============================

ff, -40 C, 5.5 V
~~~~~~~~~~~~~~~~

=============================  ==============  ==============  ==============================
figure                         schematic       extracted core  limit (row)
=============================  ==============  ==============  ==============================
vref.vref_v                    1.2135 V        1.2135 V        1.20 to 1.26 V (vref_typical)
vref.error_pct                 0.21 %          0.21 %          at most 4 % (vref_corners)
vref.idd_ua                    20.5 uA         20.5 uA         at most 60 uA (supply_current)
loop.pm_deg                    64.8 deg        63.4 deg        at least 50 deg (phase_margin)
psrr.psrr_10k_db               55.8 dB         56.7 dB         at least 40 dB (psrr_10k)
psrr.out1_ratio_10k            1.009           1.009
noise.vn_1k_uv                 1.629 uV/rtHz   1.629 uV/rtHz   at most 1 uV/rtHz (noise_1k, stretch)
noise.vn_raw_uv                1.617 uV/rtHz   1.617 uV/rtHz
startup.settle_us              16.3 us         16.3 us         at most 50 us (startup)
startup.final_error_pct        0.21 %          0.21 %          at most 4 % (startup_level)
sequencing.deviation_pct       0.0014 %        0.0014 %        at most 1 % (vccd_sequencing)
=============================  ==============  ==============  ==============================

ss, 125 C, 3.0 V
~~~~~~~~~~~~~~~~

=============================  ==============  ==============  ==============================
figure                         schematic       extracted core  limit (row)
=============================  ==============  ==============  ==============================
vref.vref_v                    1.2086 V        1.2086 V        1.20 to 1.26 V (vref_typical)
vref.error_pct                 0.61 %          0.61 %          at most 4 % (vref_corners)
vref.idd_ua                    23.7 uA         23.7 uA         at most 60 uA (supply_current)
loop.pm_deg                    70.2 deg        69.8 deg        at least 50 deg (phase_margin)
psrr.psrr_10k_db               60.7 dB         62.4 dB         at least 40 dB (psrr_10k)
psrr.out1_ratio_10k            1.003           1.003
noise.vn_1k_uv                 1.719 uV/rtHz   1.719 uV/rtHz   at most 1 uV/rtHz (noise_1k, stretch)
noise.vn_raw_uv                1.717 uV/rtHz   1.717 uV/rtHz
startup.settle_us              20.7 us         20.6 us         at most 50 us (startup)
startup.final_error_pct        0.61 %          0.61 %          at most 4 % (startup_level)
sequencing.deviation_pct       0.0002 %        0.0002 %        at most 1 % (vccd_sequencing)
=============================  ==============  ==============  ==============================

ss, 125 C, 5.5 V
~~~~~~~~~~~~~~~~

=============================  ==============  ==============  ==============================
figure                         schematic       extracted core  limit (row)
=============================  ==============  ==============  ==============================
vref.vref_v                    1.2086 V        1.2086 V        1.20 to 1.26 V (vref_typical)
vref.error_pct                 0.61 %          0.61 %          at most 4 % (vref_corners)
vref.idd_ua                    24.7 uA         24.7 uA         at most 60 uA (supply_current)
loop.pm_deg                    70.3 deg        69.0 deg        at least 50 deg (phase_margin)
psrr.psrr_10k_db               53.5 dB         54.5 dB         at least 40 dB (psrr_10k)
psrr.out1_ratio_10k            1.010           1.010
noise.vn_1k_uv                 1.681 uV/rtHz   1.681 uV/rtHz   at most 1 uV/rtHz (noise_1k, stretch)
noise.vn_raw_uv                1.676 uV/rtHz   1.676 uV/rtHz
startup.settle_us              15.5 us         15.8 us         at most 50 us (startup)
startup.final_error_pct        0.61 %          0.61 %          at most 4 % (startup_level)
sequencing.deviation_pct       0.0008 %        0.0008 %        at most 1 % (vccd_sequencing)
=============================  ==============  ==============  ==============================

``vn_1k_uv`` is the sum of the device contributions with the channel noise of the on mux switches
taken from their on-resistance, and ``vn_raw_uv`` is ngspice's own total, which subtracts the
kit's negative channel noise. The two differ by 0.1 to 0.8 %. The extracted core's wiring
capacitance leaves every DC figure and the noise at 1 kHz unchanged to the digits given.

The 20 seeds of the vref deck at ff, -40 C, 3.0 V on the extracted core read VREF from 1.1869 to
1.2320 V, and untrimmed_spread (sigma/mean, a stretch row, at most 0.00667) 0.0101.

The loop bench reads each code from its own power-up. Its operating points and the two probe
readings on the schematic, from the four ``make sim`` runs:

==================  ====  ==========  ========  ===============  ===============
crossing            code  VREF (V)    VA (V)    VREF line (deg)  MP_out gate (deg)
==================  ====  ==========  ========  ===============  ===============
ff, -40 C, 3.0 V    0     1.1733      0.8203    65.9             78.5
ff, -40 C, 3.0 V    32    1.2135      0.8224    68.2             77.6
ff, -40 C, 3.0 V    63    1.2599      0.8246    70.0             77.1
ff, -40 C, 5.5 V    0     1.1733      0.8203    64.8             80.2
ff, -40 C, 5.5 V    32    1.2135      0.8224    67.2             79.2
ff, -40 C, 5.5 V    63    1.2599      0.8246    69.1             78.9
ss, 125 C, 3.0 V    0     1.1392      0.5327    70.9             72.9
ss, 125 C, 3.0 V    32    1.2086      0.5364    73.6             71.0
ss, 125 C, 3.0 V    63    1.2882      0.5401    74.6             70.2
ss, 125 C, 5.5 V    0     1.1392      0.5327    70.3             74.4
ss, 125 C, 5.5 V    32    1.2086      0.5364    73.0             72.5
ss, 125 C, 5.5 V    63    1.2882      0.5401    74.0             71.7
==================  ====  ==========  ========  ===============  ===============

With the extracted core the operating points agree to 0.03 mV, the VREF-line readings are 1.0 to
1.9 degrees lower and the gate readings 0.2 to 0.7 degrees higher. Note that at ss and 125 C
codes 0 and 63 sit 6.3 % below and 5.9 % above VNOM, so the loop bench centres its 5 % window on
where each code should be, not on VNOM itself.

Blocks
------

Every bench of ``benches/block/blocks.toml`` was run once at each crossing, on its four corners
ff_cold_3v0, ff_cold_5v5, ss_hot_3v0 and ss_hot_5v5. Each column below is one run of the
command with ``--corner`` set to the column's corner, for example::

   signoff sim benches/block/blocks.toml core_dc --corner ss_hot_5v5 -j 1

Only bias_startup has a row of the specification. For the others the right-hand column gives
what the figure is compared against. The trim decoder has no analog bench.

core_dc
~~~~~~~

The temperature sweep of this bench covers -40 to 125 C at every corner, and VDD only drives the
mux gates, so the two supplies agree.

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
vref_c32 (V)       1.2135       1.2135       1.2086      1.2086      VNOM 1.216 V
trim_lo_pct        -3.31        -3.31        -5.74       -5.74
trim_hi_pct        3.82         3.82         6.58        6.58
step_c32_mv        1.371        1.371        2.359       2.359
icore_ua           5.91         5.91         7.51        7.51
box_ppm            32.7         32.7         36.4        36.4        tc_box, at most 50 ppm/C
=================  ===========  ===========  ==========  ==========  ==========================

shift_ramp
~~~~~~~~~~

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
det_rise_v         1.226        1.253        1.419       1.452       below VCCD's 1.6 V minimum
det_fall_v         1.079        1.087        1.180       1.189       above vccd_flip_v
failures           0            0            0           0           0
idd_on_na          647          669          577         603
idd_off_na         0.22         0.45         6.2         11.3
iccd_on_na         0.035        0.035        0.22        0.22
=================  ===========  ===========  ==========  ==========  ==========================

shift_flip
~~~~~~~~~~

This bench holds VDD at 5.5 V at every corner, so the two supplies agree.

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
vccd_flip_v        0.867        0.867        0.728       0.728       below det_fall_v
ibit_na            0.024        0.024        1.17        1.17
=================  ===========  ===========  ==========  ==========  ==========================

amp_op
~~~~~~

The amplifier runs on a stand-in core here, so its VREF is not the reference's.

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
first_stage_ua     11.05        11.71        11.10       11.57
out_ua             19.0         19.0         24.0        24.0
mpout_pole_mhz     3.36         3.32         2.87        2.86
tail_margin_v      0.92         3.42         1.33        3.82        above 0
pair_margin_v      1.53         1.52         0.85        0.84        above 0
sink_margin_v      0.185        0.194        0.271       0.281       above 0
ncasc_margin_v     0.254        2.270        0.273       2.286       above 0
shield_margin_v    1.07         1.55         0.92        1.40        above 0
pcasc_margin_v     0.735        0.705        0.352       0.319       above 0
load_margin_v      0.243        0.256        0.389       0.404       above 0
pass_margin_v      1.53         4.03         1.35        3.85        above 0
=================  ===========  ===========  ==========  ==========  ==========================

amp_loop
~~~~~~~~

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
fc_vref_hz         378 k        399 k        199 k       207 k
pm_vref_deg        78.2         78.0         81.7        81.6        at least 50 deg
fc_gate_hz         3.44 M       3.57 M       3.72 M      3.84 M
pm_gate_deg        73.5         74.5         61.9        62.6        at least 50 deg
dc_gain_vref       35.1 k       36.7 k       18.5 k      18.9 k
=================  ===========  ===========  ==========  ==========  ==========================

amp_psrr
~~~~~~~~

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
psrr_10k_db        58.1         58.2         54.2        54.4        at least 40 dB
psrr_dc_db         118.0        115.0        113.7       110.5
out1_vdd_10k       1.003        1.008        1.003       1.008
=================  ===========  ===========  ==========  ==========  ==========================

bias_dc
~~~~~~~

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
ibias_ua           0.948        0.985        1.187       1.216       1 uA nominal
idd_ua             2.84         2.91         3.56        3.61
ib_min_ua          0.948        0.948        1.187       1.187       over 3.0 to 5.5 V
ib_max_ua          0.985        0.985        1.216       1.216       over 3.0 to 5.5 V
=================  ===========  ===========  ==========  ==========  ==========================

bias_zero
~~~~~~~~~

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
alone_ua           6.1e-6       8.6e-6       3.2e-4      4.9e-4      near 0, the dead state
with_startup_ua    0.948        0.985        1.187       1.216       ibias_ua of bias_dc
=================  ===========  ===========  ==========  ==========  ==========================

startup_leak
~~~~~~~~~~~~

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
istart_ua          0.098        0.507        0.084       0.272
total_idd_ua       1.99         2.44         2.46        2.66
kick_v             0.0014       0.026        0.0012      0.013       near 0, kick released
=================  ===========  ===========  ==========  ==========  ==========================

bias_startup
~~~~~~~~~~~~

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
settle_us          14.9         10.4         15.6        10.3        at most 50 us (bias_startup)
ibias_ua           0.948        0.985        1.187       1.216
vref_clamp_v       0.902        0.915        0.735       0.744       below the regulating VREF
=================  ===========  ===========  ==========  ==========  ==========================

What the crossings showed
-------------------------

Every row that applies holds at all four crossings, on the schematic and with the extracted core,
and every block bench works there. The whole circuit's lowest phase margin is 63.4 degrees
(extracted core, ff, -40 C, 5.5 V, code 0, VREF line) and the lowest supply rejection at 10 kHz
53.5 dB (schematic, ss, 125 C, 5.5 V). Two stretch rows miss there as they do at the corners:
noise_1k at 1.63 to 1.72 uV/rtHz, and untrimmed_spread at 0.0101 in the one crossing where its
seeds were run.

Two figures lie outside what earlier notes give, with no row at stake. The VCCD detector releases
at 1.45 V at ss, 125 C, 5.5 V, above the 1.11 to 1.40 V of the design notes, which still leaves
0.15 V of margin to VCCD's 1.6 V minimum. The trim range spans -5.7 to +6.6 % at ss and 125 C but
only -3.3 to +3.8 % at ff and -40 C, so the narrowest range of the trim is at the fast, cold
crossing.

Against the earlier runs
------------------------

The first run of the crossings was made at commit e095be0, before the amplifier's margin change,
on the schematic netlists, with the decks vref, loop, psrr, noise and startup and the benches
core_dc, shift_ramp, amp_op, bias_dc and startup_leak. After the change only loop, psrr and
amp_op were run again, at commit db6950d, whose circuit is the one above. Every crossing figure of
those runs is superseded by the tables above. The new runs repeat the db6950d figures to the digits
given, and the e095be0 figures of core_dc, shift_ramp, bias_dc, startup_leak, VREF and the
start-up level as well. The amplifier change raised the loop's margin by 4 to 9 degrees (61.3 to
70.2 degrees at ss, 125 C, 3.0 V) and the output noise at 1 kHz by 6 to 11 % (1.550 to 1.719
uV/rtHz at ss, 125 C, 3.0 V), and moved start-up by at most 0.6 us and supply rejection by at
most 1.2 dB. The sequencing deck, the VDD current and the benches shift_flip, amp_loop, amp_psrr,
bias_zero and bias_startup had not been run at the crossings before.

Two ranges still come from the db6950d run, because they lie outside the crossings: the loop and
psrr decks at the specification's own pairings (ff, 125 C and ss, -40 C, both supplies) read 60.3
to 63.4 degrees and 54.2 to 63.1 dB on the schematic. Before the first run, the loop bench's AC
operating point at ss, 125 C, 5.5 V lay on a false solution (VREF = 6.58 V), which the power-up
operating point mended. That case is held by the row phase_margin_ss_hot in
``signoff/culvref.toml``, which runs the loop bench there through the ss process of ss_cold.

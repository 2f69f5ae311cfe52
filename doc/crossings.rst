Crossings of supply and temperature
===================================

The specification's corners pair the slow process with the cold end and the fast process with
the hot end (ss_cold at -40 C, ff_hot at 125 C). The crossings take the other pairings: ff at
-40 C and ss at 125 C, each at both ends of the supply, 3.0 and 5.5 V. They were run once on the
schematic netlists, with VCCD at 1.8 V as ``make sim`` sets it, to find what the corners miss.

Every run below is at commit e095be0. The loop, psrr and noise benches reach their operating
point from a power-up transient and stop if VREF or VA is off the regulating state, so each AC and
noise figure comes from the real operating point. Before that change the loop bench took
VREF = 6.58 V at ss, 125 C, 5.5 V and code 63, and measured nothing.

Whole circuit
-------------

One run of ``make sim`` per crossing, with the five decks that bear on the crossings:

::

   make sim CORNER=ff TEMP=-40 VDD=3.0 SIM_BENCHES="vref loop psrr noise startup"
   make sim CORNER=ff TEMP=-40 VDD=5.5 SIM_BENCHES="vref loop psrr noise startup"
   make sim CORNER=ss TEMP=125 VDD=3.0 SIM_BENCHES="vref loop psrr noise startup"
   make sim CORNER=ss TEMP=125 VDD=5.5 SIM_BENCHES="vref loop psrr noise startup"

ff, -40 C, 3.0 V
~~~~~~~~~~~~~~~~

=============================  ==============  =================================
figure                         value           limit (row)
=============================  ==============  =================================
vref.vref_v                    1.2135 V
vref.error_pct                 0.21 %          at most 4 % (vref_corners)
loop.pm_deg                    61.7 deg        at least 50 deg (phase_margin)
psrr.psrr_10k_db               63.2 dB         at least 40 dB (psrr_10k)
psrr.out1_ratio_10k            1.003
noise.vn_1k_uv                 1.556 uV/rtHz   at most 1 uV/rtHz (noise_1k, stretch)
noise.vn_raw_uv                1.555 uV/rtHz
startup.settle_us              22.5 us         at most 50 us (startup)
startup.final_error_pct        0.21 %          at most 4 % (startup_level)
=============================  ==============  =================================

ff, -40 C, 5.5 V
~~~~~~~~~~~~~~~~

=============================  ==============  =================================
figure                         value           limit (row)
=============================  ==============  =================================
vref.vref_v                    1.2135 V
vref.error_pct                 0.21 %          at most 4 % (vref_corners)
loop.pm_deg                    60.6 deg        at least 50 deg (phase_margin)
psrr.psrr_10k_db               56.8 dB         at least 40 dB (psrr_10k)
psrr.out1_ratio_10k            1.009
noise.vn_1k_uv                 1.533 uV/rtHz   at most 1 uV/rtHz (noise_1k, stretch)
noise.vn_raw_uv                1.520 uV/rtHz
startup.settle_us              15.7 us         at most 50 us (startup)
startup.final_error_pct        0.21 %          at most 4 % (startup_level)
=============================  ==============  =================================

ss, 125 C, 3.0 V
~~~~~~~~~~~~~~~~

=============================  ==============  =================================
figure                         value           limit (row)
=============================  ==============  =================================
vref.vref_v                    1.2086 V
vref.error_pct                 0.61 %          at most 4 % (vref_corners)
loop.pm_deg                    61.3 deg        at least 50 deg (phase_margin)
psrr.psrr_10k_db               61.5 dB         at least 40 dB (psrr_10k)
psrr.out1_ratio_10k            1.003
noise.vn_1k_uv                 1.550 uV/rtHz   at most 1 uV/rtHz (noise_1k, stretch)
noise.vn_raw_uv                1.548 uV/rtHz
startup.settle_us              21.1 us         at most 50 us (startup)
startup.final_error_pct        0.61 %          at most 4 % (startup_level)
=============================  ==============  =================================

ss, 125 C, 5.5 V
~~~~~~~~~~~~~~~~

=============================  ==============  =================================
figure                         value           limit (row)
=============================  ==============  =================================
vref.vref_v                    1.2086 V
vref.error_pct                 0.61 %          at most 4 % (vref_corners)
loop.pm_deg                    62.7 deg        at least 50 deg (phase_margin)
psrr.psrr_10k_db               54.7 dB         at least 40 dB (psrr_10k)
psrr.out1_ratio_10k            1.010
noise.vn_1k_uv                 1.518 uV/rtHz   at most 1 uV/rtHz (noise_1k, stretch)
noise.vn_raw_uv                1.512 uV/rtHz
startup.settle_us              15.4 us         at most 50 us (startup)
startup.final_error_pct        0.61 %          at most 4 % (startup_level)
=============================  ==============  =================================

``vn_1k_uv`` is the sum of the device contributions with the channel noise of the on mux switches
taken from their on-resistance, and ``vn_raw_uv`` is ngspice's own total, which subtracts the
kit's negative channel noise. The two differ by 0.1 to 0.9 %.

The loop bench reads each code from its own power-up. Its operating points and the two probe
readings, from the same four runs:

==================  ====  ==========  ========  ===============  ===============
crossing            code  VREF (V)    VA (V)    VREF line (deg)  MP_out gate (deg)
==================  ====  ==========  ========  ===============  ===============
ff, -40 C, 3.0 V    0     1.1733      0.8203    61.7             70.0
ff, -40 C, 3.0 V    32    1.2135      0.8224    64.3             69.2
ff, -40 C, 3.0 V    63    1.2599      0.8246    66.1             68.8
ff, -40 C, 5.5 V    0     1.1733      0.8203    60.6             71.7
ff, -40 C, 5.5 V    32    1.2135      0.8224    63.2             70.9
ff, -40 C, 5.5 V    63    1.2599      0.8246    65.1             70.5
ss, 125 C, 3.0 V    0     1.1392      0.5327    67.2             64.1
ss, 125 C, 3.0 V    32    1.2086      0.5364    70.3             62.0
ss, 125 C, 3.0 V    63    1.2882      0.5401    71.3             61.3
ss, 125 C, 5.5 V    0     1.1392      0.5327    66.5             65.6
ss, 125 C, 5.5 V    32    1.2086      0.5364    69.6             63.4
ss, 125 C, 5.5 V    63    1.2882      0.5401    70.7             62.7
==================  ====  ==========  ========  ===============  ===============

Note that at ss and 125 C codes 0 and 63 sit 6.3 % below and 5.9 % above VNOM. The loop bench
therefore centres its 5 % window on where each code should be, not on VNOM itself.

Blocks
------

Each block's shortest bench was run once at each crossing, on four corners added to
``benches/block/blocks.toml`` (ff_cold_3v0, ff_cold_5v5, ss_hot_3v0, ss_hot_5v5). Each column
below is one run of the command with ``--corner`` set to the column's corner, for example
``signoff sim benches/block/blocks.toml core_dc --corner ss_hot_5v5``. The trim decoder has no
analog bench. No block bench has a row, so the right-hand column gives what the figure is
compared against.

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
det_fall_v         1.079        1.087        1.180       1.189
failures           0            0            0           0           0
idd_on_na          647          669          577         603
idd_off_na         0.22         0.45         6.2         11.3
iccd_on_na         0.035        0.035        0.22        0.22
=================  ===========  ===========  ==========  ==========  ==========================

amp_op
~~~~~~

The amplifier runs on a stand-in core here, so its VREF is not the reference's.

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
first_stage_ua     9.00         9.53         9.07        9.44
out_ua             19.0         19.0         24.0        24.0
mpout_pole_mhz     3.36         3.32         2.87        2.86
tail_margin_v      0.92         3.42         1.33        3.82        above 0
pair_margin_v      1.58         1.57         0.91        0.90        above 0
sink_margin_v      0.140        0.144        0.217       0.222       above 0
ncasc_margin_v     0.32         2.34         0.36        2.38        above 0
pcasc_margin_v     0.73         0.70         0.34        0.31        above 0
load_margin_v      0.29         0.31         0.46        0.47        above 0
pass_margin_v      1.53         4.03         1.35        3.85        above 0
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

startup_leak
~~~~~~~~~~~~

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
istart_ua          0.098        0.507        0.084       0.272
total_idd_ua       1.99         2.44         2.46        2.66
kick_v             0.0014       0.026        0.0012      0.013       near 0, kick released
=================  ===========  ===========  ==========  ==========  ==========================

After the amplifier's margin change
----------------------------------

The amplifier then got a fourth folding sink unit a side, shorter NMOS cascodes and a larger Cc
for phase margin (see the design failures). The loop and psrr decks of the whole circuit and the
amp_op block bench were run again at the four crossings, on the schematic netlists, at commit
db6950d; the other figures above were not run again.

::

   make sim CORNER=ff TEMP=-40 VDD=3.0 SIM_BENCHES="loop psrr"   (and the other three points)
   signoff sim benches/block/blocks.toml amp_op --corner ff_cold_3v0   (and the other three)

=================  ===========  ===========  ==========  ==========  ==========================
figure             ff_cold_3v0  ff_cold_5v5  ss_hot_3v0  ss_hot_5v5  compared against
=================  ===========  ===========  ==========  ==========  ==========================
loop.pm_deg        65.9         64.8         70.2        70.3        at least 50 deg
psrr_10k_db        63.5         55.8         60.7        53.5        at least 40 dB
first_stage_ua     11.05        11.71        11.10       11.57
sink_margin_v      0.185        0.194        0.271       0.281       above 0
ncasc_margin_v     0.254        2.270        0.273       2.286       above 0
pcasc_margin_v     0.735        0.705        0.352       0.319       above 0
load_margin_v      0.243        0.256        0.389       0.404       above 0
pass_margin_v      1.53         4.03         1.35        3.85        above 0
=================  ===========  ===========  ==========  ==========  ==========================

The loop's worst margin over the four crossings and codes 0, 32 and 63 went from 60.6 to 64.8
degrees. The same two decks at ff, 125 C and ss, -40 C, both supplies, read 60.3 to 63.4 degrees
and 54.2 to 63.1 dB.

What the crossings showed
-------------------------

Every row that applies holds at all four crossings, and noise_1k misses there as it does at the
corners (1.52 to 1.56 uV/rtHz). The one break was the loop bench's false operating point at ss,
125 C, 5.5 V, which the power-up operating point mended. That case is now held by the row
phase_margin_ss_hot in ``signoff/culvref.toml``, which runs the loop bench there through the ss
process of ss_cold.

Two figures lie outside what earlier notes give, with no row at stake. The VCCD detector releases
at 1.45 V at ss, 125 C, 5.5 V, above the 1.11 to 1.40 V of the design notes, which still leaves
0.15 V of margin to VCCD's 1.6 V minimum. The trim range spans -5.7 to +6.6 % at ss and 125 C
but only -3.3 to +3.8 % at ff and -40 C, so the narrowest range of the trim is at the fast, cold
crossing.

Design failures
===============

Each note gives what failed, why, and what was changed. Figures come from the block benches named
in the note (``benches/block/``, run with ``signoff sim`` on a configuration listing that block at
the corner given) or from runs of the whole reference where the note names them.

Bias current rising with supply
-------------------------------

At ss_cold the beta multiplier's current grew 40 % from 3.0 to 5.5 V. Only about 45 mV sits
across the degeneration resistor, so the drain-induced threshold shift of the 1:4 pair was a large
part of it. The pair now has self-biased NMOS cascodes (resistors RN and RP in
``culvref_bias``), which hold its drain voltages, and the current moves 3 % over the supply range
(``bias_dc``, every corner).

Impact ionization in long-stack cascodes
----------------------------------------

Three cascodes lost current to the substrate at high drain-source voltage, which the kit's models
show only in the compatibility mode that signoff selects (``hsa``), so plain ngspice runs missed it.
The bias PMOS cascode at L = 2 um with 4 V across it leaked 0.16 uA into the mirror (+38 %); it is
now L = 4 um. The amplifier's NMOS cascodes at 5.5 V lost 2 % of their current to the substrate,
which cut the first-stage gain to 176; shield NMOS devices stacked above them with their gates on
the bias line now take most of the voltage, and the loop gain is back at 31 k at ff_hot. The
amplifier's PMOS cascodes drew 10 nA of substrate current even at 1.1 V at ss_cold; a lower
cascode bias and L = 4 um restored a loop gain of 45 k.

Local loop through Cc nearly unstable
-------------------------------------

The first amplifier read 83 degrees in the VREF line but only 17 degrees at 7.7 MHz between OUT1
and MP_out's gate. The 1/gm of a 1 uA NMOS cascode in series with about 1 pF of Cc made a pole
near 2.4 MHz inside the local loop. Halving the input-pair current (and so Cc), doubling the
cascode current to 2 uA and lengthening MP_out from L = 1 to 3 um moved it out: the gate probe now
reads 67 to 76 degrees (``amp_loop``, every corner).

Start-up kick released too early
--------------------------------

With the start-up pull-up gated by the clamp node, the kick pulled the bias PMOS gate down, which
fed back to the clamp and switched the kick off with the bias at 3 % of its current; the bias then
crept up for 20 us. The pull-up is now gated by VREF. A later size, with a six-unit pull-up stack
and a half-size sense device, left the kick half on at 5.5 V ff (bias at 1.35 uA instead of
0.98 uA at -40 C); ten stack units and a full-size sense device fixed it, and ``startup_leak``
prints the kick voltage so that this shows.

Model length limit
------------------

pfet_g5v0d10v5 and the start-up's long devices were first drawn at L = 40 and 100 um, and ngspice
stopped with "could not find a valid modelname": the kit's bins end at L = 20 um. Long devices are
now L = 20 um units in series.

Core ratio set for the wrong VEB
--------------------------------

The first R2/R0 put code 32 at 1.309 V, because VEB at 3 uA and 27 C is 0.716 V on the card, not
0.70 V. R2 came down to 155 kOhm and Ra was set again. Later Ra was lengthened once more so that
code 32 sits at the nominal voltage, 1.215 V at tt (``core_dc``).

VCCD detector level
-------------------

A 5 V NMOS stacked on a 1.8 V diode tripped at 1.6 to 1.9 V because of body effect, and a 1.8 V
device has no place in the VDD domain, so the stack went. A PMOS load then made the trip move from
1.24 to 1.60 V between 3.0 and 5.5 V. The detector now compares a current made from VCCD against a
weak mirror of itself, which keeps the level within 1.11 to 1.40 V over corners and supply, above
the 0.98 V at which every shifter flips at ss_cold and 5.5 V (``shift_ramp``, ``shift_flip``).
At cold power-up with VCCD at 0 the detector's input sat at 1.3 V of 3.0 V, since leakage is in the
fA range; a 35 fF MIM capacitor from VDD and a leaky PMOS now hold it high. The first VCCD-domain
input inverters at L = 0.15 um leaked 1.9 uA from VCCD at ff_hot; at L = 0.5 um they leak 0.26 nA.

Whole-circuit operating points land on false solutions
------------------------------------------------------

The first trim search took an operating point per code. At tt, 4 of 64 codes gave VREF at -2.1 V,
0.78 V, 4.1 V or 4.7 V, and the 5.5 V point gave 6.9 V, while the neighbouring codes were right.
The kit's res_xhigh_po body is a behavioural resistor with abs() and tanh() terms, and ngspice's
gmin stepping finds non-physical solutions of it. Each op also took 3.5 s. The trim and tc benches
now read every code from a transient from power-up, which can only reach the physical state, and
the AC benches print the operating point and stop if VREF is not near its regulating value.

Simulation time of the core
---------------------------

A 434 us transient of the whole reference took 3 min 44 s with the core drawn from 198 narrow
(0p69) resistor units. Nearly all of it was the nonlinear resistor bodies. The core now uses one
wide unit (5p73) everywhere, so R1 and R2 are four units each and Ra four, with the same or more
body area for matching; the same transient takes about 1 min. Using one width for every resistor
also keeps the width bias and the share of head resistance equal in R2 and R0.

Noise analysis aborted
----------------------

``.noise`` with a VDD source that had no AC value stopped with "Too many iterations without
convergence", and ``meas`` does not accept noise analyses. VDD now carries ``AC 1`` as the noise
input source, and the bench sweeps a single point at 1 kHz, read directly from
``onoise_spectrum``.

Loop bench lost its results between analyses
--------------------------------------------

ngspice keeps ``let`` vectors in the plot of the analysis that made them, so the worst margin
kept across codes vanished when the next AC run opened a plot, and the first version of the loop
bench read the same figure for every code. Results now travel in ``set`` variables. The same
bench also read a positive loop as a 265-degree margin; a loop whose low-frequency phase is near
180 degrees now reads a negative margin (tested on known loops in ``tests``).

Phase margin at ff_hot
----------------------

With the amplifier sized on a stand-in core, the whole reference read 42.9 degrees at ff_hot and
125 C, code 0, in the VREF line (``signoff sim signoff/culvref.toml loop --corner ff_hot`` at
commit abcd810), with the crossover at 0.65 MHz instead of 0.35 to 0.5 MHz. The bias current
is highest there (1.74 uA against 1.03 uA at tt), so the input pair's gm and the crossover are
too, and code 0 has the largest feedback factor. The probe at MP_out's gate read 57.4 degrees at
the same point, so a gate probe alone would have passed it. Cc went from 0.39 to 0.58 pF (MIM
17 x 17 um): the VREF-line reading is now 55.4 degrees there, and the worst of both readings over
every corner and temperature end is 53.5 degrees, at the gate probe at ss_cold and -40 C. Supply
rejection at 10 kHz fell by less than 1 dB.

Overflow in the resistor model at the first Newton step
-------------------------------------------------------

Operating points started by plain Newton iteration at times overflowed in the res_xhigh_po body
expression (``1.66858e+239 out of range for ^``), at tt and -40 C in the loop bench and in 5 of 20
seeds of the vref bench. ngspice then recovered through gmin stepping, but the error voids the
run. Every simulation now starts its operating point in gmin stepping (``noopiter`` in the
sign-off options).

Transient steps collapsing at the tap mux
-----------------------------------------

One of 60 trim runs (ff_hot, seed 9) stopped with "timestep too small" at a mux group node as
the code walked from 15 to 16, where both mux levels switch. With Gear integration the same run
completes and reads the same codes as its neighbours, so every simulation now uses it. A later
change (each net between blocks loaded once at the top level, see below) made seed 18 at tt
stop the same way at a switch drain as the code walked to 41, in two full runs, with Gear on. A
1 TOhm shunt from every node to ground (``rshunt``) let it finish but moved VREF of that seed by
-5.6 mV at code 0 to -7.0 mV at code 63, so it was rejected: a simulator setting may not move a
figure.

The cause was in the trim bench's code edges. Each edge of 20 ns was drawn as one PWL segment,
so its only breakpoints were its two ends, and ngspice grew its step to 4 ns: one step took the
decoder, the level shifters and the tap mux across the whole edge. Newton failed on that step,
and the shorter retries started the res_xhigh_po bodies of the tap string from the failed
iterate, tens of volts off, where the body resistance goes through zero and a false solution
exists (VREF at 4.3 V, tap nodes at +-50 V, then the collapsed step). Moving the wire loads had
only changed which step failed. Each edge is now drawn in 10 segments, every segment end a
breakpoint, and the trim and tc benches stop with a message when ngspice aborts a run. Two bench
changes taken back with the wire loads, which had no part in the collapse, are back as well: the
vref, startup, psrr and noise decks share one reset-code harness, and the idd row reads the
VDD current from the vref deck.

Bias cascodes starving the pair at low current
----------------------------------------------

The self-biased cascodes of the beta multiplier take their headroom from I x RN, which vanishes at
low current, so during start-up the 1:4 pair sat in triode and the current crept up slowly. The
cascodes now have 4 to 8 times the W/L of the devices below them, which keeps the pair in
saturation down to a small fraction of its final current; ``bias_startup`` settles in 10 to 15 us.

Start-up release level of VREF
------------------------------

The first clamp diodes let the pre-charge go at 1.05 V at tt, which would have held VREF above
its 1.22 V target at ss_cold, and the next size dropped the level to 0.69 V through the narrow-width
effect. The clamp is now two W = 1, L = 8 um NMOS diodes fed with about 0.04 uA, which releases
VREF at 0.75 V (ff_hot), 0.84 V (tt) and 0.93 V (ss_cold), always below the regulating value
(``bias_startup`` with its stand-in load).

Weak pull-up of the VCCD detector
---------------------------------

A "weak" pull-up of W = 0.42, L = 40 um with its gate at VSS drew about 2.7 uA at 5.5 V, and
L = 40 um is outside the model's bins anyway. The detector's input is now held by the off-state
leakage of a PMOS with its gate at VDD, with the MIM capacitor lifting it at power-up.

Zero-current state in the core's block bench
--------------------------------------------

The core's own bench closed the loop with an ideal high-gain source, and below about 10 C its
operating point converged to the dead state (VREF at 0 V or below). The bench's amplifier output
now has a floor at 0.9 V, so the dead state is no solution of the bench; the macro itself relies
on culvref_startup for this. The same bench showed 0.5 mV of numerical noise on VREF at the
default tolerances behind a gain of 1e6, so it runs at reltol 1e-6 with a gain of 1e5.

Wire loads counted twice
------------------------

The blocks and the top level both loaded the nets that join blocks, so VREF carried 80 fF of
estimated wiring from four places and VS 30 fF from two. Moving every such load to the top level,
once, made one trim run of 60 abort, which is explained in the note on the tap mux above. Each
net between blocks is now loaded once, at the top level (VREF 60 fF, VS 30 fF, VA 15 fF), the
blocks keep loads only on their inner nets, the trim netlist's generator leaves the decoder's
outputs to the top level, and the drawn core brings its own extracted capacitance.

Magic rewrote a kit cell
------------------------

The first layout script saved its work with ``writeall force``, which writes every cell in
memory. That included the kit's own PNP layout, read from the PDK, which was written back in
place. Its rectangles, labels and properties were compared with an earlier read of the same file
and found the same, but no byte copy was at hand. The script now saves only the cells it makes,
by name, under ``build/layout/``.

Floating dummy in the first LVS
-------------------------------

The first LVS found one resistor more in the layout than in the schematic and one open net. The
VSS strap on the right edge of the resistor field stopped at the PNP array's tap ring, so the top
head of the last dummy column floated and netgen did not drop it as a shorted dummy. The strap
now runs to the top of the field.

Half-grid notches beside the resistor heads
-------------------------------------------

Once the floorplan was computed from the unit pitches, some unit centres fell on the 5 nm half
grid while the painted wires were rounded to 10 nm, which left 5 nm notches beside the heads
that the generator draws (Magic rules met1.3a and met1.3b). The script now paints on Magic's
5 nm internal grid.

AC operating points on a false solution
---------------------------------------

At ss, 125 C and 5.5 V the loop bench's AC operating point landed on VREF = 6.58 V with VA at
-7e9 V, a false solution of the res_xhigh_po body, and its measures found nothing. The psrr and
noise benches only checked VREF > 1.1 V, which such a point passes. ``optran`` alone and source
stepping both landed on false points there as well. The loop, psrr and noise benches now ramp
VDD from zero in a 60 us transient, turn its last node values (42 nodes of the core, amplifier,
bias and mux) into nodesets, and stop with a message unless VREF is within 5 % of VNOM (for the
loop, of each code's expected value) and within 1 % of the power-up value and VA within 0.3 to
1.0 V. ngspice 45 takes a PWL source's DC value, not its first point, for the operating point
before a transient, so the benches set VDD's DC value to 0 before the ramp.

Noise read low
--------------

The fully-on nfet_g5v0d10v5 mux switches have negative channel noise in ``.noise`` (shown as
-nan), and the total subtracted it: at tt the other devices added to 1.84 uV/rtHz while the bench
printed 1.52. The 1.84 itself counted the PNP sources twice, and with them once the correct sum
was 0.14 % above the printed total at tt and at most 0.9 % above it at any corner. The noise
bench now leaves out the kit's channel noise of every core switch, puts a resistor of each on
switch's own on-resistance (with a negative conductance across it, so it adds noise and no load)
in its place, prints that sum as ``vn_1k_uv`` and the kit's total beside it as ``vn_raw_uv``.
The on-resistance is read from a replica of each switch, since the extracted core renumbers its
devices.

Start-up blind to a stuck level
-------------------------------

The startup bench measured settling against the run's own final value, so a start-up stuck at the
pre-charge level would read as settled. It now also prints the final value's distance from VNOM,
held to 4 % by the project's row startup_level at both supply ends. With the pass device held off
by a test edit of a copy of the deck the figure read 31.8 %.

Phase margin for the drawn core
-------------------------------

The worst margin on the schematic was 53.5 degrees (ss_cold, -40 C, code 63, gate probe, run A of
the design review), and the drawn core adds capacitance at VS and VREF. The limit was the pole of
Cc into the fold node, whose frequency the NMOS cascode's gm sets, inside the local loop through
MP_out. Each folding side got a fourth sink unit (3 uA in the cascodes instead of 2), the NMOS
cascodes went from w=40 l=2 to w=20 l=1 to cut the fold node's capacitance, their bias diode from
w=1.2 to w=0.84 so that it still sets the sink drains 0.27 to 0.6 V up, and Cc from 0.58 to 0.65
pF. The worst margin over the corners, both temperature ends and codes 0, 32 and 63 is now 60.3
degrees on the schematic and 58.9 degrees with the extracted core, both at ff_hot, 125 C
(``signoff sim signoff/culvref.toml loop --corner ff_hot`` with and without ``--schematic`` at
commit db6950d). The fourth sink raised the output noise at 1 kHz and tt from 1.52 uV/rtHz
(``signoff sim signoff/culvref.toml noise`` at commit cd3cf5b) to 1.65 (run B of the design
review), both with the extracted core. noise_1k is a stretch row and on the pending list.

Unknown outputs reported where there were none
----------------------------------------------

The first logic testbench flagged 129 of its 131 checks as unknown outputs on the unchanged
decoder, while the values it printed beside each flag were clean one-hot codes. Icarus 13 can
return 1 from ``$isunknown`` of a concatenation whose bits are all 0 or 1: in a short test it
still read 1 after one operand had gone from x to a known value, while ``$isunknown`` of a plain
vector read correctly. The testbench now tests each output bit against 0 and 1 itself, and reads
0 failures on the decoder and 67 with the reset code written as 6'h32 (``python3
scripts/logic_bench.py`` on a patched copy, uncommitted tree of branch logic).

Ideal delta VEB in the model
----------------------------

The model's equation writes the PNP pair's delta VEB as Vt ln(8 (R2 + x) / R1), the ideal law.
Beside the swept delta VEB of one unit at I1 and eight units at I2, that ideal term is 0.49 mV
low at -40 C and 1.22 mV low at 125 C (tt, code 33, first ``make model`` run), which the gain G of
about 9.3 would turn into 4.5 to 11 mV of VREF, far outside the 2 mV agreement row. So the model
takes VEB1 and VEB8 from the two sweeps at the solved branch currents, which holds the pair's
departure from the ideal law (the unit runs at eight times the current density of each Q2 unit),
and prints the ideal term beside it at each temperature.

False operating point in the model's noise run
----------------------------------------------

Over 20 mismatch seeds at tt (``make model-seeds``), seed 4 gave an output noise of zero from
the core: the .noise run of the core, closed by an ideal amplifier, had its operating point at
VREF = 0.9 V (the amplifier's floor) with VA at -1e10 V, a false solution of the res_xhigh_po
body. Nodesets alone did not help, because the sign-off options start every operating point in
gmin stepping. The run now takes the model's own node voltages as nodesets, puts Newton
iteration first with ``optran`` before the operating point and again before the noise analysis,
and stops unless VREF and VA of both operating points lie within 2 % of the model's values. The
network and amplifier runs of the model check their operating points as well.

VREF overshooting towards VDD at power-up
------------------------------------------

Once the startup deck wrote its curve, VREF was seen to sit at the pre-charge level for several
microseconds after VDD was up and then shoot towards VDD as the loop took over: 2.93 V at tt and
3.0 V, 3.70 V at tt and 5.5 V, 4.60 V at ff_hot and 5.5 V, and more than 5 % above its final value
for up to 2.3 us. The amplifier's bias comes up in steps. The folding sinks follow vbn as soon as
the bias current flows, but vbpc is pulled down from VDD by a 0.5 uA sink through the gates of the
PMOS cascodes, and the load mirror's gate d1 can only follow once those cascodes conduct. For 1 to 2
us the PMOS loads carry nothing, so the sinks pull OUT1 down unopposed, MP_out turns fully on, and
the amplifier cannot pull OUT1 back until vbpc and d1 have settled. The kick and the pre-charge had
already let go and played no part.

culvref_amp now holds OUT1 at VDD through a PMOS until d1 is near its level. A 4/56 copy of a load
on d1, working against a 0.04 uA sink, releases the hold, and a 32 fF MIM capacitor keeps the hold
on from the first volts of the ramp. The startup deck now prints the peak and the time spent more
than 5 % above the final value, and the project's row startup_peak holds the peak to 1.34 V.

======== ===== ============================ =====================
corner   VDD   peak, time above 5 %, before peak, time above 5 %, after
======== ===== ============================ ============================
tt       3.0 V 2.93 V, 1.75 us              1.219 V, 0 us
tt       5.5 V 3.70 V, 1.70 us              1.223 V, 0 us
ss_cold  3.0 V 2.92 V, 2.31 us              1.215 V, 0 us
ss_cold  5.5 V 3.35 V, 2.11 us              1.215 V, 0 us
ff_hot   3.0 V 2.93 V, 1.41 us              1.232 V, 0 us
ff_hot   5.5 V 4.60 V, 1.24 us              1.218 V, 0 us
======== ===== ============================ ============================

The hold costs a little start-up time, 28.8 us instead of 26.3 us at ss_cold and 3.0 V. VREF at
tt, 27 C and 3.3 V moved by 1 uV, the worst phase margin fell from 58.9 to 58.5 degrees and the
worst rejection at 10 kHz from 55.2 to 54.9 dB (both ff_hot), the noise did not change, and the
supply current at tt rose from 20.73 to 20.77 uA. The hold device leaks 0.3 pA into OUT1 in
regulation at ff_hot, 125 C. The figures after are from ``signoff sim signoff/culvref.toml startup
bias_startup vref psrr loop noise line --corner tt,ss_cold,ff_hot --samples 0`` at commit 5b8e8a7,
the ones before from the same benches on commit 77fb202 (the peaks with the startup deck of
5b8e8a7 on the amplifier of 77fb202).

Amplifier offset returning as slope
-----------------------------------

Over 20 mismatch seeds at tt the model read an amplifier offset sigma of 1.37 mV and a box after
its own trim of 18.3 to 159.1 ppm/C, with 9 seeds above 50 ppm/C (``make model-seeds`` at commit
eeddcdc), and the untrimmed spread was 0.0099 against the stretch row's 0.00667. The offset
reaches VREF with a gain of about 10.6, and after the trim at 27 C about 0.55 of it returns as
slope. The kit's only MOS mismatch is a threshold shift of A/sqrt(W·L) on each instance, so
``amp_offset`` steps a source in series with each gate in the model's stand-in loop and weighs
each device's gain to the offset by its sigma (``signoff sim benches/block/blocks.toml amp_offset
--corner tt``). On the same circuit 59 samples of ``amp_op`` read 1.27 mV (``--samples 60``, one
sample settled in the stand-in core's zero-current state), which agrees within the sampling error.

==================  =========================  ==========================
group               commit d537546 (mV, 1σ)    commit 82837a0 (mV, 1σ)
==================  =========================  ==========================
input pair          0.52                       0.52
folding sinks       0.81                       0.42
pmos loads          0.66                       0.66
nmos cascodes       0.04                       0.04
all others          below 0.01                 below 0.01
total               1.17                       0.94
==================  =========================  ==========================

The sinks' gm is twice the pair's and the loads' 1.3 times. In strong inversion their share goes
as sqrt(I)/L at a given current, so length is the lever, and a device is limited to L = 20 um by
the kit's bins. Three sizes were tried, each judged first on ``amp_loop`` at tt, ss_cold and
ff_hot:

1. Each sink unit as 20/20 over 20/20 (the same W/L, four times the area). The sinks' share fell
   to 0.41 mV, but the margin at MP_out's gate fell from 65.9 to 58.7 degrees at ss_cold (69.4 to
   64.1 at tt). The wider top devices carry twice the drain charge at the fold nodes (0.20 pF of
   Cdd each against 0.09 pF at ss_cold), which sits inside the local loop through Cc. Not kept.
2. Each sink unit as 10/20 over 10/20 (L = 40 um, gm/ID 6 at 1 uA), with the reference diode and
   the vbpc current source stacked the same way. The sinks' share is 0.42 mV. The gate margin is
   62.2 degrees at ss_cold and the VREF-line margin does not move. Kept (commit 82837a0).
3. On top of 2, each load as 56/20 over 56/20. The loads' share fell to 0.34 mV and the total to
   0.76 mV, but the VREF-line margin fell by about 9.5 degrees (78.9 to 69.5 at ff_hot) through
   the mirror pole at d1, whose gate capacitance doubles while the loads' gm drops. Whole-circuit
   margin at ff_hot was only 58.9 degrees, so this was not kept.

Neither rejected size was run on the whole circuit.

The loads and the pair now set the offset. A longer load lowers the mirror pole about as fast as
it lowers the offset, and a larger pair adds input capacitance that the drawn core's Cff is sized
against, so neither was changed. The kept circuit holds every figure it was asked to hold:

=========================  ====================  ====================  =========
figure                     before                after (82837a0)       limit
=========================  ====================  ====================  =========
offset sigma, model        1.37 mV               1.03 mV               
model box over 20 seeds    18.3 to 159.1 ppm/C   16.8 to 88.8 ppm/C    50 ppm/C
seeds above 50 ppm/C       9 of 20               11 of 20
untrimmed_spread           0.0099                0.00649               0.00667
phase_margin (worst)       58.9 deg, ff_hot      57.2 deg, ss_cold     50 deg
psrr_10k (worst)           55.2 dB, ff_hot       55.6 dB, ff_hot       40 dB
vref_typical               1.2150 V              1.2150 V              1.20 to 1.26 V
supply_current             20.7 uA               20.7 uA               60 uA
startup (worst)            26.3 us, ss_cold      34.3 us, ss_cold      50 us
bias_startup (worst)       15.3 us, ss_cold      15.3 us, ss_cold      50 us
noise_1k                   1.58 to 1.68 uV/rtHz  1.32 to 1.42 uV/rtHz  1 uV/rtHz
=========================  ====================  ====================  =========

The before column is run B of the README (commit 0ad797b) and, for the model, ``make
model-seeds`` at commit eeddcdc. The after column was run on the circuit of commit 82837a0 with
the extracted core: ``signoff sim signoff/culvref.toml loop`` (65.5 deg at tt, 58.8 at ff_hot),
``psrr noise``, ``startup bias_startup`` at tt, ss_cold and ff_hot, ``vref idd`` at tt (which also
runs the 20 seeds of untrimmed_spread), and ``signoff sim benches/model/seeds.toml model_seeds
--corner tt --samples 20 -j 3``, the command of ``make model-seeds`` on three cores. ``amp_op``
keeps every saturation margin positive at tt, ss_cold, ff_hot and the four crossings, the
smallest being the sinks' 0.12 V at ss_cold (0.18 V before).

The box over seeds did not improve as the offset did. The model's box is lowest near an offset
of -0.5 mV and rises faster for positive offsets, so the nominal part does not sit at the centre
of the box, and with 20 seeds the count above 50 ppm/C moves by chance as much as by design. The
start-up at ss_cold is 8 us slower. The review of the change traced it (A1 in the design
review): the stacked sinks double the gate area on vbn to about 10 pF, which the 1 uA
reference charges in about 14 us at ss, -40 C. The row's 50 us still holds (36.8 us in run E).

Readings taken before VREF had settled
--------------------------------------

The first whole sign-off run after the folding sinks were stacked and the gate hold was added
(``.ci/run`` on a clean clone at commit 452f7a7) failed three rows at ss_cold. The tc bench read
1.03571 V at -40 C and printed a box of 897 ppm/C, and the model bench's transistor run read the
same value, so agree_mv was 179 mV. Trim seed 9 read 4.24995 V at code 32 with a 3.3 V supply,
and the picker refused it. The readings were printed as figures, not stopped as failures.

There were two causes. The start-up at ss, -40 C, 3.0 V now takes 43 us to come within 10 uV, and
every temperature of the tc and model runs was read at 36 us, so the -40 C reading was still on
its way up. Seed 9's power-up ramp stepped across VDD near 0.97 V, Newton failed, and the
retries landed in a false solution of the res_xhigh_po bodies with VREF above the supply. A
rerun of that deck with the time step held to 50 ns read 1.2213 V.

Each reading is now also taken over the half microsecond before its window. The two must agree
within 50 uV, and each must lie within 10 % of VNOM, or the bench stops. Power-up is read at
50 us, and every transient of the trim, tc and model benches holds its step to 50 ns. The
settling check then showed that the supply readings of the trim bench were early as well: after
the step from 3.3 to 5.5 V, VREF took 15 us to come within 10 uV at ss, 27 C, and the reading
came at 10 us. The supply slot is now 20 us. The earlier runs read VREF at 5.5 V 0.3 to 0.6 mV
low at that point, so their trim_error figures carried that part of the line error, which is
smaller once settled. With these changes, ``signoff sim signoff/culvref.toml trim --corner
ss_cold`` read every seed (worst 0.096 %, every pick on the best code), ``tc --corner ss_cold``
read 36.2 ppm/C, and ``model --corner ss_cold`` agreed within 0.25 mV (uncommitted tree on top of
commit 452f7a7).

Zero-current bias in the model's amplifier run
----------------------------------------------

``make model-seeds`` on the clean clone of commit f6b7b94 stopped on 3 of 20 seeds at tt: the
amplifier's stand-in loop, solved by iteration at each temperature, found the bias block's
zero-current state at one temperature each (35 C, 80 C and 125 C for seeds 2, 12 and 6) while the
temperatures on either side regulated. The model now takes every operating point of that run
from a power-up transient with the supply ramped over 10 us (ngspice's ``optran``), and the 20
seeds then all regulate. At tt without mismatch the model's figures came out the same to the
last digit printed (``signoff sim signoff/culvref.toml model --corner tt``, uncommitted tree on
top of commit ae8c757).

Offset breakdown stopped by the power-up hold
---------------------------------------------

The block bench ``amp_offset`` assigns every MOS of culvref_amp to a group by its instance name
and stops on a device that belongs to none. It was written before the power-up hold was merged,
and the hold's XMPD, XMND and XMPH matched no group, so from that merge on the bench would have
stopped on them (found by reading the script, not by a run). The hold devices now form a group
of their own. ``signoff sim benches/block/blocks.toml amp_offset --corner tt`` then gave an offset
sigma of 0.944 mV, of which the hold gives 0.012 mV (uncommitted tree on top of commit d59b098).

CTAT weight legs off their 4:1 ratio
------------------------------------

The first culvref_ctrim had the same w = 1, l = 1 switch in every leg of R3a and R3b. At ff and
125 C each off switch leaked about 60 pA, 0.47 % of the LSB leg current, and that leakage is the
same on both sides while R3b carries a quarter of R3a's current. At code 0, where only the fixed
legs conduct, the R3a/R3b current ratio read 3.84 instead of 4, and at code 32 the switches'
on-resistance, equal on both sides, pulled it to 3.991 at tt. The R3a switches are now
l = 2 um and the R3b switches l = 8 um, so that on-resistance and subthreshold leakage both scale
with the legs, and the R3b unit is lengthened by the three head pairs that it lacks against four
R3a units. With the switches still at the foot of each leg, ``ctrim_k`` then read the ratio
within 0.09 % of 4 at every code and corner.

CTAT weight legs slow to settle
-------------------------------

With each switch at the foot of its leg, an off leg stayed connected to VA or TOP and charged
its own capacitance through its string. The slowest mode of a string open at one end is
4RC/pi^2, 48 us for the R3b LSB leg (32 units of 5.4 MOhm and 21 fF), so VREF at code 0 moved
by 1 mV between 50 and 150 us after power-up, and every code change left a tail of tens of us
(``ctrim`` at tt on the drawn core). The switches now sit at the top of each leg: an off leg is
cut off, and a leg turned on settles with RC/pi^2, about 12 us for the R3b LSB leg. VREF at
code 0 is now within 12 uV of its final value by 40 us. The drain junctions of the six off switches now sit
on VA and TOP, and at ff and 125 C their leakage, equal on both sides, moved the R3a/R3b ratio
at the lowest codes by up to 0.15 % (``ctrim_k``, code 1). Each R3a switch is now four copies of
the R3b switch (w = 1, l = 8 um) in parallel, so that channel and junction leakage and
on-resistance all scale as the legs do, and ``ctrim_k`` reads the ratio within 0.002 % of 4 at
every code and corner, with every step between 0.070 % and 0.0891 % of k.

Gate loop squeezed by the core's current
----------------------------------------

With Q1 at four times Q2's current the core draws about 16 uA from VREF instead of 6 uA, so
MP_out runs at a higher current and the local loop through Cc crosses over higher. Scaling Cc
with the feedback factor (0.66 to 0.86 pF, w = l = 20.5) kept the VREF line at 61 degrees or
more at tt, but the MP_out gate probe fell to 51.7 degrees at -40 C, TRIM and CTRIM at 63
(schematic core, Cff 0.20 pF). Going back down in Cc trades the two probes against each other:
with Cc at 0.66 pF and Cff at 0.30 pF the gate read 54.1 degrees at ss_cold and -40 C, and with
Cc at 0.63 pF and Cff at 0.35 pF the VREF line read 50.5 degrees at ff_hot, 125 C, code 0.

Code 0 sets the VREF line's margin because the B side's balance ratio is highest there, so Cff is
the knob for it. At ff_hot, 125 C, 5.5 V, Cff of 0.52 pF lifted code 0 from 50.5 to 56.3 degrees
and 0.82 pF to 64.0 (Cc 0.63 pF), but the larger Cff also loads VREF and took the gate probe at
-40 C from 77 down to 71 degrees. Cc is now 0.62 pF (w = l = 17.4) and Cff 0.52 pF (w = l = 16).
Figures are from ``signoff sim signoff/culvref.toml loop`` on the extracted core unless noted.

Loop bench powered up into a false solution
-------------------------------------------

At ss_cold, -40 C, 3.0 V with TRIM and CTRIM at 32, the loop bench's power-up transient jumped at
3.67 us from VREF = 0.08 V to 1.5 V within 10 ns, with VDD near 1.1 V, and settled at 4.07 V over
the 3.0 V supply. This is the false solution of the res_xhigh_po bodies, and the bench stopped on
its operating-point check. The power-up transient now holds its step to 50 ns like the trim, tc
and model benches, and the same deck then regulated at 1.246 V from 40 us on (Cc 0.63 pF, Cff
0.35 pF, extracted core).

Noise bench stand-in on a net that moved
----------------------------------------

Once the core brought TOP out as a port, the net inside the extracted core took the parent's
name, ``xdut.top``, and the noise deck's stand-in for the LO0 switch of group 0 and its
on-resistance replica still named ``xdut.xcore.top``. That made a new node joined to nothing
but those two elements, and the noise bench stopped at every corner on a singular matrix at that
node before its power-up transient. Both now connect to ``xdut.top``.

CTAT weight legs slowed every whole-circuit bench
-------------------------------------------------

The first culvref_ctrim drew every leg as its units in series, 158 res_xhigh_po devices in all,
and the vref deck at tt took 24.9 s against 17.2 s with the legs left out (``signoff sim
signoff/culvref.toml vref --corner tt --samples 0``, same tree). Every whole-circuit bench would
have grown by about the same share. Each leg is now one device of the summed length: netgen adds
the lengths of series units, so the drawn units will still match, and the device has the same
body, area and mismatch. The vref deck then took 19.5 s, and ``ctrim_k`` gave the same k at
every code and corner to within the missing inner heads (0.016 % of the LSB leg).

Model and noise sum behind the redrawn core
-------------------------------------------

The first sign-off run after the core, the CTAT weight legs and the model were merged (run H,
``signoff run signoff/culvref.toml`` at commit c3b5bfe) stopped the trim, tc2, model and seed
benches at every corner with "found 2 R1 units at VA". The model read the branch current of R1
from the one unit at VA, and R1 is now two strings in parallel. It now sums the units of every
string at VA. The same run stopped the noise bench's post-processing, which expected 12 switches
in culvref_ctrim while the legs now have 30 switch units (four on each R3a leg). Both were fixed
at commit cbd22d6, and ``signoff sim signoff/culvref.toml model --corner tt`` then read
agree_mv = 0.135 mV at the predicted pair (TRIM 36, CTRIM 20) and the noise bench 0.737 uV/rtHz.

One device a leg put the leg's capacitance on TOP
-------------------------------------------------

With each CTAT weight leg as one device of the summed length, the loop bench at ff_hot, 125 C,
code 0, CTRIM 63 read 50.02 degrees on the VREF line, against 55.16 at CTRIM 0 (``signoff sim
signoff/culvref.toml loop``, every corner, commit 5158bfc). The kit's res_xhigh_po card puts half
of a device's capacitance at each end, so the one device put half of the whole leg's, 1.6 pF for
the R3b LSB leg, on the switch and so on TOP, where the drawn leg has only its first unit's share
there and the rest behind that unit's 4 MOhm. Every leg of two or more units is now the unit at
the switch and one device of the other units: the same body, area and mismatch, and the drawn
leg's capacitance at the switch. The same bench at ff_hot then read 55.67 degrees at code 0,
CTRIM 63 and 56.53 at code 0, CTRIM 0 (125 C), the worst of that corner.

CI over its CPU aim with the CTAT weight legs
---------------------------------------------

With culvref_ctrim, the six added shifters and the redrawn core, each whole-circuit deck took about
1.6 times its time at commit 44473f2, and the benches of ``signoff/culvref.toml`` summed to 133
core-minutes when run one after another (``signoff sim signoff/culvref.toml BENCH`` at commit
5158bfc), with the trim bench's 60 seeds at 61.7 of them. With the faults, the core's configuration,
the build and the tests that would have passed 150. Cause: each trim seed powered the circuit up
three times, once for the reading, once for the walk and once more for the error over supply. The
walk's first run now goes back to the picked code and steps the supply, so the error over supply
needs no power-up of its own: 69 to 48 s of CPU a seed, the same figures at ss_cold seeds 1 and 2.
Run I then took 143.5 core-minutes in all.

Two-reading pair aimed at 27 C
------------------------------

The two-reading picker first took, for each CTRIM, the TRIM that put VREF at 27 C nearest VNOM.
The curvature holds 27 C near the top of the bow, so both ends of the temperature range fell
below VNOM. On the nominal tt part ``tc2`` picked TRIM 36, CTRIM 20 and read 1.24027 to 1.24314 V
from -40 to 125 C, a worst distance from VNOM of 0.30 % with box2 at 13.98 ppm/C (``signoff sim
signoff/culvref.toml tc2 --corner tt`` at commit 13513a2). The picker now takes the TRIM that puts
the middle of the highest and lowest VREF over temperature nearest VNOM. The same bench then picks
TRIM 37, CTRIM 22 and reads 1.24346 to 1.24636 V: a worst distance of 0.19 % (accuracy2_pct), box2
14.13 ppm/C, and error2 0.19 % instead of 0.070 %, because 27 C now sits about half the bow above
VNOM (commit fd869fe). Over the model's 20 seeds a corner the box after the two readings is 13.3 to
17.9 ppm/C at tt, 13.1 to 19.1 at ss_cold and 12.6 to 15.1 at ff_hot, against 13.1 to 16.0, 13.3
to 17.7 and 12.7 to 15.3 with the old aim (``make model-seeds`` on the clone of run I), and the
worst distance from VNOM over
temperature is 0.20, 0.21 and 0.21 % (``signoff sim signoff/culvref.toml model_seeds --schematic
--samples 20`` at each corner, uncommitted tree on top of commit 13513a2 with the new picker).

Bins blind to a swapped pair
----------------------------

A swapped pair of readings near the nominal part lies inside the span of differences that the
picker accepts, and a bin on the predicted figures cannot see it either, because the prediction
is built from the same wrong readings. The nominal tt part's readings swapped (``make trim
MEAS=1.23673 MEAS_HOT=1.24379``) give TRIM 26, CTRIM 63 with a predicted box of 20.6 ppm/C and a
27 C error of 0.20 %, so both bins pass it. On transistors that pair reads 1.25387 V at 27 C and
3.3 V, 7.35 mV above the prediction (the trim benches' temperature deck at that pair and 27 C
alone, on the header and extracted netlist of the tc2 run at tt, commit fd869fe, which reads
1.24634 V at TRIM 37, CTRIM 22 as tc2 does). The first picker's TRIM 25, CTRIM 63 for the same
readings had read 1.2521 V and 104.7 ppm/C. The trim now ends with a verifying reading at the programmed codes,
and a part further from the prediction than the model's seeds allow (0.7 mV after two readings,
0.4 mV after one) is rejected with exit status 3. The picker's tests hold a synthetic equivalent:
a law that reads 7.05 mV apart at the reset codes, whose swapped pair passes the bins at CTRIM 63
with a predicted box of 27 ppm/C while the part's own is 95 ppm/C, and is caught 7.3 mV from its
prediction.

Picker notes read as codes
--------------------------

The first notes for a pair at the end of a range began with the code ("CTRIM at code 63, ...")
and were printed before the verifying reading. A rejected part's output then held a line that a
test program taking lines beginning with TRIM or CTRIM would read as a code to program. The test
of the swapped pair found it. Notes now begin with "note:" and are printed only for a part that
is trimmed.

Operating points at a new code from the power-up's nodesets
-----------------------------------------------------------

The trim, tc, tc2 and model benches now take their DC points as operating points from one power-up
transient, with a nodeset on every node and Newton iteration first (``optran``). With every node
at its power-up value (code 32, tt, 27 C, 3.3 V), the op at code 0 went into gmin stepping, failed
it, overflowed in the res_xhigh_po body and ended with every node at NaN, because the trim
decoder, the level shifters and the select lines held code 32. With those nodes left free,
codes 0, 15, 48 and 63 converged by Newton, but codes 30, 31 and 34 and the supplies 3.0 and 5.5 V
went to gmin stepping. The logic now takes its nodesets from an op of the trim decoder and the
level shifters alone at the point's codes and the power-up's supply, and VDD keeps its nodeset at
the power-up's supply, so that the first iterations settle at the power-up's state with the new
code and Newton then takes the step in supply. Every code and supply of the trim and tc benches
at tt then converged by Newton. The -40 C point still leaves Newton iteration from the 27 C
nodesets at tt, so it is taken from a power-up of its own in every run of tc, tc2 and the model,
by the rule that any point whose op used gmin or source stepping is redone by transient.

Operating points stopping short of their answer
-----------------------------------------------

The model bench at ff_hot read VREF from its operating points 20 uV below the settled transient at
50 C and 36 uV below at 110 C (1.2429648 against 1.2429851 V at 50 C), while its other
temperatures agreed within 4 uV; every check of those points passed. Newton iteration stops once
a step lies within reltol of the node voltage, and with the sign-off options' 1e-4 that is 124 uV
on VREF, so an op started from nodesets close to its answer could stop short of it. The ops of the
DC route now run at a reltol of 1e-6, and the same ops then read 1.2429851 V
at 50 C and 1.2388034 V at 110 C, the transient's values. Rerun whole at ff_hot and ss_cold,
the model bench's transistor readings then agree with the earlier transients' at every temperature within
10 uV, the resolution of their printout. The power-up transients keep the sign-off options.

KLU in the AC analyses of the loop bench
----------------------------------------

With the KLU solver for the whole loop deck, the loop bench at tt and 125 C read the pair TRIM 63,
CTRIM 63 at 29.5 degrees at MP_out's gate (crossover 726 kHz) and 90.0 degrees in the VREF line
(crossover 13 kHz), against 74.0 and 68.5 degrees with the default solver on the same tree
(``signoff sim signoff/culvref.toml loop --corner tt``, both). Its operating point passed the check
and the other four pairs read the same to the last digit, so only the AC solution was off. The
loop and psrr decks keep the default solver, and KLU is used for transient decks and operating
points alone, as the noise deck already did for its own reason.

Operating point of the vref deck
--------------------------------

The vref deck was to take VREF from an operating point with nodesets from its power-up on the 42
nodes of the psrr deck. With Newton iteration first, seed 17 of 20 at tt overflowed in the
res_xhigh_po body of an off CTAT weight leg, whose nodes float and have no nodeset (``Error:
8.40147e+240, 2 out of range for ^``), and that error voids the run; gmin stepping then found the
regulating state. With gmin stepping first, seed 17 ran clean, but seed 19 overflowed in a body of
the core during true gmin stepping (``Error: 1.54803e+164``). The command benches set a nodeset
on every node and met no such error, but a plain deck cannot name the extracted core's nodes. The
vref deck therefore reads VREF and the VDD current from its power-up transient, now 60 us long
with the last 5 us averaged, and stops unless VREF moved less than 50 uV from the 5 us before.
Where both ran, the operating point and the transient's window agreed within 4.2 uV (seed 17 at
tt; 2.3 uV at tt, 0.9 uV at ss_cold and 0.4 uV at ff_hot without mismatch).

CTAT weight step lost at the MSB under mismatch
-----------------------------------------------

With the CTRIM step widened from 0.089 % to 0.12 % of k, the units of culvref_ctrim became shorter
while the switches stayed at w/l = 1/8, so the MSB leg's switches took a larger share of its
resistance. On the nominal model the step from code 31 to 32 fell to 0.71 of an LSB at tt and
0.67 at ss_cold (``signoff sim signoff/culvref.toml model`` at the three corners, uncommitted
tree on top of commit 13513a2). Under mismatch the MSB unit itself moved further: ``make
model-seeds`` stopped on ss_cold seed 3 with "the legs' conductance does not rise with every
CTRIM code", where the R3a MSB weighed 31.1 LSB at 27 C and the step from 31 to 32 turned
negative above 110 C.

The switches of bit 4 and bit 5 were first made two and four times as wide, on both sides, which
kept the leg ratio and gave every step between 0.1223 % and 0.1249 % of k at the three corners
(``model``, commit ca149e8), with all 60 seeds of ``make model-seeds`` regulating and ctrim_weight
at 0.0067 LSB at worst. The loop bench at ff_hot then read 54.84 degrees at 125 C, code 0,
CTRIM 63, against 56.39 at CTRIM 0 (``signoff sim signoff/culvref.toml loop --corner ff_hot``,
commit b9f6fed), under the 55 degrees kept for the drawn wiring. An on switch puts its
gate-to-channel capacitance on VA or TOP, and with every leg on the wider switches put about
0.96 pF on VA and 0.24 pF on TOP (w·l·Cox), against 0.58 and 0.14 pF with every switch at 1/8.
Those switches are now as narrow as the rest and two and four times shorter instead, with the
same W/L, so their on-resistance and leakage are those of the wide ones (k at 27 C within
0.001 % of k on the legs alone) and the on switches put 0.46 and 0.11 pF on VA and TOP. The same
bench then read 56.03 degrees at 125 C, code 0, CTRIM 63, and 56.41 at CTRIM 0, and ctrim_weight
read 0.0042 to 0.0079 LSB at the three corners.

The tc bench past signoff's time-out on a shared machine
---------------------------------------------------------

``.ci/run`` on a clean clone at commit 13513a2, run on this machine while three other simulation
jobs shared its 8 cores, failed: the tc bench stopped at signoff's 30-minute command time-out at
all three corners, so tc_box had no figure, after 1 h 25 min 45 s and 265 core-minutes. Each of
its corners walked the trim code by power-ups of the whole circuit, one transient a code and
temperature, about 334 s of CPU a corner with the machine to itself and several times that in
wall time when it was shared. The cause is the bench's cost, not the circuit: every VREF against
code, temperature and supply now comes from operating points started from the run's one power-up
(the DC route of ``scripts/bench_common.py``), with one point a run redone by transient and held
to 0.1 mV by the row tc_dc_tran, and tc takes about 160 to 176 s of CPU a corner. With the
machine to itself the same commit passed (run K in the README: 37 min 44 s, 256.3 core-minutes,
tc 40.1 core-minutes by its own count); run M read tc at 6.8 core-minutes.

Verifying spread sized on the old legs
--------------------------------------

The spread that the verifying reading is held to was first sized on 20 seeds a corner of the
model with the CTRIM legs of 0.089 % a step: mean plus four sigma of the reading's distance from
the prediction, plus the model's worst distance from the transistors, gave 0.4 mV after one
reading and 0.7 mV after two. With the legs of 0.125 % a step and VNOM at 1.255 V, ``make
model-seeds`` on the clean clone of run M (commit 131faff) put the two-reading distance at
-0.450 to +0.659 mV with a sigma of 0.225 mV, against 0.119 before, so the same rule gives
1.15 mV and a good part at 3 sigma would have been rejected. The cause is the constant left
behind when the legs changed, not the picker. The spreads now follow the rule on that run,
0.5 and 1.2 mV, and the comment beside them names it; the synthetic swapped pair
of the picker's tests lies 7.3 mV from its prediction.

Operating points from a neighbouring point's nodesets
-----------------------------------------------------

To spare the transient redo of the cold points, the DC route was tried with a second op for a
point that left Newton iteration, started from the nodesets of the nearest point already solved
(the same codes, the nearest temperature and supply), before any transient. At tc2, ff_hot,
5.5 V (``signoff sim signoff/culvref.toml tc2 --corner ff_hot``, uncommitted tree on top of
commit 131faff) the -25 C point left Newton from the -10 C point's nodesets too, and the -40 C
point, retried from the same -10 C point, did as well: each failed op spent 37 to 44 s in gmin
stepping before its transient redo, and the run took 306 s of CPU against 193 s, with the same
figures. The cause is the cold, high-supply state itself, which Newton does not reach from a
point 15 C away, not the distance to 27 C. The retry was taken out, and the cold points keep
their transient redo.

Gate lines beside VA in the drawn CTAT legs
-------------------------------------------

The first layout of culvref_ctrim ran the six gate lines between the switch row and the VA and
TOP lines. VA then crossed every gate line at its 24 drains and ran 0.8 um from C5 along its
whole length, and Magic gave it 38.6 fF, 8 fF of it to C5, against the 10 fF that the schematic
had estimated. Every fF on VA and TOP comes off the loop's phase margin, which had about 0.7
degrees to spare. The gate lines now run under the switches and the drains line up under VA and
TOP, 0.2 um wide and 1.5 um apart: 12.4 fF on VA and 9.4 fF on TOP (``ctrim_extract``).

Dummies on a floating strap in the drawn bias
---------------------------------------------

In the first layout of culvref_bias the strap of the PMOS cascode dummies stopped short of the
n-well's tap ring, so the dummies were tied to each other and to nothing else. LVS passed, since
netgen drops a device whose terminals are all shorted together whatever net that is, so it
never sees where a dummy sits. It showed in the extracted netlist, and the strap now reaches the
ring. A dummy whose gate alone floats is not dropped, and LVS catches it: that is the planted
fault ``bias_dummy_floating``.

Channel off the generator's origin
----------------------------------

With a gate contact on one side only, the kit's Magic generator moves the channel of an
nfet_g5v0d10v5 0.155 um, and of a pfet_g5v0d10v5 0.18 um, away from that contact. The bias
script first placed its cells by the origin, and the source and drain drops came within
0.025 um of the gate strips (84 errors of the KLayout deck, 160 of Magic). Each cell is now
placed by that shift. The NMOS cascode row also sat 18 um from the nearest substrate tap against
15 um (LU.2), and a tap row on local interconnect now runs under it.

Start-up release level against a running bias
----------------------------------------------

The clamp levels of ``bias_startup`` (0.75 V at ff_hot to 0.93 V at ss_cold) are where the
pre-charge follower balances that bench's stand-in load, not where the start-up lets go. With
culvref_bias running, XMSN sinks more than the leak chain can give, so the kick's pull on BIASP
and BIASN stays under 8 pA at any VREF and the start-up's hold on VREF is the follower's alone.
Its current falls under a tenth of the bias current at 0.99 to 1.10 V (``startup_release``, the
drawn block), so the row on the drawn start-up is taken there, with VREF swept slowly through
the level.

Clean clone built no drawn leaf
-------------------------------

The first commit with the three drawn leaves (c2f199d) failed CI after 2 min 28 s: every
whole-circuit row read "there is no file build/layout/culvref_core.gds". The Makefile defined
the list of leaves and their GDS after the ``build`` rule that names them, and make expands a
rule's prerequisites when it reads the rule, so ``build`` asked for no GDS at all. The working
checkout had every GDS from earlier runs, so nothing showed there. The list now stands at the
top of the Makefile (commit 2cb1281), and each later CI run drew every leaf from a clean clone.

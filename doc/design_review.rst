Design review
=============

The plan of culvref was reviewed before any design work, from the specification and the plan
alone, by working concrete cases through it to break it: headroom, range, stability and start-up
at the worst corner with real loads, the logic's sequences and the CPU time of the longest run.
The plan was fixed for every case below and no limit was eased. A second reading of the plan later
added two cases (S1 and S2), the review of the first whole circuit seven more (C1 to C7), the
review of the plan for the drawn core, the model and the trim logic five (M1 to M5), and the
review of the amplifier's later changes two (A1 and A2), and the review of the plan for the
second trim temperature and the lower noise gain five (D1 to D5), with one more row (O1) for the
offset that the one trim leaves as slope, and the review of the plan for the trim range over the
silicon coefficient, the picker bins, the simulation cost and the drawn CTAT legs five (E1 to E5).
The table keeps each case with the fix and the run that covers it. Run A is ``signoff run
signoff/culvref.toml`` at commit d71a74a, on the schematic netlists. Run B is the whole of CI on a
clean clone at commit 0ad797b, with the extracted core in every whole-circuit bench. Run C, at
commit db6950d (the same circuit), is ``signoff sim signoff/culvref.toml loop`` at every corner
with and without ``--schematic``, ``tc`` at every corner with ``--schematic``, and ``make sim
SIM_BENCHES="loop psrr"`` at ss and ff, each at -40 and 125 C and at 3.0 and 5.5 V, and at tt, 27
C, 3.3 V. Run E is the whole of CI on a clean clone at commit 02dc855, with the model, the
production trim, the trim logic's bench and flow, the stacked folding sinks and the power-up hold
(see the README); ``make model-seeds`` was run on the same clone after it. Run I is the whole of
CI on a clean clone at commit 8c122cd, with Q1 at four times Q2's current, the redrawn core,
culvref_ctrim and CTRIM at its reset code in every row of the specification; the model's seed run
(``make model-seeds``, 20 seeds a corner) was run on the same clone after it, and ``make
tc2-seeds`` (four seeds a corner) at commit 88801e6, on the same circuit as run I. Run K is the
whole of CI on a clean clone at commit 13513a2, the circuit before the E rows, and run M the whole
of CI on a clean clone at commit 131faff, with the DC route, the CTRIM legs of 0.125 % a step,
VNOM 1.255 V and the picker's bins, both on one machine with nothing else running on 2026-12-26;
``make model-seeds`` (20 seeds a corner, both resistor laws) was run on run M's clone after it.
Run R is the whole of CI on a clean clone at commit 7ebd692, with culvref_ctrim, culvref_bias and
culvref_startup drawn and extracted in every whole-circuit bench, on the same machine the same
day, and run S the same at commit c9c4271, with every figure equal to run R's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, with its figure
   * - R1
     - Cc taken directly from OUT1 to VREF holds OUT1 still against VREF at 10 kHz, so MP_out
       sees the whole supply ripple and the rejection is only the loop gain, 30 to 37 dB.
     - fatal (psrr_10k)
     - Cascode compensation: Cc (0.58 pF, 0.65 pF since C4) from VREF into the source of the NMOS cascode on the
       OUT1 side, so OUT1 follows VDD through MP_out's gate capacitance.
     - psrr bench at tt, ss_cold and ff_hot, run A: psrr_10k_db 63.1 dB at tt, 59.9 dB at ss_cold and 55.4 dB at ff_hot; v(OUT1)/v(VDD) at
       10 kHz 1.003, 1.003 and 1.010 (OUT1 follows VDD).
   * - R2
     - The tap's source resistance and the amplifier's input capacitance put a pole on the
       feedback path alone, with a right-half-plane zero, and the margin falls to 26 to 47
       degrees.
     - fatal (phase_margin)
     - Rp near 100 kOhm, thick-oxide mux switches driven to VDD, and Cff (0.14 pF) from VREF to
       VS to make the divider flat.
     - loop bench, codes 0, 32 and 63, every corner at -40 and 125 C, run A: worst 53.5 degrees (ss_cold, -40 C, code 63, gate probe).
   * - R3
     - Thin-oxide tap switches conduct only above VCCD of about 1.52 V at ss_cold while the
       holder of tap 32 lets go near 1 V, so VS floats and VREF runs away as VCCD rises.
     - serious (startup, sequencing)
     - Level shifters to VDD (culvref_shift), nfet_g5v0d10v5 switches, and a VDD-domain
       detector forcing code 32 while VCCD is low (trip 1.11 to 1.40 V, above the 0.98 V at
       which every shifter flips).
     - sequencing bench (VCCD from 0 in 10 us and in 1 ms, VDD settled), row vccd_sequencing
       of the project's own, run A: worst 0.0009 % of deviation from the code-32 value.
   * - R4
     - ngspice drops res_xhigh_po's body coefficient (tc1 = -2.47e-3 /K at 2 kOhm/sq), so VNOM
       at the simulated inflection would leave silicon near 57 ppm/C.
     - serious (tc_box)
     - VNOM at the midpoint of the simulated and the coefficient-restored inflection voltages.
     - ``make nominal`` at tt: 1.2274 V and 1.2041 V for pnp_05v5_W3p40L3p40, VNOM 1.216 V,
       boxes at VNOM 38.2 and 33.4 ppm/C (see the nominal voltage note). Model bench, run E:
       inflection voltages 1.2256 and 1.2024 V at tt, 1.2270 and 1.2041 V at ss_cold, 1.2235 and
       1.2003 V at ff_hot (simulated and restored), boxes at VNOM 31.9 and 41.0, 37.3 and 32.5,
       28.2 and 46.6 ppm/C, so the silicon estimate is met at every corner. tc bench, run E:
       31.1, 36.2 and 28.3 ppm/C after trim at tt, ss_cold and ff_hot.
   * - R5
     - VREF is not linear in the code (steps of 1.5 to 2.2 mV), so a picker with one fixed step
       misses by 2 to 3 LSB at the ends.
     - serious (trim_pick)
     - The picker inverts the model's exact law, including the loading of Rt by Rp.
     - Trim bench, run E, 20 seeds at each corner on the production route (one reading at code
       32, the picker's code from the tt law built in the same run, the brute-force code beside
       it): trim_pick 0 LSB in 59 of 60 runs and 1 LSB at tt seed 7; trim_error worst 0.110 %
       (tt seed 20). The picker's tests give the known code at readings near +4 % and -4 % and
       from unequal readings in both orders. The tc bench's 64-code walk at tt, run E, gave steps
       of 1.5 mV at code 0 to 2.1 mV at code 63.
   * - R6
     - Offset reaches VREF with a gain of 12.6, so the untrimmed 1 sigma is 7.6 mV, near the
       2 % stretch row.
     - minor
     - Offset budget at 12.6, folding sinks and loads at low gm/ID and near the pair's area.
     - vref bench with 20 seeds at tt, run A: sigma/mean 0.0091 against 0.00667, missed. The
       offset breakdown (``amp_offset`` in the block benches) put the folding sinks and the loads
       above the pair, so each sink unit is now two devices in series: offset 0.94 mV (1.17
       before), and sigma/mean 0.00623 in run E, met. The model over 20 seeds at tt gives the
       box after trim that offset leaves, 16.8 to 89.1 ppm/C with 11 seeds above 50 (``make
       model-seeds`` after run E), on the pending list as model_seed_box.
   * - R7
     - A stacked PMOS cascode bias needs about 3.3 V at ss_cold.
     - minor
     - Wide-swing cascode bias in the amplifier.
     - vref and loop benches at ss_cold (3.0 V, -40 C), run A: VREF 1.2149 V, margin 53.5 degrees.
   * - R8
     - VEB at 3 uA and 27 C is about 0.70 V on the card, so R1 = R2 is near 175 kOhm, not
       190 kOhm.
     - minor
     - Values set from simulation: VEB is 0.716 V, R1 = R2 = 155 kOhm, R0 about 18 kOhm.
     - vref bench at tt, run A: 1.2150 V at code 32.
   * - S1
     - MP_out's gate lies in the main loop and in the local loop through Cc, so a Tian probe
       there reads their sum, which crosses near MP_out's pole and can show 88 degrees while
       the main loop has 47.
     - serious (phase_margin)
     - The loop bench probes the VREF line feeding R1, R2 and Cff (MP_out, Cc and the load on
       the driving side) and keeps the gate probe as a second reading; pm_deg is the lower.
     - loop bench, run A: the VREF-line probe reads 55.4 to 73.4 degrees and the gate probe
       53.5 to 83.6 degrees over the corners, both temperature ends and the three codes.
       Before Cc went from 0.39 to 0.58 pF the VREF-line probe read 42.9 degrees at ff_hot and
       125 C (code 0) with the gate probe at 57.4 (``signoff sim signoff/culvref.toml loop
       --corner ff_hot`` at commit abcd810), which is the case exactly: the gate reading
       alone would have passed the row.
   * - S2
     - The box TC and the phase margin are binding on the extracted core, but a models
       configuration judges schematics, and an extra 1 pF at VS would take 60 degrees to 46.
     - serious (tc_box, phase_margin)
     - The core is drawn (``layout/culvref_core.tcl``) and its C-extracted netlist replaces the
       schematic in every whole-circuit bench through its ``layout`` key; signoff extracts it
       after its own DRC and LVS of the same GDS.
     - Run B: tc_box 36.3, 31.1 and 28.1 ppm/C at ss_cold, tt and ff_hot on the extracted core; phase_margin worst 58.9 degrees on the extracted core (ff_hot, 125 C; 65.5 tt, 61.4 ss_cold).
       Run C on the schematic: tc_box 31.0, 36.2 and 28.1 ppm/C at tt, ss_cold and ff_hot;
       phase_margin worst 60.3 degrees (ff_hot, 125 C). The extracted core cost 1.4 degrees
       at the worst point.
   * - C1
     - At ss, 125 C, 5.5 V the loop bench's AC operating point lay at VREF = 6.58 V with VA at
       -7e9 V, and the psrr and noise benches checked only VREF > 1.1 V.
     - serious (every AC and noise row)
     - Operating points from nodesets taken at the end of a power-up transient; the bench stops
       when VREF is more than 5 % from VNOM (loop: from each code's value), more than 1 % from
       the power-up value, or VA is outside 0.3 to 1.0 V.
     - The crossings at commit e095be0 (loop, psrr and noise at all four, see the crossings
       note): every operating point regulating, margin 60.6 to 62.7 degrees. Run B at every
       corner, and the row phase_margin_ss_hot at ss, 125 C, 5.5 V: 69.0 degrees.
   * - C2
     - The on mux switches' negative channel noise was subtracted from the total, so noise_1k
       read 17 % low.
     - serious (noise_1k)
     - Each on switch's channel noise replaced by 4kT/Ron of its on-resistance (read from a
       replica); vn_1k_uv is that sum, vn_raw_uv the kit's total beside it.
     - Run B: vn_1k_uv 1.65, 1.68 and 1.58 uV/rtHz at tt, ss_cold and ff_hot, the kit's total 1.647, 1.682 and
       1.571 beside it; tests of the sum in ``tests``. One attempt at the stretch row is
       on the pending list.
   * - C3
     - The startup bench measured settling against its own final value, blind to a stuck level.
     - serious (startup)
     - ``startup.final_error_pct``, held to 4 % at 3.0 and 5.5 V by the row startup_level.
     - Run B: startup_level worst 0.64 (ff_hot, 3.0 V; 0.08 tt, 0.09 ss_cold) %. A copy of the deck with the pass device held off
       read 31.8 %.
   * - C4
     - The worst margin on the schematic was 53.5 degrees, and the drawn core adds capacitance
       at VS and VREF.
     - serious (phase_margin on the extracted core)
     - A fourth folding sink a side, NMOS cascodes w=20 l=1, Cc 0.65 pF.
     - Run C: worst 60.3 degrees on the schematic over the corners, both temperature ends and
       codes 0, 32 and 63 (ff_hot, 125 C), 58.9 with the extracted core; psrr_10k 53.5 to
       63.5 dB at the corners and crossings. Run B: worst 58.9 degrees on the extracted core (ff_hot, 125 C; 65.5 tt, 61.4 ss_cold).
   * - C5
     - Loading each net between blocks once at the top made trim run tt seed 18 abort with a
       collapsed time step.
     - minor
     - Cause: each 20 ns code edge was one PWL segment, ngspice stepped over it in 4 ns and the
       retries started the resistor bodies from a failed iterate. Edges are now drawn in 10
       segments; every net between blocks is loaded once, at the top.
     - Run B: trim at tt, 20 seeds, all 60 runs of the three corners complete, seed 18 at tt among them (0.015 %
       after trim); trim_error worst 0.091 %.
   * - C6
     - The trim netlist included the cell library by an absolute path, and the README's first
       command ran pip on the system Python.
     - minor (a fresh machine)
     - The cell library through the configuration's ``$PDK_ROOT``; make makes ``build/venv``.
     - Run B, on a clean clone with an empty HOME: ``.ci/run`` (``make test``), green. ``make sim
       CORNER=ss TEMP=-40 VDD=3.0`` on another clean clone with an empty HOME, at commit 07ad671,
       made ``build/venv`` and ran its seven decks.
   * - C7
     - The crossings (ff at -40 C, ss at 125 C, 3.0 and 5.5 V) had not been run.
     - minor
     - Run once outside CI and recorded.
     - The crossings note: every applicable row holds at all four at commit e095be0, and loop,
       psrr and amp_op again after the margin change at commit db6950d.

   * - M1
     - The model took one current for both branches, but with VA = VS the currents differ by up
       to 2 % across the codes, worth 1.9 to 3.3 mV at code 32 and two codes of picker error for
       a 2 sigma seed.
     - serious (model_agreement, trim_pick)
     - The model solves both branch equations at each code with G = (R2 + x)/(R0 - x), and takes
       delta VEB from the one-unit and eight-unit sweeps at the solved currents, because the
       ideal Vt ln(8 (R2 + x)/R1) is 0.5 to 1.2 mV low (see the design failures).
     - Model bench, run E: agree_mv 0.19, 0.25 and 0.03 mV at tt, ss_cold and ff_hot over
       -40 to 125 C at the predicted code. Trim bench, run E, as R5.
   * - M2
     - VNOM and the picker's law were to pass between benches through build/model/, which the
       model bench rewrites at three corners during one sign-off run.
     - serious (every error_pct row)
     - VNOM is the committed constant of ``benches/nominal.spice``. The trim bench builds the tt
       law in its own run (about 1 s of CPU), ``make trim`` builds its own and says it is the
       tt law, and no bench reads ``build/model/``.
     - Run E: trim, tc and model benches each ran alone at each corner; ``make trim
       MEAS=1.2213`` on the clean clone of run E gives code 29.
   * - M3
     - The CI budget was below the first circuit's own run, and the new parts brought it to
       about 33 minutes.
     - serious (the 30-minute aim)
     - Each bench budgeted from its measured run; the trim bench walks out from the picked code
       to the sign change of VREF - VNOM, since the tc bench's whole walk shows VREF monotonic
       in the code at every corner.
     - Run E: 107 core-minutes and 15 min 17 s on 8 cores (see the README's CI section).
   * - M4
     - The budgets carried figures from before the first circuit, and a 2 sigma seed's offset
       returns as about 60 ppm/C of slope.
     - minor
     - Budgets read from the measured runs; the datasheet gives the box over seeds from the
       model.
     - ``make model-seeds`` after run E and the datasheet: 16.8 to 89.1 ppm/C over 20 seeds at
       tt, 11 above 50 ppm/C, on the pending list as model_seed_box. No row of the
       specification holds seeds to the box.
   * - M5
     - The model's noise had no PNP term, while Q1's flicker noise is most of the output noise.
     - minor
     - A .noise run of the core at its branch currents, its loop closed by a noiseless
       amplifier, is a model input beside the amplifier's input noise.
     - Model bench, run E: 1.33, 1.37 and 1.26 uV/rtHz at tt, ss_cold and ff_hot, of which the
       core gives 1.05, 1.09 and 0.98, against the noise bench's 1.39, 1.42 and 1.32.
   * - A1
     - Stacking the folding sinks doubled the gate area on vbn (about 10 pF charged by about
       1 uA), so at ss_cold, 3.0 V, VREF is within 1 % only at 36.8 us, past the plan's 35 us
       budget (25.7 us on the first circuit), and within 10 uV at 43 us.
     - minor (startup margin)
     - No circuit change: the row's 50 us holds with 13 us to spare. The trim, tc and model
       benches read power-up at 50 us and stop on a reading that has not settled.
     - Run E: startup 36.8 us at ss_cold, 3.0 V (29.6 tt, 23.2 ff_hot); every reading of the
       trim, tc and model benches settled within 50 uV.
   * - A2
     - The power-up hold's release sink XMND stayed a single device beside the now stacked
       reference, so it sinks 0.06 to 0.16 uA, not the 0.04 uA its comment gave, and the hold
       lets go near 40 % of the loads' current rather than 19 %.
     - minor
     - The comment now gives the current as it is; the release still has at least twice the
       margin needed with the whole tail on one side.
     - Run E: startup_peak 1.234 V at worst (ff_hot, 3.0 V), every start-up within its row.
   * - D1
     - R3 as shorted series segments is linear in the code, so k = R1/R3a is hyperbolic in it:
       the top codes step by 28 and 18 ppm/C and the bottom by 0.1 ppm/C.
     - serious (box over seeds)
     - culvref_ctrim: six binary-weighted parallel legs a resistor, each switched to VSS at its
       top, and a fixed leg, so that k is linear in the code; the reset code at the midpoint.
     - Model bench, run I, tt, 27 C: k from 0.178 % at CTRIM 0 to 2.993 % at 32 and 5.739 % at
       63, steps 0.070 to 0.089 %. Row ctrim_weight (each bit alone against its binary weight),
       run I: 0.127 LSB at worst (ss_cold; 0.106 tt, 0.058 ff_hot). tc2 on seeds, as O1.
   * - D2
     - Series strings would hold about 20 MOhm (R3a) and 82 MOhm (R3b): 1.7 mm2 and 2,650 units
       for LVS, extraction and every bench.
     - serious (area, CI time)
     - Legs of the 0.35 um res_xhigh_po; in the benches each leg is the unit at its switch and
       one device of the other units (see the design failures: 158 unit devices made the vref
       deck 2.2 times slower, and one device a leg put the leg's capacitance on TOP).
     - Area estimate from the kit's rules in the generator: 66,241 um2, not drawn. That is 2.3
       times the plan's 29,000 um2, which counted the body alone: a 0.35 um unit takes a 0.83 um
       pitch. CI time: run I, 143.5 core-minutes (see D5).
   * - D3
     - The k range left out the resistor coefficient: the zero-TC voltage needs k = 1.17 % on
       the simulated and 3.13 % on the restored resistors, and a 3 sigma offset adds 1.76 %.
     - serious (box over seeds in silicon, vref_typical margin)
     - k from 0.178 % to 5.739 % in 63 steps of at most 0.089 %; VNOM 1.244 V at the midpoint
       of the inflection voltages at CTRIM's reset code, 16 mV inside vref_typical's 1.26 V.
     - Model bench, run I: the nominal part's pair sits at CTRIM 18 to 22 as simulated and 43 to
       48 restored (boxes 14.2 to 14.5 and 3.2 to 3.8 ppm/C). ``make model-seeds``: CTRIM 5 to
       38 over 60 seeds as simulated. Not run: the seeds with the restored coefficient; from
       those spreads the highest seed at ff_hot would sit one code past 63 (about 3 ppm/C, an
       estimate). vref_typical, run I: 1.2438 V at tt.
   * - D4
     - With R2 = 4 R1 the B side's balance ratio becomes 0.20 to 0.24 while Cff stays at 0.14
       of the input capacitance, and the margin at code 63, ss_cold, falls to about 45 degrees.
     - fatal (phase_margin)
     - Cff 0.52 pF and Cc 0.62 pF with the new feedback factor; the loop bench reads TRIM and
       CTRIM 0 and 63 in four pairs and the reset codes.
     - Loop bench, run I, extracted core, every corner at -40 and 125 C: worst 55.7 degrees
       (ff_hot, 125 C, code 0, CTRIM 63); tt 62.7, ss_cold 56.1 (-40 C, gate probe, code 63,
       CTRIM 63); phase_margin_ss_hot 66.8.
   * - D5
     - The CI budget left out tc2, the model's seeds and the extracted leaves, which brought it
       to 164 core-minutes against 150.
     - serious (CI aim)
     - tc2 on the nominal part a corner in CI (signoff takes no row of one sample) and seeds by
       ``make tc2-seeds``; the model's seeds on five seeds a corner in CI and 20 by ``make
       model-seeds``; the trim bench takes the error over supply from its walk, without a
       power-up of its own (69 to 48 s of CPU a seed).
     - Run I: 21 min 28 s on 8 cores and 143.5 core-minutes (8501 s user, 111 s system). Run J,
       the same simulations at commit eb6c627: 24 min 1 s and 156.6 core-minutes, over the
       aim; on the pending list as ci_cpu_time, since run M as ci_time (E3).
   * - O1
     - After the one trim at 27 C the amplifier's offset, booked as a PTAT error, returns as
       slope. The tc bench on four mismatch draws a corner, on the extracted core at commit
       44473f2, read 25.9 to 94.2 ppm/C at tt, 27.9 to 100.4 at ss_cold and 22.9 to 86.5 at
       ff_hot, five of the twelve above 50.
     - serious (box of a trimmed part over mismatch; no row of the specification holds it)
     - The second trim temperature: CTRIM, a second reading at 125 C at the reset codes, and the
       two-reading picker (D1 to D3), with the lower noise gain, which also cuts the offset's
       gain to VREF.
     - ``make model-seeds``, 20 seeds a corner: one-trim route 17.1 to 77.1 ppm/C, 24 of 60
       above 50 (on the pending list as model_seed_box); two-reading route 12.7 to 17.7 ppm/C.
       ``make tc2-seeds``, four seeds a corner on transistors: box2 13.1 to 15.1 ppm/C, error2
       0.023 to 0.079 %. Run I: seed_box2 13.0 to 15.8 ppm/C on five seeds a corner, box2 13.7
       to 14.5 ppm/C on the nominal part.
       A check of the two-reading route on transistors, on twelve mismatch draws that no bench
       of the project uses (four a corner, extracted core, commit 13513a2, tc2's route), read
       box2 12.5 to 17.0 ppm/C and error2 0.013 to 0.098 % over 3.0 to 5.5 V, against 22.9 to
       100.4 ppm/C after the one 27 C trim at 44473f2; the plan records it, and its worst
       distance from VNOM over temperature, 0.30 %, led to the picker's aim at the centre of
       the box (E4).
   * - E1
     - A CTAT leg drawn as one serpentine body, or one device in a merged extraction, puts half
       of the leg's capacitance (1.6 pF for the R3b LSB leg) on its switch and so on TOP: 50.02
       degrees at ff_hot, 125 C, TRIM 0, CTRIM 63, against 55.67 with the unit at the switch
       kept apart, so phase_margin fails once the wiring takes its share.
     - serious (phase_margin)
     - The drawn legs are strips of one unit length in series, and every whole-circuit bench
       simulates the project's own extraction (``scripts/ctrim_extract.py``), which writes each
       leg as the unit at its switch and one device of the rest and puts the rest's wiring
       capacitance on the node between them; signoff holds it to the schematic by LVS and to
       Magic's capacitance (all 452.6 fF kept). The gate lines run under the switch row, so VA
       and TOP cross none (12.4 and 9.4 fF; the design failure Gate lines beside VA in the
       drawn CTAT legs).
     - Run R, the loop bench with every leaf extracted: 55.92 degrees at ff_hot, 125 C, code 0,
       CTRIM 63 (56.25 at CTRIM 0), against 56.03 and 56.41 on the schematic legs in runs M and
       P; worst 55.76 at ss_cold, -40 C, code 63, CTRIM 63 (55.68 in runs M and P), and at least
       55.76 at every corner, both temperature ends and both CTRIM ends.
   * - E2
     - signoff's options hold noopiter, so a plain op goes straight to gmin stepping from zero
       volts and a dc sweep's first point starts Newton from the junctions' initial values; a
       code step changes six sources at once, so each code of the tc bench would be a fresh
       analysis by the routes that once gave VREF of -2 V, 4.7 V and 6.6 V. A dc sweep continued
       from a power-up held a state 2.6 mV low inside the plausible band.
     - serious (tc_box, trim_error, box2)
     - The DC route: one power-up a run, every DC point its own op from nodesets on every node of
       it (the logic's from an op of the decoder and shifters alone at the point's codes),
       Newton first through optran at a reltol of 1e-6, every point checked as the regulating
       one and by every HI, LO and C line, a transient redo where the log shows gmin or source
       stepping, and one point a run held to its transient by a dc_tran row at 0.1 mV. The
       design failures Operating points at a new code from the power-up's nodesets and
       Operating points stopping short of their answer came from building it.
     - Run M: the dc_tran rows of trim (60 runs), tc, tc2, ctrim and model read 7.0e-6 mV at
       worst; tc checks VREF rising at all 64 codes at every corner. Every row's figure of run K
       and run M stands side by side at each corner in the README; where one moved by more than
       its noise the cause is the circuit's or the picker's change, given there.
   * - E3
     - The CPU budget of about 80 core-minutes on run J's machine left each of the five leaves
       still to be drawn 10 % more a deck, which would take CI to 212 to 226 core-minutes on a
       machine 1.8 times slower than run J's, 106 to 113 minutes on two of its cores.
     - serious (CI aim, landing on a 2-core machine)
     - The budget is set for the drawn macro: at most half of run K's CPU time and 15 minutes on
       8 cores before the leaves are drawn. The DC route in the trim, tc, tc2, ctrim and model
       benches, the KLU solver in the transient decks but the loop, psrr and noise benches, the
       vref deck's 60 us power-up, the core bench's sweep cut to 1.15 to 1.36 V.
     - Run K: 37 min 44 s and 256.3 core-minutes. Run L (commit 00def9d): 24 min 14 s and 139.4.
       Run M: 17 min 18 s and 113.9, 0.44 of run K, inside the CPU aim. Runs N and O (commits
       4ddbdb3 and 6a1464c, the same simulations): 19 min 19 s and 127.0 (0.50), 16 min 3 s and
       106.4 (0.42). The wall time misses 15 minutes and is on the pending list as ci_time.
       With three more leaves drawn, run S (commit c9c4271): 16 min 49 s and 110.5
       core-minutes, against 110.4 for the commit before in run P2, run just before it; the
       vref deck's 21 runs at tt took 4.2 % more CPU with the three extractions than with their
       schematics, inside the 5 % allowed for these three leaves. Runs V0 (commit 131faff) and V
       (commit 5d687a2), one after the other: 120.8 and 130.3 core-minutes, so a 2-core machine
       at half this speed would take 110 to 130 minutes against CI's 120-minute stop (not run;
       ci_time on the pending list).
   * - E4
     - One reading is booked whole as a PTAT scale error, so its predicted box is the nominal
       part's whatever the reading, and a box bin would pass all 24 of the 60 model seeds above
       50 ppm/C. With two readings, a rule against pairs at a range end would reject a part that
       needs k one step past the end, whose box is still near 4 ppm/C.
     - serious (picker bins)
     - The one-reading picker bins on level alone. The two-reading picker aims at the box
       centred on VNOM and bins on the predicted 27 C error and box of the pair it would
       program, clamped at both ranges' ends; a rejected part gets a message, no code and exit
       status 3, a bad reading status 2. A reading at the programmed codes (VERIFY) rejects a
       part further from its prediction than the model's seeds allow (0.5 mV after one reading,
       1.2 mV after two), which catches the swapped pair that no bin can see.
     - The picker's tests: a synthetic part one code past each end of CTRIM (trimmed at the
       end), one whose clamped pair misses (rejected, status 3), a seed above 50 ppm/C after one
       reading (not rejected), and a swapped pair that passes the bins at CTRIM 63 and is
       caught 7.3 mV from its prediction; the swapped pair on the readings alone stays a strict
       xfail. tc2 takes the verifying reading in run M: -0.023 to +0.016 mV from the
       prediction on the nominal part at the three corners.
   * - E5
     - A step of 0.10 % of k came from the 20-seed extremes; at 3 sigma of the offset the
       simulated ss_cold tail needs k near 0 % and the restored ff_hot tail about 6.2 %.
     - minor
     - Legs of 0.125 % a step from k = 0 at code 0 (3.99 % at the reset code, 7.85 % at 63), the
       widest step that keeps VREF at the reset codes 8 mV inside vref_typical's 1.26 V, with
       VNOM placed again at 1.255 V for the worse of the two one-trim boxes; a part past an end
       is clamped and binned on the clamped pair.
     - ``make model-seeds`` on run M's clone, 20 seeds a corner: the picked CTRIM spans 13 to 37
       as simulated (mean minus 3 sigma 3.9 at worst) and 35 to 60 with the body coefficient
       restored (mean plus 3 sigma 62.3 to 64.4, past the code 61 aimed at; on the pending list
       as ctrim_range), with the boxes after the two readings 12.2 to 19.1 and 13.4 to 22.2
       ppm/C. Run M: vref_typical 1.2513 V, box_restored 48.5 ppm/C at worst, ctrim_weight
       0.0068 LSB at worst.

The first review also worked through, and found sound on paper, the sign of the loop at every
code, the code-to-tap mapping and the reset code, the supply current, the trim range against
corner and mismatch spread, the start-up levels at both temperature ends, mux leakage at 125 C,
the nominal-voltage analysis, line regulation, noise and the CI time. Two of those did not hold
in simulation. The output noise at 1 kHz is 1.44 to 1.55 uV/rtHz in run A against the 1 uV/rtHz
stretch row (budgeted at 0.6). The per-device contributions of run A's noise deck at tt put
the flicker noise of Q1 (0.86 uV/rtHz at VREF) and the amplifier's six folding sinks
(0.39 uV/rtHz each) on top, neither of which the budget carried. The untrimmed spread missed its
stretch row until the folding sinks were stacked (R6). The noise row stays on the pending list. Run A took 21 minutes on 8 cores against the 30-minute aim, with the model,
the flow and the layout still to come.

Run B, the whole of CI with the drawn core, took 14 min 11 s on 8 cores and 89.8 core-minutes
of CPU, 50.6 of them in the trim bench's walks from code 32.

A1 and A2 come from a review of the amplifier's two later changes (the stacked folding sinks and
the power-up hold of MP_out's gate) and of the trim benches' settling checks, given only the
specification, the plan and the changed files. It worked its cases by hand from the netlists and
the kit's cards, and confirmed some with short simulations: the hold releasing and staying off at
both temperature ends over five process corners with the amplifier alone in a behavioural loop,
no hold during 2.5 V/us supply steps at ss_cold on the whole circuit, the sinks' headroom and
mirror ratios, and the start-up waveform at ss_cold. Found sound: the hold's leakage (under 1 pA
into OUT1 at 125 C), the sinks' headroom (0.21 V against 0.14 V of saturation at ss, -40 C,
3.0 V), the mirror ratios, and the 10 % and 50 uV bounds of the benches against real parts. Not
checked there: the loop, psrr and noise benches, which run E covers.

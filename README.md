# culvref

culvref is a trimmed 1.2 V class bandgap reference hard macro for automotive and industrial
mixed-signal chips on SKY130. A Kuijk core of pnp_05v5 transistors and res_xhigh_po resistors,
with Q1 at four times the current of Q2, is held by a folded-cascode error amplifier with a PMOS
pass device, and a 6-bit trim (TRIM) moves the amplifier's sense point along R0. One trim at 27 C
sets the output to its nominal 1.244 V, which sits between the core's simulated and
resistor-corrected inflection voltages, so that the same trim also sets the temperature
coefficient. A second 6-bit code (CTRIM) sets the weight of VEB1 in the output through the legs of
culvref_ctrim, for a second trim reading at 125 C that takes out the slope which the amplifier's
offset leaves after the one trim. It runs from a 3.0 to 5.5 V supply (VDD) and takes both codes
through 1.8 V logic on a second supply (VCCD). Targets: 0.5 % at 27 C after one trim, a 50 ppm/C
box from -40 to 125 C, at most 60 uA.

## Block diagram

```
            VDD 3.0..5.5 V
   ┌───────────┬──────────────┬───────────────────────────────────┐
   │           │              │                                   │
 culvref_bias  culvref_startup culvref_amp                         │
 beta multiplier  kick, VREF    PMOS pair, folded cascode          │
   │ IBIAS ──────── pre-charge ──►  OUT1 ──────────────► MP_out ───┤
   │                    │          ▲ INP (VS)  ▲ INN (VA)  Cc ◄────┤ VREF ── 10 pF ∥ 100 kΩ
   │                    └──────────┼───────────┼───────────────────┤
   │                               │           │                   │
   │                culvref_core   │           │             ┌─────┴─────┐
   │                  tap mux ─────┘  Cff      R1 ──► VA      R2 ──► TOP  │
   │                  64-unit Rp across Rt     Q1 ×1 (12 uA)  Rt, Ra (R0) │
   │                        ▲                                 Q2 ×8 (3 uA)│
   │                        │        culvref_ctrim: R3a legs VA─VSS, R3b legs TOP─VSS
   │                        │ HI[7:0], LO[7:0]        ▲ C[5:0]   (VDD levels)
 culvref_shift ◄── SEL_HI, SEL_LO, SEL_C ◄── culvref_trim ◄── TRIM[5:0], CTRIM[5:0], RST_N
 level shifters, VCCD detector forcing both codes to 32 while VCCD is low   (VCCD 1.6..1.95 V)
```

| pin | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 5.5 V |
| VSS | ground | common ground and substrate |
| VCCD | supply | 1.6 to 1.95 V, trim logic only, in any order with VDD |
| VREF | output | reference, rated load 10 pF ∥ 100 kΩ |
| TRIM[5:0] | input (VCCD) | trim code, 32 is the untrimmed code, VREF rises with the code |
| RST_N | input (VCCD) | low forces TRIM and CTRIM to code 32 |
| CTRIM[5:0] | input (VCCD) | CTAT weight code of the second trim temperature, 32 is its reset code (the one-trim mode) |

## Results

Run I is `.ci/run` on a clean clone at commit 8c122cd on 2026-12-25: `signoff run` on both
configurations, each ending SIGNOFF PASS. Every whole-circuit bench of `signoff/culvref.toml`
simulates the drawn core's C-extracted netlist in place of its schematic, with the other blocks
as schematics with estimated wire loads. CTRIM is at its reset code (32, the one-trim mode) in
every row of the specification. The worst figure over the row's corners, temperatures, supplies
and seeds is shown, with the other corners beside it. Run J, the same
after the review of the change (shared helpers in the model, the picker and the datasheet
generator, and `make model` and `make model-seeds` through `signoff/culvref.toml`), is given in the
CI section.

"extracted core" marks a figure from a bench of the whole circuit, where culvref_core is its
C-extracted layout and the other blocks are schematics. signoff's own table (`spec/table.md`,
`values.csv`) labels every row of this configuration "on the schematic" all the same; the source
here is taken from its note, which lists every block except culvref_core as "simulated from the
SPICE netlist, with no layout extracted", and from the run's `netlists/culvref_core.spice`,
which is the extraction. That label is on `signoff/pending` as a `tool:` row.

| row | limit | figure | where (others) | source | met |
|---|---|---|---|---|---|
| vref_typical | 1.20 to 1.26 V | 1.2438 V | tt | extracted core | yes |
| vref_corners | at most 4 % | 0.50 % | ff_hot (0.017 tt, 0.022 ss_cold) | extracted core | yes |
| trim_error | at most 0.5 % | 0.084 % | ss_cold, seed 1 (0.075 tt, 0.080 ff_hot; 60 runs) | extracted core | yes |
| trim_pick | at most 1 LSB | 1 LSB | tt seed 11 and ff_hot seed 10; the other 58 runs 0 | extracted core | yes |
| tc_box | at most 50 ppm/C | 42.1 ppm/C | ss_cold (38.0 tt, 32.4 ff_hot) | extracted core | yes |
| psrr_10k | at least 40 dB | 64.6 dB | ff_hot (74.9 tt, 79.4 ss_cold) | extracted core | yes |
| phase_margin | at least 50 deg | 55.7 deg | ff_hot, 125 C, code 0, CTRIM 63 (62.7 tt at 125 C, 56.1 ss_cold at -40 C) | extracted core | yes |
| startup | at most 50 us | 36.1 us | ss_cold, 3.0 V (29.2 tt, 22.7 ff_hot) | extracted core | yes |
| bias_startup | at most 50 us | 15.3 us | ss_cold (14.6 tt, 9.8 ff_hot) | schematic (bias and start-up only) | yes |
| supply_current | at most 60 uA | 30.3 uA | tt | extracted core | yes |
| model_agreement | at most 2 mV | 0.17 mV | ss_cold (0.135 tt, 0.090 ff_hot) | model against extracted core | yes |
| untrimmed_spread (stretch) | sigma/mean at most 0.00667 | 0.00602 | tt, 20 seeds | extracted core | yes |
| noise_1k (stretch) | at most 1 uV/rtHz | 0.749 uV/rtHz | ss_cold (0.737 tt, 0.710 ff_hot) | extracted core | yes |
| logic_bench | 0 failures | 0 of 131 checks | RTL in Icarus | RTL | yes |
| logic_setup_slack | at least 0 ns | 2.376 ns | slow view, 5 % derate | routed trim logic | yes |
| logic_hold_slack | at least 0 ns | 6.219 ns | fast view, 5 % derate | routed trim logic | yes |
| logic_route_violations | 0 | 0 | after detailed routing | routed trim logic | yes |
| vccd_sequencing (own row) | at most 1 % | 0.0010 % | ff_hot | extracted core | yes |
| startup_level (own row) | at most 4 % | 0.51 % | ff_hot, 3.0 V | extracted core | yes |
| startup_peak (own row) | at most 1.34 V | 1.268 V | ff_hot, 3.0 V (1.246 tt, 1.245 ss_cold) | extracted core | yes |
| phase_margin_ss_hot (own row) | at least 50 deg | 66.8 deg | ss, 125 C, 5.5 V | extracted core | yes |
| line_recovery (own row) | at most 20 us | 8.2 us | ss_cold, 3.0 V (7.4 tt, 6.8 ff_hot) | extracted core | yes |
| ctrim_weight (own row) | at most 0.5 LSB | 0.127 LSB | ss_cold (0.106 tt, 0.058 ff_hot) | extracted core | yes |
| box2 (own row) | at most 50 ppm/C | 14.5 ppm/C | ff_hot (14.0 tt, 13.7 ss_cold), nominal part | extracted core | yes |
| error2 (own row) | at most 0.5 % | 0.070 % | tt (0.033 ss_cold, 0.049 ff_hot), nominal part | extracted core | yes |
| seed_box2 (own row) | at most 50 ppm/C | 15.8 ppm/C | tt seed 2 (14.8 ss_cold, 15.2 ff_hot; 5 seeds a corner) | model | yes |
| seed_box1 (own row, stretch) | at most 50 ppm/C | 64.2 ppm/C | ss_cold seed 4 (59.4 tt, 53.2 ff_hot; 7 of 15 above 50) | model | no, listed |

The five planted faults were each caught in run I: `amplifier_inputs_swapped` and
`input_pair_unit_missing` by vref_typical, `trim_reset_code_hex` by logic_bench,
`ctrim_bus_reversed` by ctrim_weight, and `e2_ring_side_missing` by LVS of the drawn core.

The phase margin is read at TRIM and CTRIM 0 and 63 in four pairs and at the reset codes, at both
temperature ends of each corner. CTRIM 63 puts every leg of culvref_ctrim on VA and TOP and costs
about 0.9 degrees at code 0 (ff_hot, 125 C: 56.5 at CTRIM 0, 55.7 at CTRIM 63).

The output noise at 1 kHz, split by device group at VREF (`benches/noise_sum.py`, tt):

| device group | commit 44473f2, Q1 and Q2 at equal currents | run I, Q1 at four times Q2's current |
|---|---|---|
| Q1 | 0.865 uV/rtHz | 0.333 uV/rtHz |
| Q2 (eight units) | 0.594 | 0.346 |
| core resistors | 0.043 | 0.027 |
| core mux switches (4kT/Ron) | 0.080 | 0.050 |
| culvref_ctrim | none | 0.0001 |
| amplifier | 0.902 | 0.556 |
| bias, start-up and the rest | 0.006 | 0.003 |
| total | 1.386 | 0.737 |

The groups add as powers to the total. The first column is `signoff sim signoff/culvref.toml
noise --corner tt` on the tree of commit 44473f2 with the post-processor of run I (its switch
count set to that core's 72); the second is run I's noise bench. With Q1 at four times Q2's
current, delta VEB is Vt ln 32 and the gain G from the amplifier's input to VREF falls from about
10 to about 6, so the amplifier's share falls by 0.62; Q1's flicker noise falls further because
its base current rises. At ss_cold and ff_hot run I gives 0.749 and 0.710 uV/rtHz, with the same
order of shares (the datasheet has every corner).

![VREF against temperature after trim](doc/vref_temperature.png)
![VREF against the trim code](doc/vref_code.png)

The datasheet, `doc/datasheet.rst`, collects every figure with its source and run, and the plots
of supply rejection, loop gain, start-up and line transient beside these two. A missed or not yet
measured row is on `signoff/pending`, which CI prints, with its reason. The stretch rows gate
nothing; signoff prints them as notes.

## The model and the trim

`scripts/model.py` builds VREF against temperature and code from block simulations at the corner:
VEB and IB of one pnp_05v5 unit and of eight in parallel from -40 to 125 C, beta(T) fitted with
its XTB, the core's resistor network at every code with the real branch currents (so the loading
of Rt by Rp is in it), the amplifier's offset and input noise at its operating point, and a
.noise run of the core. It solves both branch equations at each code pair, VA = VS with
I1·R1 = I2·(R2 + x) plus the legs' currents, and composes VREF = (1 + k)·VEB1 + G·ΔVEB +
(1 + k + G)·Vos with G = (R2 + x)/(R0 − x) and k = R1/R3a from culvref_ctrim. ΔVEB comes from the
two sweeps at the solved currents, because the ideal Vt·ln(8·(R2 + x)/R1) is 1.1 to 3.1 mV low
from -40 to 125 C at tt (the model's table, run I), which G turns into 5 to 17 mV. It fits a + bT + cT ln T for each code and prints
both inflection voltages, both box TCs (as simulated, and with res_xhigh_po's body coefficient
restored), the noise and the TRIM code it predicts for VNOM with CTRIM at its reset code. As the
bench `model` it then runs the whole circuit at that code over temperature and prints agree_mv.

| corner | predicted TRIM | inflection simulated / restored | box at the reset codes simulated / restored | noise at 1 kHz (model) | agree_mv |
|---|---|---|---|---|---|
| tt | 32 | 1.2565 / 1.2303 V | 38.5 / 40.9 ppm/C | 0.691 uV/rtHz | 0.135 |
| ss_cold | 32 | 1.2584 / 1.2326 V | 42.9 / 33.7 ppm/C | 0.705 uV/rtHz | 0.170 |
| ff_hot | 32 | 1.2543 / 1.2275 V | 32.7 / 50.2 ppm/C | 0.662 uV/rtHz | 0.090 |

All from run I. G runs from 4.67 at code 0 to 5.78 at code 63 (27 C, CTRIM 32), against 8.6 to
10.6 with Q1 and Q2 at equal currents. The model's noise sits 6 to 7 % below the noise bench's.
The restored box at the reset codes, the silicon estimate of the one-trim mode for a nominal part,
is 50.2 ppm/C at ff_hot, just over 50 ppm/C; it is an estimate outside every row (tc_box is judged
as simulated), and the two-reading trim takes it to 3.2 ppm/C (below).

`make trim MEAS=1.2213` is the production picker (`scripts/trim_pick.py`): it books the whole
distance of the one reading at code 32 (27 C, 3.3 V) from the model's law as a scale error of the
PTAT part, which is how offset, resistor-ratio and PNP-ratio errors all act at 27 C, and inverts
the law at nominal tt to the code nearest VNOM. It builds that law with its own block simulations
(about 1 s of CPU) on the schematic core, since the core's C-only extraction changes nothing at
DC, and says that it uses the tt law. For 1.2213 V it prints code 45. A missing, empty,
non-numeric or non-positive reading, or one that no code can bring to VNOM, stops with a message
and no code. The trim bench takes the same route on each seed: a reading at code 32, the
picker's code from the tt law built in its own run, the error at that code over 3.0 to 5.5 V, and
beside it the brute-force best code, found by walking out from the pick until VREF − VNOM
changes sign.

A trimmed part keeps its amplifier offset, which returns as slope across the temperature range
once the trim has scaled the PTAT part to cancel it at 27 C. The second trim temperature below
takes it out. `make model-seeds` gives the box over seeds for both routes.

## Second trim temperature

The CTAT weight legs of culvref_ctrim give the trim a second knob. With them VREF =
(1 + k)·VEB1 + G·ΔVEB, where TRIM moves G and CTRIM moves k = R1/R3a. R3a (VA to VSS) and R3b (TOP
to VSS, R3b/R3a = R2/R1 = 4, so the branch ratio stays at four) are each a fixed leg of 16 units
and six binary-weighted legs of 0.35 um res_xhigh_po units, each switched to VSS by
nfet_g5v0d10v5 switches at its top, so k is linear in the code: 0.178 % at CTRIM 0, 2.993 % at
its reset code 32 and 5.739 % at 63, in steps of 0.070 to 0.089 % (model, tt, 27 C, run I).
`scripts/ctrim_gen.py` writes the netlist with the reason for each size. culvref_ctrim is not
drawn yet; its area estimate from the kit's rules is 66,200 um2 (R3a 12,400, R3b 48,700, end
dummies 1,500, 30 switches 480, 5 % for ring and routing), 1.8 times the drawn core's 36,565 um2.
With CTRIM at its reset code the macro is trimmed once, as above, and every row of the
specification is judged that way.

The model simulates culvref_ctrim alone at the core's VA and TOP voltages at every temperature,
once with every switch off and once with each bit on alone, and adds up each code's current from
those seven states (the legs meet only at the held nodes). It then solves the branch equations of
every TRIM and CTRIM pair with the legs drawing their currents through R1 and R2, and prints k,
both boxes at the reset codes, the 27 C minus 125 C difference at the reset codes, and the pair
it predicts for a nominal part:

| corner | reset difference simulated / restored | pair simulated, its box | pair restored, its box |
|---|---|---|---|
| tt | +7.18 / -4.65 mV | TRIM 36, CTRIM 20, 14.5 ppm/C | TRIM 27, CTRIM 45, 3.7 ppm/C |
| ss_cold | +7.88 / -3.58 mV | TRIM 37, CTRIM 18, 14.3 ppm/C | TRIM 28, CTRIM 43, 3.8 ppm/C |
| ff_hot | +6.24 / -6.08 mV | TRIM 36, CTRIM 22, 14.2 ppm/C | TRIM 26, CTRIM 48, 3.2 ppm/C |

All from run I's model bench. A pair where the legs starve Q1 (no branch solution inside the PNP
sweep) is left out of every search; one at CTRIM's reset code stops the model. `make model`
(not part of CI) runs the model bench with the whole circuit also at the predicted pair
(`MODEL_PAIR=1`) and prints agree_pair_mv beside agree_mv: 0.122 mV at tt, 0.164 at ss_cold and 0.082 at ff_hot, against 0.135, 0.170 and
0.090 at the one-trim code (`make model` on the clean clone of run J, updated to commit cc495d2, 7 min 40 s on 3 cores).

`make trim MEAS=1.2213 MEAS_HOT=1.2150` takes both readings at the reset codes (27 C and 125 C,
3.3 V). It builds the model's tt law over temperature (about 13 s of CPU) and books the two
readings against it as a PTAT scale error s and a constant error e at the amplifier's input.
Every pair is then predicted as CTAT part + s·PTAT part + (1 + k + G)·e. For each CTRIM the TRIM
nearest VNOM at 27 C is kept, and the pair with the smallest box from -40 to 125 C is printed:
`TRIM 40` and `CTRIM 44` for these readings. A missing, garbled or implausible second reading
stops with a message and no code. So does a difference between the readings outside the span
that the model allows over the corners: -15.8 to +3.3 mV around the tt law's own difference, that
is the table's -13.25 to +0.71 mV widened by 2.55 mV, three times the 0.85 mV sigma of the
difference over 20 seeds of the model at each corner. With the tt law's +7.18 mV the picker takes
-8.62 to +10.48 mV, so `make trim MEAS=1.2213 MEAS_HOT=1.2102` (+11.10 mV) stops with no code.
The amplifier's offset does not cancel in the difference, because it drifts with temperature and
shifts the branch currents. The span takes in both the simulated and the restored resistors, so
the swapped pair of a part near either lies inside it and is booked as a scale error: only a pair
further out is refused. That case stays in the tests as a listed miss (a strict xfail in
`tests/test_trim_pick_pair.py`).

The bench `tc2` takes this route on transistors: both readings, each from its own power-up, the
picker's pair from the tt law built in its own run, then VREF from -40 to 125 C at the corner's
VDD (box2_ppm) and the 27 C error from 3.0 to 5.5 V (error2_pct). Its rows box2 and error2 are
the project's own and run on the nominal part at each corner in CI: signoff takes no row of one
sample, and two seeds a corner would cost about 35 core-minutes. `make tc2-seeds` runs seeds
(`TC2_SAMPLES`, 10 by default; `SEED_JOBS` cores, 2 by default). `make model-seeds` runs the model
alone over 20 seeds at tt, ss_cold and ff_hot (the bench model_seeds of `signoff/culvref.toml` with
`--schematic` and `--samples 20`, `scripts/seed_trim.py`).
Each seed's own model stands in for the part and is trimmed by both routes on the tt law. It prints
seed_box2_ppm (row seed_box2, at most 50 ppm/C) and seed_box1_ppm (stretch), and writes
`build/model/seeds/<corner>/seedNN/seed_trim.json`. CI runs both rows on five seeds a corner.

| figure | command, commit | corner | value |
|---|---|---|---|
| box2_ppm, error2_pct, nominal part | run I | tt / ss_cold / ff_hot | 13.98 / 13.69 / 14.52 ppm/C; 0.070 / 0.033 / 0.049 % |
| box2_ppm over 4 seeds a corner | `make tc2-seeds TC2_SAMPLES=4 SEED_JOBS=8`, commit 88801e6 | tt / ss_cold / ff_hot | 13.84 to 15.10 / 14.13 to 15.01 / 13.11 to 15.01 ppm/C |
| error2_pct over the same seeds | the same run | tt / ss_cold / ff_hot | 0.061 to 0.079 / 0.023 to 0.069 / 0.052 to 0.076 % |
| seed_box2_ppm over 20 seeds | `make model-seeds SEED_JOBS=8` on the clean clone of run I (commit 8c122cd), 3 min 50 s, 27 core-minutes of user time | tt / ss_cold / ff_hot | 13.08 to 16.03 / 13.30 to 17.69 / 12.65 to 15.25 ppm/C, none above 50 |
| seed_box1_ppm over 20 seeds | the same run | tt / ss_cold / ff_hot | 19.3 to 72.8 (9 above 50) / 17.1 to 77.1 (10 above) / 17.5 to 61.4 ppm/C (5 above) |
| CTRIM picked over 20 seeds | the same run | tt / ss_cold / ff_hot | 8 to 38 / 5 to 36 / 11 to 38 |

The tc2-seeds run took 9 min 36 s on 8 cores and 70 core-minutes for its 15 runs (the nominal part
and four seeds at each corner). The one-trim route leaves each seed's offset as slope: 24 of the
60 seeds lie above 50 ppm/C, which is on `signoff/pending` as model_seed_box. The two-reading
route holds every seed within 17.7 ppm/C, on the model and on transistors.

Not run: the seeds with the restored resistor coefficient. The restored pair of the nominal part
sits at CTRIM 43 to 48, and the seeds' CTRIM spread around the simulated nominal pair (-12 to
+18 codes at tt, -13 to +18 at ss_cold, -11 to +16 at ff_hot) would take the highest seed at
ff_hot one code past 63. At about 3 ppm/C a code that would leave some 3 ppm/C on a box of about
3 ppm/C; this is an estimate, not a run.

## Trim logic

`make logic` runs `benches/logic/culvref_trim_tb.sv` in Icarus through
`scripts/logic_bench.py`. It drives all 64 TRIM codes with RST_N high and low against a reference
computed from the code's quotient and remainder by eight, with CTRIM taking every code too (in
reset running the other way, released in an order of its own) against SEL_C, holds the decoder in
reset with TRIM and CTRIM undriven and unknown, and counts any unknown output as a failure: 0
failures over 131 checks in run I. RST_N low forces both codes to 32, and so does the VCCD
detector in culvref_shift, whose six added shifters carry SEL_C to the legs' switches.
`make flow` hardens culvref_trim with the stock OpenROAD-flow-scripts on sky130hd
(`flow/config.mk`, `flow/constraint.sdc`) into `build/flow`, timed at the slow view (ss, -40 C,
1.6 V) and the fast view (ff, -40 C, 1.95 V) against a 10 ns virtual clock with 3 ns input and
output delays and a 5 % derate. The kit has no 125 C view; at 1.6 V its -40 C ss view is the
slower on this design. The die is 40 x 41 um with the inputs on the left and the selects on the
right. Run I: setup slack 2.376 ns, hold slack 6.219 ns, no violation after routing. The flow
synthesises its own netlist (81 instances at global placement, with port buffers and taps), apart
from the 28-cell netlist that `scripts/synth_trim.ys` writes for the analog benches.

## The drawn core

![culvref_core layout](doc/culvref_core_layout.png)

`layout/culvref_core.tcl` draws culvref_core with Magic in batch on the kit's tech file: devices
from the kit's Magic device generators, wires painted from coordinates the script computes from
the unit pitches. The floorplan, bottom to top: the 64-unit Rp string as a serpentine of eight
rows of eight res_xhigh_po units with end dummies, the tap mux of nfet_g5v0d10v5 switches beside
it (for each string row, eight LO switches and the group's HI switch in one row), Cff between the string
and the resistor field, the field with R1 and R2 interleaved and R0 in the same columns (R1 R2
R0 R2 R1 R1 R2 R0 R2 R1, a dummy column at each side), and the 5 x 5 PNP array in common centroid
(Q1 in the centre, the eight Q2 units around it, sixteen dummies outside) in a substrate tap
ring. R1 is two strings of two units with VA on their inner heads, and TOP, the top of Rt, is
brought out for the R3b legs of culvref_ctrim. Every port is labelled on metal.

| figure | value | run |
|---|---|---|
| area | 36,565 um2 (125.4 x 291.6 um), against 25,981 um2 with Q1 and Q2 at equal currents (run E) | I, signoff's figure |
| Magic DRC and KLayout deck | 0 errors | I |
| netgen LVS | match, 194 devices, 21 ports (TOP added) | I |
| extracted wiring capacitance | 1044.3 fF | I |
| core_balance (balance voltage against VNOM, at most 4 %) | 0.50 % at ff_hot (0.017 tt, 0.023 ss_cold) | I |
| layout fault e2_ring_side_missing | caught by LVS | I |

The figures are run I's; the balance and the area were read from `signoff run
signoff/culvref_core.toml` run once more on the same clone (SIGNOFF PASS), since `make layout`
had emptied that folder after CI. `make layout` runs the script and signoff's drawn checks; `make layout-png` redraws the picture
from the GDS with KLayout's Python module (`scripts/layout_png.py`).

## Getting started

On a fresh machine with the tools below, from the project's root:

```
make sim CORNER=ss TEMP=-40 VDD=3.0
make test
```

The first runs the whole-circuit decks at one point (defaults tt, 27 C, 3.3 V). The second is the
test command of CI: it builds the trim and core netlists and the core's GDS, runs the Python tests, then
`signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending`. Both make
a virtual environment under `build/venv` with the packages of `requirements.txt` when it is
missing, so neither needs a system-wide pip. `.ci/run` installs what is missing, builds from
source and runs `make test`.

The other targets run on their own from a clean clone as well: `make layout`, `make model` (the
model bench at the three corners on three cores, about 8 minutes), `make trim MEAS=1.2213` (a code for one
reading, in seconds) and `make trim MEAS=1.2213 MEAS_HOT=1.2150` (TRIM and CTRIM for two readings,
in about 15 s). `make datasheet` reads the sign-off runs that `make test` leaves in
`build/signoff/` and the seed run of `make model-seeds`, so it comes after both. `make layout`
empties `build/signoff/culvref_core`, so run `signoff run signoff/culvref_core.toml` again before
`make datasheet` if it ran after `make test`:

```
make test
make model-seeds
make datasheet LABEL="run X, what it was"
```

## CI

Run I, `.ci/run` on a clean clone with an empty HOME at commit 8c122cd, on this machine's 8 cores:
21 min 28 s of wall time and 143.5 core-minutes of CPU (8501 s user, 111 s system, from
`/usr/bin/time -v`), against the aims of 30 minutes on 8 cores and 150 core-minutes. On a 2-core
machine the same work would take about 72 minutes (the CPU time over two cores; not run there),
inside the 120-minute stop. `signoff run signoff/culvref.toml` took 17 min 56 s of it for its
rows and 110 s for its faults.

Where the time goes, from `signoff sim signoff/culvref.toml BENCH` on each bench at its rows'
corners and seeds, 8 cores, one after another (commit 5158bfc, before the trim bench's change
below and before each CTAT weight leg became two devices): the trim bench's 60 runs 61.7 core-minutes (about 48 since the
change), tc 16.7, tc2 10.9, loop 10.4, model 8.7, vref with its 20 seeds 6.5, model_seeds 6.6,
sequencing 3.0, startup 2.4, ctrim 2.3, line 1.4, flow 0.8, psrr 0.7, noise 0.6 (idd was not
run there); the faults, the core's configuration, the build and the tests take the rest. The CTAT weight legs, the six
added shifters and the redrawn core made each whole-circuit deck about 1.6 times slower than at
commit 44473f2 (the vref deck at tt without seeds: 12.2 s there, 19.5 s with each leg as one
device, from `signoff sim signoff/culvref.toml vref --corner tt --samples 0`). To stay under 150
core-minutes the trim bench now reads the error over supply at the end of its walk's first run,
which goes back to the picked code and steps the supply, in place of a power-up of its own: 69 to
48 s of CPU a seed, with the same figures at the two ss_cold seeds compared. tc2 runs on the nominal part and
the model's seeds on five a corner (see the design review, D5). The margin to 150 core-minutes is
6.5; runs E to G on one circuit varied by up to 20 % for reasons not traced.

Run J, `.ci/run` on another clean clone with an empty HOME at commit eb6c627, after the review of
the change (shared helpers in the model, the picker and the datasheet generator; no deck and no
circuit changed), was green: SIGNOFF PASS on both configurations, and every one of the 215
figures in `values.csv` of `signoff/culvref.toml` equal to run I's. It took 24 min 1 s and 156.6
core-minutes (9280 s user, 117 s system), over the 150 core-minute aim: the rows took 19 min 49 s
against run I's 17 min 56 s and the faults 148 s against 110 s, and the trim bench's own CPU count
read 57.3 core-minutes against 54.1, the tc2 bench's 16.4 against 13.1, on the same simulations.
The CPU time of the same work thus lies on both sides of the aim from one run to the next, and
it is on `signoff/pending` as ci_cpu_time. On a 2-core machine run J's work would take about 79
minutes (not run there), inside the 120-minute stop.

## Make targets

| target | does |
|---|---|
| `make build` | `gmid`, the trim and core netlists under `build/`, `nominal`, and the core's GDS `build/layout/culvref_core.gds` |
| `make sim CORNER=ss TEMP=-40 VDD=3.0` | the whole-circuit decks at one process corner, temperature and supply, through `signoff sim`, with the core extracted as in sign-off; a corner the kit lacks or a point outside -40 to 125 C or 3.0 to 5.5 V stops with what is allowed |
| `make gmid` | gm/ID, ID/W and intrinsic gain tables of the kit's MOS devices in `build/gmid/` from ngspice sweeps; `python3 scripts/gmid.py --lookup pfet_g5v0d10v5 4 15` reads one point |
| `make nominal` | the inflection voltages of both PNP sizes and the nominal voltage (see `doc/nominal_voltage.rst`) |
| `make trim-netlist` | synthesises `rtl/culvref_trim.sv` with Yosys onto sky130_fd_sc_hd and writes `spice/culvref_trim.spice` |
| `make core-netlist` | writes `spice/culvref_core.spice` from `scripts/core_gen.py` |
| `make ctrim-netlist` | writes `spice/culvref_ctrim.spice` from `scripts/ctrim_gen.py` |
| `make layout` | draws the core (`layout/culvref_core.tcl` in Magic) and runs `signoff run signoff/culvref_core.toml --only drawn`: Magic DRC, the KLayout deck, netgen LVS and C extraction |
| `make layout-png` | `doc/culvref_core_layout.png` from the GDS, with KLayout's Python module (`$PYTHON_EXE`) |
| `make test` | the Python tests and `signoff run` on every configuration |
| `make model` | the bench `model` at tt, ss_cold and ff_hot through `signoff sim`: block simulations, the model's figures, agree_mv at the predicted TRIM code and agree_pair_mv at the predicted TRIM and CTRIM pair; constants in `build/model/<corner>/` |
| `make model-seeds` | the bench `model_seeds` over 20 mismatch seeds at tt, ss_cold and ff_hot on the schematic core, each seed trimmed by both routes on the tt law, into `build/model/seeds/`; `SEED_JOBS=8` runs it on 8 cores (2 by default) |
| `make tc2-seeds` | the bench tc2 at the three corners over `TC2_SAMPLES` seeds (10) into `build/signoff/tc2_seeds`, on `SEED_JOBS` cores (2) |
| `make trim MEAS=1.2213` | the code for one reading of VREF at code 32, 27 C and 3.3 V, from the model's tt law |
| `make trim MEAS=1.2213 MEAS_HOT=1.2150` | TRIM and CTRIM for two readings at the reset codes, 27 C and 125 C, 3.3 V, from the model's tt law over temperature |
| `make logic` | the trim decoder's Icarus testbench, printing failures |
| `make flow` | the stock OpenROAD flow on culvref_trim, printing setup and hold slack and route violations |
| `signoff sim benches/block/blocks.toml core_dc --corner tt` | one block bench (core_dc, shift_ramp, shift_flip, amp_op, amp_offset, amp_loop, amp_psrr, bias_dc, bias_zero, startup_leak) at one corner; no row uses them |
| `make datasheet LABEL="run X, what it was"` | `doc/datasheet.rst` and its plots in `doc/` from the sign-off runs in `build/signoff/` (`RUN=` for another folder) and the model's seed run in `build/model/seeds/` (`SEEDS=`); it needs `make test` run first, and the model's seed run, and stops with what is missing otherwise (`DATASHEET_OPTIONS=--no-model` leaves the model's section out and says so) |

## Sign-off

`signoff/culvref.toml` includes the locked limits of the specification
(`signoff/culvref.limits.toml`, an equal copy of the lock), lists the blocks, defines the benches
and adds rows of the project's own: VREF within 1 % while VCCD ramps (vccd_sequencing), the
start-up's final value within 4 % of VNOM at 3.0 and 5.5 V (startup_level), its highest value
during the ramp within 1.34 V (startup_peak), and the phase margin at ss, 125 C, 5.5 V
(phase_margin_ss_hot). The row line_recovery holds VREF's return to within 0.1 % after 1 us VDD
steps between 3.0 and 5.5 V (`benches/line.sp`) to 20 us. The row ctrim_weight holds each CTRIM
bit's step at VREF, set alone, to within half an LSB of its binary weight (`benches/ctrim.sp`).
box2 and error2 hold the two-reading trim on transistors (bench tc2) to 50 ppm/C and 0.5 %, and
seed_box2 the model's seeds after it to 50 ppm/C, with seed_box1 (stretch) beside it for the one
trim. The trim, tc and model benches are
command benches that simulate the cells through signoff's header and netlist; logic and flow are
command benches with no corner. Its `[[cell]]` entry gives culvref_core's GDS with
`parasitics = "c"`, so every whole-circuit bench, tc and loop among them, simulates the extracted
core. `signoff/culvref_core.toml` judges the drawn core alone: its drawn checks and the bench
`core` (`benches/core.sp`), which sweeps a source at VREF with the reset code on HI4 and LO0
through 10 kOhm and VA and VS loaded by 1 pF MIM capacitors for the amplifier's inputs, and prints
the balance voltage's error against VNOM. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on `signoff/pending`; it is not a sign-off.

Five planted faults are run by signoff, each a patch to a copy:

| fault | slip | caught by |
|---|---|---|
| `amplifier_inputs_swapped` | the amplifier's inputs swapped at the top level | vref_typical |
| `input_pair_unit_missing` | one unit left out of the amplifier's INN input device, which the model reads as 16 mV of offset | vref_typical |
| `trim_reset_code_hex` | the reset code written as 6'h32, so reset selects code 50 | logic_bench |
| `ctrim_bus_reversed` | CTRIM's bus reversed where it enters culvref_ctrim at the top level, which moves VREF at the reset code by only about 20 mV | ctrim_weight |
| `e2_ring_side_missing` | one side of the E2 ring through the Q2 emitters left undrawn in the layout script | LVS of culvref_core |

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: culvref_shift, culvref_amp, culvref_bias and culvref_startup written by hand, culvref_core typed out by `scripts/core_gen.py` and culvref_ctrim by `scripts/ctrim_gen.py` (which hold their sizes), culvref_trim generated from the RTL, and the top level culvref |
| `rtl/culvref_trim.sv` | trim decoder |
| `flow/` | the OpenROAD flow's configuration, constraints and pin order for culvref_trim |
| `layout/culvref_core.tcl` | the core's layout script for Magic |
| `benches/` | whole-circuit decks (vref, which also serves idd, psrr, loop, startup, noise, sequencing, ctrim, bias_startup, line), the reset-code harness and power-up nodesets they share, the core's balance bench and the nominal voltage; `benches/block/` holds the block benches, `benches/logic/` the trim decoder's testbench, `benches/model/` the model's seed run and its run at the predicted pair |
| `scripts/` | gm/ID tables, inflection voltages, the model, the trim picker, trim search, tc and tc2 with their shared decks (`bench_common.py`), the model's seed trim, netlist generators, `make sim`, the logic bench and flow runners, the offset breakdown, the layout picture, the datasheet |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | nominal voltage, design review, design failures, crossings of supply and temperature, the generated datasheet with its plots, and the layout picture |

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation (one thread a run) |
| SKY130 PDK (sky130A) at `$PDK_ROOT` | device models, sky130_fd_sc_hd cells and Liberty |
| Yosys with `read_slang` | synthesis of the trim decoder |
| Icarus Verilog 13 | the trim decoder's testbench |
| OpenROAD-flow-scripts at `$FLOW_HOME`, OpenROAD | the trim decoder's flow on sky130hd |
| Magic | the core's layout script; signoff also runs its DRC and extraction |
| netgen, KLayout | used by signoff for LVS and the DRC deck; KLayout's Python module draws the layout picture |
| Python 3.11 with NumPy and pytest | scripts and tests |
| GNU make, patch | build; signoff applies fault patches |
| signoff | the project's sign-off: runs every bench at the corners and holds each figure to its limit |

# culvref

culvref is a trimmed 1.2 V class bandgap reference hard macro for automotive and industrial
mixed-signal chips on SKY130. A Kuijk core of pnp_05v5 transistors and res_xhigh_po resistors is
held by a folded-cascode error amplifier with a PMOS pass device, and a 6-bit trim moves the
amplifier's sense point along R0. One trim at 27 C sets the output to its nominal 1.216 V, which
sits between the core's simulated and resistor-corrected inflection voltages, so that the same trim
also sets the temperature coefficient. It runs from a 3.0 to 5.5 V supply (VDD) and takes its trim
code through 1.8 V logic on a second supply (VCCD). Targets: 0.5 % at 27 C after one trim, a
50 ppm/C box from -40 to 125 C, at most 60 uA.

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
   │                  tap mux ─────┘  Cff      R1 ──► VA      R2          │
   │                  64-unit Rp across Rt     Q1 ×1          Rt, Ra (R0) │
   │                        ▲                                 Q2 ×8       │
   │                        │ HI[7:0], LO[7:0] (VDD levels)               │
 culvref_shift ◄── SEL_HI, SEL_LO ◄── culvref_trim ◄── TRIM[5:0], RST_N  (VCCD 1.6..1.95 V)
 level shifters, VCCD detector forcing code 32 while VCCD is low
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

Run E is `.ci/run` on a clean clone at commit 02dc855 on 2026-12-25: `signoff run` on both
configurations, each ending SIGNOFF PASS. Every whole-circuit bench of `signoff/culvref.toml`
simulates the drawn core's C-extracted netlist in place of its schematic, with the other blocks
as schematics with estimated wire loads. The worst figure over the row's corners, temperatures,
supplies and seeds is shown, with the other corners beside it. The commits after run E change
documents, the datasheet generator and its tests only.

"extracted core" marks a figure from a bench of the whole circuit, where culvref_core is its
C-extracted layout and the other blocks are schematics. signoff's own table (`spec/table.md`,
`values.csv`) labels every row of this configuration "on the schematic" all the same; the source
here is taken from its note, which lists every block except culvref_core as "simulated from the
SPICE netlist, with no layout extracted", and from the run's `netlists/culvref_core.spice`,
which is the extraction. That label is on `signoff/pending` as a `tool:` row.

| row | limit | figure | where (others) | source | met |
|---|---|---|---|---|---|
| vref_typical | 1.20 to 1.26 V | 1.2150 V | tt | extracted core | yes |
| vref_corners | at most 4 % | 0.63 % | ff_hot (0.08 tt, 0.09 ss_cold) | extracted core | yes |
| trim_error | at most 0.5 % | 0.110 % | tt, seed 20 (0.096 ss_cold, 0.091 ff_hot; 60 runs) | extracted core | yes |
| trim_pick | at most 1 LSB | 1 LSB | tt, seed 7; the other 59 runs 0 | extracted core | yes |
| tc_box | at most 50 ppm/C | 36.2 ppm/C | ss_cold (31.1 tt, 28.3 ff_hot) | extracted core | yes |
| psrr_10k | at least 40 dB | 55.3 dB | ff_hot (65.2 tt, 61.3 ss_cold) | extracted core | yes |
| phase_margin | at least 50 deg | 57.2 deg | ss_cold, -40 C (65.1 tt, 58.5 ff_hot, each at its worse end) | extracted core | yes |
| startup | at most 50 us | 36.8 us | ss_cold, 3.0 V (29.6 tt, 23.2 ff_hot) | extracted core | yes |
| bias_startup | at most 50 us | 15.3 us | ss_cold (14.6 tt, 9.8 ff_hot) | schematic (bias and start-up only) | yes |
| supply_current | at most 60 uA | 20.8 uA | tt | extracted core | yes |
| model_agreement | at most 2 mV | 0.25 mV | ss_cold (0.19 tt, 0.03 ff_hot) | model against extracted core | yes |
| untrimmed_spread (stretch) | sigma/mean at most 0.00667 | 0.00623 | tt, 20 seeds | extracted core | yes |
| noise_1k (stretch) | at most 1 uV/rtHz | 1.42 uV/rtHz | ss_cold (1.39 tt, 1.32 ff_hot) | extracted core | no, listed |
| logic_bench | 0 failures | 0 of 131 checks | RTL in Icarus | RTL | yes |
| logic_setup_slack | at least 0 ns | 2.556 ns | slow view, 5 % derate | routed trim logic | yes |
| logic_hold_slack | at least 0 ns | 6.214 ns | fast view, 5 % derate | routed trim logic | yes |
| logic_route_violations | 0 | 0 | after detailed routing | routed trim logic | yes |
| vccd_sequencing (own row) | at most 1 % | 0.0008 % | ff_hot | extracted core | yes |
| startup_level (own row) | at most 4 % | 0.64 % | ff_hot, 3.0 V | extracted core | yes |
| startup_peak (own row) | at most 1.34 V | 1.234 V | ff_hot, 3.0 V (1.225 tt, 1.215 ss_cold) | extracted core | yes |
| phase_margin_ss_hot (own row) | at least 50 deg | 68.7 deg | ss, 125 C, 5.5 V | extracted core | yes |
| line_recovery (own row) | at most 20 us | 9.1 us | ss_cold, 3.0 V (8.2 tt, 7.5 ff_hot) | extracted core | yes |

The four planted faults were each caught in run E: `amplifier_inputs_swapped` and
`input_pair_unit_missing` by vref_typical, `trim_reset_code_hex` by logic_bench, and
`e2_ring_side_missing` by LVS of the drawn core.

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
.noise run of the core. It solves both branch equations at each code, VA = VS with
I1·R1 = I2·(R2 + x), and composes VREF = VEB1 + Vos + G·(ΔVEB + Vos) with G = (R2 + x)/(R0 − x).
ΔVEB comes from the two sweeps at the solved currents, because the ideal Vt·ln(8·(R2 + x)/R1)
is 0.5 to 1.2 mV low, which G turns into 4.5 to 11 mV. It fits a + bT + cT ln T for each code and
prints both inflection voltages, both box TCs (as simulated, and with res_xhigh_po's body
coefficient restored), the noise and the code it predicts for VNOM. As the bench `model` it then
runs the whole circuit at that code over temperature and prints agree_mv.

| corner | predicted code | inflection simulated / restored | box at VNOM simulated / restored | noise at 1 kHz (model) | agree_mv |
|---|---|---|---|---|---|
| tt | 33 | 1.2256 / 1.2024 V | 31.9 / 41.0 ppm/C | 1.33 uV/rtHz | 0.19 |
| ss_cold | 32 | 1.2270 / 1.2041 V | 37.3 / 32.5 ppm/C | 1.37 uV/rtHz | 0.25 |
| ff_hot | 33 | 1.2235 / 1.2003 V | 28.2 / 46.6 ppm/C | 1.26 uV/rtHz | 0.03 |

All from run E. The model's noise sits 4 to 5 % below the noise bench's, and splits into the core's
own 0.98 to 1.09 uV/rtHz and the amplifier's input noise times 1 + G. The restored box, the
silicon estimate, stays under 50 ppm/C at every corner.

`make trim MEAS=1.2213` is the production picker (`scripts/trim_pick.py`): it books the whole
distance of the one reading at code 32 (27 C, 3.3 V) from the model's law as a scale error of the
PTAT part, which is how offset, resistor-ratio and PNP-ratio errors all act at 27 C, and inverts
the law at nominal tt to the code nearest VNOM. It builds that law with its own block simulations
(about 1 s of CPU) on the schematic core, since the core's C-only extraction changes nothing at
DC, and says that it uses the tt law. For 1.2213 V it prints code 29. A missing, empty,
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
(1 + k)·VEB1 + G·ΔVEB, where TRIM moves G and CTRIM moves k = R1/R3a. With CTRIM at its reset
code (32) the macro is trimmed once, as above, and every locked row is judged that way.

The model simulates culvref_ctrim alone at the core's VA and TOP voltages at every temperature,
once with every switch off and once with each bit on alone, and adds up each code's current from
those seven states (the legs meet only at the held nodes). It then solves the branch equations of
every TRIM and CTRIM pair with the legs drawing their currents through R1 and R2, and prints k at
the ends and the reset code, both boxes at the reset codes and at the one-trim code, the 27 C
minus 125 C difference at the reset codes, and the pair it predicts for a nominal part. A pair
where the legs starve Q1 (no branch solution inside the PNP sweep) is left out of every search;
one at CTRIM's reset code stops the model.

`make trim MEAS=1.2213 MEAS_HOT=1.2102` takes both readings at the reset codes (27 C and 125 C,
3.3 V). It builds the model's tt law over temperature and books the two readings against it as a
PTAT scale error s and a constant error e at the amplifier's input. Every pair is then predicted
as CTAT part + s·PTAT part + (1 + k + G)·e. For each CTRIM the TRIM nearest VNOM at 27 C is kept,
and the pair with the smallest box from -40 to 125 C is printed as `TRIM n` and `CTRIM m`. A
missing, garbled or implausible second reading stops with a message and no code. So does a
difference between the readings that lies outside the span that the model allows over the
corners:

| reset difference, 27 C minus 125 C | tt | ss_cold | ff_hot |
|---|---|---|---|
| as simulated | -0.15 mV | +0.16 mV | -0.73 mV |
| body coefficient restored | -9.5 mV | -9.1 mV | -10.3 mV |

The picker allows -15.8 to +5.9 mV around the tt law's own difference, which is these figures
widened by 5.6 mV for mismatch (3 sigma of the difference over 20 seeds of the model at tt). The
amplifier's offset does not cancel in the difference as first planned, because it drifts with
temperature and shifts the branch currents. A swapped pair of a part in silicon (about -9.5 mV,
swapped to +9.5 mV) is refused, but a part that reads nearly the same at both temperatures is
not. That case stays in the tests as a listed miss.

The bench `tc2` takes this route on transistors: both readings, each from its own power-up, the
picker's pair from the tt law built in its own run, then VREF from -40 to 125 C at the corner's
VDD (box2_ppm) and the 27 C error from 3.0 to 5.5 V (error2_pct). Its rows box2 and error2 are
the project's own and run on two mismatch seeds a corner, which is the fewest that signoff takes
for a row with samples. `make tc2-seeds` runs more seeds (`TC2_SAMPLES`, 10 by default). `make
model-seeds` runs the model alone over 20 seeds at tt, ss_cold and ff_hot
(`benches/model/seeds.toml`, `scripts/seed_trim.py`). Each seed's own model stands in for the
part and is trimmed by both routes on the tt law. It prints seed_box2_ppm (row seed_box2, at most
50 ppm/C) and seed_box1_ppm (stretch), and writes `build/model/seeds/<corner>/seedNN/seed_trim.json`.

The first figures come from the core that still runs Q1 and Q2 at equal currents, on which the
legs' k = R1/R3a is four times the design's (12 % at the reset code) and the legs starve Q1, so
the picker mostly takes CTRIM 0. They hold only until the core with Q1 at four times Q2's
current is in.

| figure | command | corner | value |
|---|---|---|---|
| agree_mv | `make model` | tt / ss_cold / ff_hot | 1.69 / 2.51 / 0.94 mV |
| pair for a nominal part, box simulated / restored | `make model` | tt | TRIM 48, CTRIM 0, 53.3 / 118.1 ppm/C |
| box2_ppm, error2_pct, no mismatch | `signoff sim signoff/culvref.toml tc2 --corner tt --samples 0` | tt | 46.58 ppm/C, 0.142 % |
| box2_ppm, error2_pct, seeds 1 and 2 | `signoff sim signoff/culvref.toml tc2 --corner tt --samples 2` | tt | 30.01 and 134.56 ppm/C, 0.141 and 0.219 % |
| seed_box2_ppm over 20 seeds | `signoff sim benches/model/seeds.toml model_seeds --corner tt --samples 20` | tt | 15.9 to 154.3 ppm/C, 9 above 50 |
| seed_box1_ppm over 20 seeds | the same run | tt | 91.7 to 208.9 ppm/C on 18 seeds; seeds 6 and 11 read beyond the TRIM range |
| seed_box2_ppm over 20 seeds | `signoff sim benches/model/seeds.toml model_seeds --corner ss_cold,ff_hot --samples 20 -j 2` | ss_cold / ff_hot | 16.4 to 151.9 ppm/C, 8 above 50 / 14.7 to 151.1 ppm/C, 9 above 50 |
| seed_box1_ppm over 20 seeds | the same run | ss_cold / ff_hot | 84.4 to 206.7 / 102.4 to 211.6 ppm/C on 18 seeds each; seeds 6 and 11 read beyond the TRIM range |

## Trim logic

`make logic` runs `benches/logic/culvref_trim_tb.sv` in Icarus through
`scripts/logic_bench.py`. It drives all 64 codes with RST_N high and low against a reference
computed from the code's quotient and remainder by eight, holds the decoder in reset with TRIM
undriven, and counts any unknown output as a failure: 0 failures over 131 checks in run E.
`make flow` hardens culvref_trim with the stock OpenROAD-flow-scripts on sky130hd
(`flow/config.mk`, `flow/constraint.sdc`) into `build/flow`, timed at the slow view (ss, -40 C,
1.6 V) and the fast view (ff, -40 C, 1.95 V) against a 10 ns virtual clock with 3 ns input and
output delays and a 5 % derate. The kit has no 125 C view; at 1.6 V its -40 C ss view is the
slower on this design. The die is 40 x 41 um with the inputs on the left and the selects on the
right. Run E: setup slack 2.556 ns, hold slack 6.214 ns, no violation after routing. The flow
synthesises its own netlist (62 instances with port buffers and taps), apart from the 22-cell
netlist that `scripts/synth_trim.ys` writes for the analog benches.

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
ring. Every port is labelled on metal.

| figure | value | run |
|---|---|---|
| area | 25,981 um2 (125.4 x 207.2 um) | E, signoff's figure |
| Magic DRC and KLayout deck | 0 errors | E |
| netgen LVS | match, 194 devices, 20 ports | E |
| extracted wiring capacitance | 944.4 fF | E |
| core_balance (balance voltage against VNOM, at most 4 %) | 0.64 % at ff_hot (0.084 tt, 0.094 ss_cold) | E |
| layout fault e2_ring_side_missing | caught by LVS | E |

`make layout` runs the script and signoff's drawn checks; `make layout-png` redraws the picture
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
model bench at the three corners, about 5 minutes), and `make trim MEAS=1.2213` (a code for one
reading, in seconds). `make datasheet` reads the sign-off runs that `make test` leaves in
`build/signoff/` and the seed run of `make model-seeds`, so it comes after both:

```
make test
make model-seeds
make datasheet LABEL="run X, what it was"
```

## CI

Run E, `.ci/run` on a clean clone with an empty HOME at commit 02dc855, on this machine's 8 cores:
15 min 17 s of wall time and 107.1 core-minutes of CPU (6334 s user, 93 s system, from
`/usr/bin/time -v`), against the aims of 30 minutes on 8 cores and 150 core-minutes. The trim
bench's 60 samples took 57.2 core-minutes of it (just under a minute each: the reading at code
32, the picker, the walk from the picked code to the sign change of VREF - VNOM, then the supply
points), the tc bench's three runs 17.2 (the whole 64-code walk, which also shows VREF monotonic
in the code, then twelve temperatures), the model bench 8.7, and the flow about 1. Every
transient of the trim, tc and model benches holds its step to 50 ns, reads power-up at 50 us and
supply steps after 20 us, which costs about a fifth more CPU than run B's 89.8 core-minutes (see
the design failures, readings taken before VREF had settled). On a 2-core machine the same work
would take about 55 minutes (the CPU time over two cores; not run there), inside the 120-minute
stop.

Run F, the same at commit f73e49e, after the documents and the datasheet generator had changed,
was green as well: SIGNOFF PASS on both configurations with every figure equal to run E's, in
14 min 41 s and 103.2 core-minutes (6107 s user, 84 s system). On the same clone `make
model-seeds` and `make datasheet` ran and wrote the committed datasheet again, differing only in
the commit named for the model's files.
On another clean clone of f73e49e with an empty HOME, `make trim MEAS=1.2213` (code 29, 15 s),
`make layout` (7 s), `make sim CORNER=ss TEMP=-40 VDD=3.0` (165 s) and `make model` (465 s) each
ran in turn and exited 0.
Run G, the same at commit b89d07c after the trim, model and offset scripts were made to share
their temperature deck, box figure and subcircuit reader, was green with every figure equal to
run E's, in 17 min 28 s and 122.9 core-minutes (7279 s user, 97 s system); the same work took 103
to 107 core-minutes in runs E and F, and the difference was not traced.

## Make targets

| target | does |
|---|---|
| `make build` | `gmid`, the trim and core netlists under `build/`, `nominal`, and the core's GDS `build/layout/culvref_core.gds` |
| `make sim CORNER=ss TEMP=-40 VDD=3.0` | the whole-circuit decks at one process corner, temperature and supply, through `signoff sim`, with the core extracted as in sign-off; a corner the kit lacks or a point outside -40 to 125 C or 3.0 to 5.5 V stops with what is allowed |
| `make gmid` | gm/ID, ID/W and intrinsic gain tables of the kit's MOS devices in `build/gmid/` from ngspice sweeps; `python3 scripts/gmid.py --lookup pfet_g5v0d10v5 4 15` reads one point |
| `make nominal` | the inflection voltages of both PNP sizes and the nominal voltage (see `doc/nominal_voltage.rst`) |
| `make trim-netlist` | synthesises `rtl/culvref_trim.sv` with Yosys onto sky130_fd_sc_hd and writes `spice/culvref_trim.spice` |
| `make core-netlist` | writes `spice/culvref_core.spice` from `scripts/core_gen.py` |
| `make layout` | draws the core (`layout/culvref_core.tcl` in Magic) and runs `signoff run signoff/culvref_core.toml --only drawn`: Magic DRC, the KLayout deck, netgen LVS and C extraction |
| `make layout-png` | `doc/culvref_core_layout.png` from the GDS, with KLayout's Python module (`$PYTHON_EXE`) |
| `make test` | the Python tests and `signoff run` on every configuration |
| `make model` | the bench `model` at tt, ss_cold and ff_hot through `signoff sim`: block simulations, the model's figures and agree_mv; constants in `build/model/<corner>/` |
| `make model-seeds` | the model alone over 20 mismatch seeds at tt, ss_cold and ff_hot (`benches/model/seeds.toml`), each trimmed by both routes on the tt law, into `build/model/seeds/` |
| `make tc2-seeds` | the bench tc2 at the three corners over `TC2_SAMPLES` seeds (10) into `build/signoff/tc2_seeds` |
| `make trim MEAS=1.2213` | the code for one reading of VREF at code 32, 27 C and 3.3 V, from the model's tt law |
| `make trim MEAS=1.2213 MEAS_HOT=1.2102` | TRIM and CTRIM for two readings at the reset codes, 27 C and 125 C, 3.3 V, from the model's tt law over temperature |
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
steps between 3.0 and 5.5 V (`benches/line.sp`) to 20 us. The trim, tc and model benches are
command benches that simulate the cells through signoff's header and netlist; logic and flow are
command benches with no corner. Its `[[cell]]` entry gives culvref_core's GDS with
`parasitics = "c"`, so every whole-circuit bench, tc and loop among them, simulates the extracted
core. `signoff/culvref_core.toml` judges the drawn core alone: its drawn checks and the bench
`core` (`benches/core.sp`), which sweeps a source at VREF with the reset code on HI4 and LO0
through 10 kOhm and VA and VS loaded by 1 pF MIM capacitors for the amplifier's inputs, and prints
the balance voltage's error against VNOM. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on `signoff/pending`; it is not a sign-off.

Four planted faults are run by signoff, each a patch to a copy:

| fault | slip | caught by |
|---|---|---|
| `amplifier_inputs_swapped` | the amplifier's inputs swapped at the top level | vref_typical |
| `input_pair_unit_missing` | one unit left out of the amplifier's INN input device, which the model reads as 16 mV of offset | vref_typical |
| `trim_reset_code_hex` | the reset code written as 6'h32, so reset selects code 50 | logic_bench |
| `e2_ring_side_missing` | one side of the E2 ring through the Q2 emitters left undrawn in the layout script | LVS of culvref_core |

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: culvref_shift, culvref_amp, culvref_bias and culvref_startup written by hand, culvref_core typed out by `scripts/core_gen.py` (which holds its sizes), culvref_trim generated from the RTL, and the top level culvref |
| `rtl/culvref_trim.sv` | trim decoder |
| `flow/` | the OpenROAD flow's configuration, constraints and pin order for culvref_trim |
| `layout/culvref_core.tcl` | the core's layout script for Magic |
| `benches/` | whole-circuit decks (vref, which also serves idd, psrr, loop, startup, noise, sequencing, bias_startup, line), the reset-code harness and power-up nodesets they share, the core's balance bench and the nominal voltage; `benches/block/` holds the block benches, `benches/logic/` the trim decoder's testbench, `benches/model/` the model's seed run |
| `scripts/` | gm/ID tables, inflection voltages, the model, the trim picker, trim search and tc, netlist generators, `make sim`, the logic bench and flow runners, the offset breakdown, the layout picture, the datasheet |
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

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
| RST_N | input (VCCD) | low forces code 32 |

## Results

Run B is `.ci/run` on a clean clone at commit 0ad797b on 2026-12-25: `signoff run
signoff/culvref.toml` simulates every whole-circuit bench with the drawn core's C-extracted
netlist in place of its schematic (the other blocks are schematics with estimated wire loads).
Run C is `signoff sim signoff/culvref.toml loop --corner X` and `tc --corner X`, with
`--schematic` for the schematic figures, at commit db6950d, the same circuit. The worst figure
over the row's corners, temperatures and seeds is shown.

"extracted core" marks a figure from a bench of the whole circuit, where culvref_core is its
C-extracted layout and the other blocks are schematics; tc_box and phase_margin are also given on
the schematic. signoff's own table (`spec/table.md`, `values.csv`) labels every row of this
configuration "on the schematic" all the same; the source here is taken from its note, which
lists every block except culvref_core as "simulated from the SPICE netlist, with no layout
extracted", and from the run's `netlists/culvref_core.spice`, which is the extraction. That label
is on `signoff/pending` as a `tool:` row.

| row | limit | figure | corner | source | met | run |
|---|---|---|---|---|---|---|
| vref_typical | 1.20 to 1.26 V | 1.2150 V | tt | extracted core | yes | B |
| vref_corners | at most 4 % | 0.62 % | ff_hot (0.08 tt, 0.09 ss_cold) | extracted core | yes | B |
| trim_error | at most 0.5 % | 0.091 % | ss_cold, seed 13 (60 runs: 3 corners, 20 seeds) | extracted core | yes | B |
| trim_pick | at most 1 LSB | not measured | | | pending: the picker is not built | B |
| tc_box | at most 50 ppm/C | 36.3 ppm/C | ss_cold (31.1 tt, 28.1 ff_hot) | extracted | yes | B |
| tc_box | at most 50 ppm/C | 36.2 ppm/C | ss_cold (31.0 tt, 28.1 ff_hot) | schematic | yes | C |
| psrr_10k | at least 40 dB | 55.2 dB | ff_hot (65.4 tt, 61.5 ss_cold) | extracted core | yes | B |
| phase_margin | at least 50 deg | 58.9 deg | ff_hot, 125 C (65.5 tt, 61.4 ss_cold, each at its worse end) | extracted | yes | B |
| phase_margin | at least 50 deg | 60.3 deg | ff_hot, 125 C (66.7 tt, 61.2 ss_cold) | schematic | yes | C |
| startup | at most 50 us | 26.3 us | ss_cold, 3.0 V | extracted core | yes | B |
| bias_startup | at most 50 us | 15.3 us | ss_cold | schematic (bias and start-up only) | yes | B |
| supply_current | at most 60 uA | 20.7 uA | tt | extracted core | yes | B |
| model_agreement | at most 2 mV | not measured | | | pending: the model is not built | B |
| untrimmed_spread (stretch) | sigma/mean at most 0.00667 | 0.0099 | tt, 20 seeds | extracted core | no, listed | B |
| noise_1k (stretch) | at most 1 uV/rtHz | 1.68 uV/rtHz | ss_cold (1.65 tt, 1.58 ff_hot) | extracted core | no, listed | B |
| logic_bench | 0 failures | not measured | | | pending: not built | B |
| logic_setup_slack | at least 0 ns | not measured | | | pending: the flow is not built | B |
| logic_hold_slack | at least 0 ns | not measured | | | pending: the flow is not built | B |
| logic_route_violations | 0 | not measured | | | pending: the flow is not built | B |
| vccd_sequencing (own row) | at most 1 % | 0.0009 % | ff_hot | extracted core | yes | B |
| startup_level (own row) | at most 4 % | 0.64 % | ff_hot, 3.0 V | extracted core | yes | B |
| phase_margin_ss_hot (own row) | at least 50 deg | 69.0 deg | ss, 125 C, 5.5 V | extracted core | yes | B |
| line_recovery (own row) | at most 20 us | 6.2 us | ss_cold (5.6 tt, 5.4 ff_hot) | extracted core | yes | S |

Run S is `signoff sim signoff/culvref.toml psrr loop startup line` at commit 46d0c42 of branch
sheet, the circuit of run B: its psrr, loop and startup figures equal run B's, and its decks also
write the curves that the datasheet plots.

![VREF against temperature after trim](doc/vref_temperature.png)
![VREF against the trim code](doc/vref_code.png)

The two plots are drawn by `make datasheet` from the tc bench logs of run B: the part trimmed at
27 C and 3.3 V, then swept at the corner's supply, and the 64 codes of the tc bench's walk. The
datasheet, `doc/datasheet.rst`, collects every figure with its source and run, and the plots of
supply rejection, loop gain, start-up and line transient beside them.

A missed or not yet measured row is on `signoff/pending`, which CI prints, with its reason.
The stretch rows gate nothing; signoff prints them as notes.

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
| area | 25,981 um2 (125.4 x 207.2 um) | B, signoff's figure |
| Magic DRC and KLayout deck | 0 errors | B |
| netgen LVS | match, 194 devices, 20 ports | B |
| extracted wiring capacitance | 944.4 fF | B |
| core_balance (balance voltage against VNOM, at most 4 %) | 0.64 % at ff_hot (0.084 tt, 0.094 ss_cold) | B |
| layout fault e2_ring_side_missing | caught by LVS | B |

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

## CI

Run B, `.ci/run` on a clean clone with an empty HOME at commit 0ad797b, on this machine's 8 cores:
14 min 11 s of wall time and 89.8 core-minutes of CPU (5319 s user, 67 s system, from
`/usr/bin/time -v`), against the aims of 30 minutes on 8 cores and 150 core-minutes. The trim
bench's 60 samples took 50.6 core-minutes of it (under 1 minute each: the walk from code 32 to
the sign change of VREF - VNOM, then the supply points), the tc bench's three runs 15.5 (the whole
64-code walk, which also shows VREF monotonic in the code, then twelve temperatures). On a
2-core machine the same work would take about 45 minutes (the CPU time over two cores; not
run there).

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
| `signoff sim benches/block/blocks.toml core_dc --corner tt` | one block bench (core_dc, shift_ramp, shift_flip, amp_op, amp_loop, amp_psrr, bias_dc, bias_zero, startup_leak) at one corner; no row uses them |
| `make datasheet LABEL="run X, what it was"` | `doc/datasheet.rst` and its plots in `doc/` from the sign-off runs in `build/signoff/` (`RUN=` for another folder) and the model's seed run in `build/model/seeds/` (`SEEDS=`); it needs `make test` run first, and the model's seed run, and stops with what is missing otherwise (`DATASHEET_OPTIONS=--no-model` leaves the model's section out and says so) |

Not built yet, and listed on `signoff/pending`: `make model`, `make trim`,
the logic bench and the OpenROAD flow of the trim logic.

## Sign-off

`signoff/culvref.toml` includes the locked limits of the specification
(`signoff/culvref.limits.toml`, an equal copy of the lock), lists the blocks, defines the benches
and adds rows of the project's own: VREF within 1 % while VCCD ramps (vccd_sequencing), the
start-up's final value within 4 % of VNOM at 3.0 and 5.5 V (startup_level), and the phase margin at
ss, 125 C, 5.5 V (phase_margin_ss_hot). The row line_recovery holds VREF's return to within
0.1 % after 1 us VDD steps between 3.0 and 5.5 V (`benches/line.sp`) to 20 us. Its `[[cell]]` entry gives culvref_core's GDS with
`parasitics = "c"`, so every whole-circuit bench, tc and loop among them, simulates the extracted
core. `signoff/culvref_core.toml` judges the drawn core alone: its drawn checks and the bench
`core` (`benches/core.sp`), which sweeps a source at VREF with the reset code on HI4 and LO0
through 10 kOhm and VA and VS loaded by 1 pF MIM capacitors for the amplifier's inputs, and prints
the balance voltage's error against VNOM. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on `signoff/pending`; it is not a sign-off.

Two planted faults are run by signoff: `tests/faults/amplifier_inputs_swapped.patch` swaps the
amplifier's inputs at the top level, and the vref_typical row must then fail;
`tests/faults/e2_ring_side_missing.patch` leaves one side of the E2 ring through the Q2 emitters
undrawn in the layout script, and LVS must then fail.

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: culvref_shift, culvref_amp, culvref_bias and culvref_startup written by hand, culvref_core typed out by `scripts/core_gen.py` (which holds its sizes), culvref_trim generated from the RTL, and the top level culvref |
| `rtl/culvref_trim.sv` | trim decoder |
| `layout/culvref_core.tcl` | the core's layout script for Magic |
| `benches/` | whole-circuit decks (vref, which also serves idd, psrr, loop, startup, noise, sequencing, bias_startup, line), the reset-code harness and power-up nodesets they share, the core's balance bench and the nominal voltage; `benches/block/` holds the block benches |
| `scripts/` | gm/ID tables, inflection voltages, trim search and tc, netlist generators, `make sim`, the layout picture, the datasheet |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | nominal voltage, design review, design failures, crossings of supply and temperature, the generated datasheet with its plots, and the layout picture |

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation (one thread a run) |
| SKY130 PDK (sky130A) at `$PDK_ROOT` | device models, sky130_fd_sc_hd cells and Liberty |
| Yosys with `read_slang` | synthesis of the trim decoder |
| Magic | the core's layout script; signoff also runs its DRC and extraction |
| netgen, KLayout | used by signoff for LVS and the DRC deck; KLayout's Python module draws the layout picture |
| Python 3.11 with NumPy and pytest | scripts and tests |
| GNU make, patch | build; signoff applies fault patches |
| signoff | the project's sign-off: runs every bench at the corners and holds each figure to its limit |

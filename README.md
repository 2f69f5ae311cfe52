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

Every figure below is from the schematic netlists (kit devices with junction areas and estimated
wire loads; no block is drawn yet). Run A is `signoff run signoff/culvref.toml` at commit d71a74a
on 2026-12-25; the worst figure over the row's corners, temperatures and seeds is shown.

| row | limit | figure | corner | source | met | run |
|---|---|---|---|---|---|---|
| vref_typical | 1.20 to 1.26 V | 1.2150 V | tt | schematic | yes | A |
| vref_corners | at most 4 % | 0.63 % | ff_hot (0.08 tt, 0.09 ss_cold) | schematic | yes | A |
| trim_error | at most 0.5 % | 0.097 % | tt, seed 4 (60 runs: 3 corners, 20 seeds) | schematic | yes | A |
| trim_pick | at most 1 LSB | not measured | | | pending: the picker is not built | A |
| tc_box | at most 50 ppm/C | 36.2 ppm/C | ss_cold (31.1 tt, 28.3 ff_hot) | schematic | yes | A |
| psrr_10k | at least 40 dB | 55.4 dB | ff_hot (63.1 tt, 59.9 ss_cold) | schematic | yes | A |
| phase_margin | at least 50 deg | 53.5 deg | ss_cold, -40 C, code 63, MP_out gate probe | schematic | yes | A |
| startup | at most 50 us | 25.7 us | ss_cold, 3.0 V | schematic | yes | A |
| bias_startup | at most 50 us | 15.1 us | ss_cold | schematic | yes | A |
| supply_current | at most 60 uA | 18.6 uA | tt | schematic | yes | A |
| model_agreement | at most 2 mV | not measured | | | pending: the model is not built | A |
| untrimmed_spread (stretch) | sigma/mean at most 0.00667 | 0.0091 | tt, 20 seeds | schematic | no, listed | A |
| noise_1k (stretch) | at most 1 uV/rtHz | 1.55 uV/rtHz | ss_cold (1.52 tt, 1.44 ff_hot) | schematic | no, listed | A |
| logic_bench | 0 failures | not measured | | | pending: not built | A |
| logic_setup_slack | at least 0 ns | not measured | | | pending: the flow is not built | A |
| logic_hold_slack | at least 0 ns | not measured | | | pending: the flow is not built | A |
| logic_route_violations | 0 | not measured | | | pending: the flow is not built | A |
| vccd_sequencing (own row) | at most 1 % | 0.0009 % | ff_hot | schematic | yes | A |

![VREF against temperature after trim](doc/vref_temperature.png)
![VREF against the trim code](doc/vref_code.png)

The two plots are drawn by `python3 scripts/plots.py --label "run A, schematic"` from the tc
bench logs of run A: the part trimmed at 27 C and 3.3 V, then swept at the corner's supply, and the
64 codes of the brute-force search.

A missed or not yet measured row is on `signoff/pending`, which CI prints, with its reason.
The stretch rows gate nothing; signoff prints them as notes.

## Getting started

On a fresh machine with the tools below, from the project's root:

```
make sim CORNER=ss TEMP=-40 VDD=3.0
make test
```

The first runs the whole-circuit decks at one point (defaults tt, 27 C, 3.3 V). The second is the
test command of CI: it builds the trim and core netlists, runs the Python tests, then
`signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending`. Both make
a virtual environment under `build/venv` with the packages of `requirements.txt` when it is
missing, so neither needs a system-wide pip. `.ci/run` installs what is missing, builds from
source and runs `make test`.

## Make targets

| target | does |
|---|---|
| `make build` | `gmid`, the trim and core netlists under `build/`, and `nominal` |
| `make sim CORNER=ss TEMP=-40 VDD=3.0` | the whole-circuit decks at one process corner, temperature and supply, through `signoff sim`; a corner the kit lacks or a point outside -40 to 125 C or 3.0 to 5.5 V stops with what is allowed |
| `make gmid` | gm/ID, ID/W and intrinsic gain tables of the kit's MOS devices in `build/gmid/` from ngspice sweeps; `python3 scripts/gmid.py --lookup pfet_g5v0d10v5 4 15` reads one point |
| `make nominal` | the inflection voltages of both PNP sizes and the nominal voltage (see `doc/nominal_voltage.rst`) |
| `make trim-netlist` | synthesises `rtl/culvref_trim.sv` with Yosys onto sky130_fd_sc_hd and writes `spice/culvref_trim.spice` |
| `make core-netlist` | writes `spice/culvref_core.spice` from `scripts/core_gen.py` |
| `make test` | the Python tests and `signoff run` on every configuration |
| `signoff sim benches/block/blocks.toml core_dc --corner tt` | one block bench (core_dc, shift_ramp, shift_flip, amp_op, amp_loop, amp_psrr, bias_dc, bias_zero, startup_leak) at one corner; no row uses them |
| `make plots` | the two plots in `doc/` from the last sign-off run's tc logs |

Not built yet, and listed on `signoff/pending`: `make layout`, `make model`, `make trim`,
`make datasheet`, the logic bench and the OpenROAD flow of the trim logic.

## Sign-off

`signoff/culvref.toml` includes the locked limits of the specification
(`signoff/culvref.limits.toml`, an equal copy of the lock), lists the blocks, defines the benches
and adds one row of the project's own (VREF within 1 % while VCCD ramps). Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on `signoff/pending`; it is not a sign-off.

One planted fault is run by signoff: `tests/faults/amplifier_inputs_swapped.patch` swaps the
amplifier's inputs at the top level, and the vref_typical row must then fail.

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: culvref_shift, culvref_amp, culvref_bias and culvref_startup written by hand, culvref_core typed out by `scripts/core_gen.py` (which holds its sizes), culvref_trim generated from the RTL, and the top level culvref |
| `rtl/culvref_trim.sv` | trim decoder |
| `benches/` | whole-circuit decks (vref, idd, psrr, loop, startup, noise, sequencing, bias_startup) and the nominal voltage; `benches/block/` holds the block benches |
| `scripts/` | gm/ID tables, inflection voltages, trim search and tc, netlist generators, `make sim` |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | nominal voltage, design review, design failures |

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation (one thread a run) |
| SKY130 PDK (sky130A) at `$PDK_ROOT` | device models, sky130_fd_sc_hd cells and Liberty |
| Yosys with `read_slang` | synthesis of the trim decoder |
| Python 3.11 with NumPy and pytest | scripts and tests |
| GNU make, patch | build; signoff applies fault patches |
| signoff | the project's sign-off: runs every bench at the corners and holds each figure to its limit |

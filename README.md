# culvref

culvref is a trimmed 1.2 V class bandgap reference hard macro for automotive and industrial
mixed-signal chips on SKY130. A Kuijk core of pnp_05v5 transistors and res_xhigh_po resistors,
with Q1 at four times the current of Q2, is held by a folded-cascode error amplifier with a PMOS
pass device, and a 6-bit trim (TRIM) moves the amplifier's sense point along R0. One trim at 27 C
sets the output to its nominal 1.255 V, placed so that the worse of the simulated and the
resistor-corrected one-trim box of a nominal part is as low as it can be at every corner (the
note Nominal voltage, section How VNOM moved, in `doc/`), so that the same trim also sets the temperature coefficient. A
second 6-bit code (CTRIM) sets the weight of VEB1 in the output through the legs of
culvref_ctrim, for a second trim reading at 125 C that takes out the slope which the amplifier's
offset leaves after the one trim; its range covers the spread between the simulated and the
restored resistor coefficient, which is where silicon lies. The production picker prints the
VREF it predicts for the codes it gives, bins the part, and checks a reading at the programmed
codes. It runs from a 3.0 to 5.5 V supply (VDD) and takes both codes through 1.8 V logic on a
second supply (VCCD). Targets: 0.5 % at 27 C after one trim, a 50 ppm/C box from -40 to 125 C,
at most 60 uA.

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

Run R is `.ci/run` on a clean clone at commit 7ebd692 on 2026-12-26: `signoff run` on the whole
circuit's configuration and on each drawn leaf's, each ending SIGNOFF PASS. Every whole-circuit
bench of `signoff/culvref.toml` simulates the C-extracted netlists of the four drawn leaves
(culvref_core, culvref_ctrim, culvref_bias and culvref_startup) in place of their schematics,
with the amplifier, the level shifters and the trim decoder as schematics with estimated wire
loads. CTRIM is at its reset code (32, the one-trim mode) in every row of the specification. The
worst figure over the row's corners, temperatures, supplies and seeds is shown, with the other
corners beside it. Run M, at commit 131faff the same day, is the sign-off of the circuit with the
core alone drawn, and runs N, O and P (commits 4ddbdb3, 6a1464c and 69fc6fd) gave every figure
equal to it. Run S, the same at commit c9c4271 (the layout scripts' shared helpers, every GDS unchanged, and
documents), gave every figure of `values.csv` equal to run R's. Run I, `.ci/run` on a clean clone
at commit 8c122cd on 2026-12-25, is the sign-off of
the circuit before the CTRIM legs of 0.125 % a step and VNOM 1.255 V; the noise breakdown and the
trim logic below quote it, and run R gave the same trim logic figures and a noise of 0.738, 0.751
and 0.710 uV/rtHz (tt, ss_cold, ff_hot) against run I's 0.737, 0.749 and 0.710.

"extracted leaves" marks a figure from a bench of the whole circuit with the four drawn leaves
extracted. signoff's own table (`spec/table.md`, `values.csv`) labels every row of this
configuration "on the schematic" all the same; the source here is taken from its note, which
lists culvref_trim, culvref_shift and culvref_amp alone as "simulated from the SPICE netlist, with
no layout extracted", and from the run's `netlists/` folder, which holds the four extractions.
That label is on `signoff/pending` as a `tool:` row.

| row | limit | figure | where (others) | source | met |
|---|---|---|---|---|---|
| vref_typical | 1.20 to 1.26 V | 1.2513 V | tt | extracted leaves | yes |
| vref_corners | at most 4 % | 0.90 % | ff_hot (0.30 tt, 0.18 ss_cold) | extracted leaves | yes |
| trim_error | at most 0.5 % | 0.086 % | ss_cold, seed 19 (0.071 tt, 0.081 ff_hot; 60 runs) | extracted leaves | yes |
| trim_pick | at most 1 LSB | 0 LSB | every one of the 60 runs | extracted leaves | yes |
| tc_box | at most 50 ppm/C | 43.8 ppm/C | ss_cold (39.5 tt, 33.9 ff_hot) | extracted leaves | yes |
| psrr_10k | at least 40 dB | 62.4 dB | ff_hot (70.3 tt, 67.1 ss_cold) | extracted leaves | yes |
| phase_margin | at least 50 deg | 55.8 deg | ss_cold, -40 C, code 63, CTRIM 63, gate probe (63.0 tt at 125 C, 55.9 ff_hot at 125 C, code 0, CTRIM 63) | extracted leaves | yes |
| startup | at most 50 us | 35.5 us | ss_cold, 3.0 V (28.1 tt, 23.4 ff_hot) | extracted leaves | yes |
| bias_startup | at most 50 us | 14.7 us | ss_cold (13.8 tt, 10.9 ff_hot) | extracted bias and start-up (only these two) | yes |
| supply_current | at most 60 uA | 30.6 uA | tt | extracted leaves | yes |
| model_agreement | at most 2 mV | 0.176 mV | ss_cold (0.135 tt, 0.092 ff_hot) | model against extracted leaves | yes |
| untrimmed_spread (stretch) | sigma/mean at most 0.00667 | 0.00486 | tt, 20 seeds | extracted leaves | yes |
| noise_1k (stretch) | at most 1 uV/rtHz | 0.751 uV/rtHz | ss_cold (0.738 tt, 0.710 ff_hot) | extracted leaves | yes |
| logic_bench | 0 failures | 0 of 131 checks | RTL in Icarus | RTL | yes |
| logic_setup_slack | at least 0 ns | 2.376 ns | slow view, 5 % derate | routed trim logic | yes |
| logic_hold_slack | at least 0 ns | 6.219 ns | fast view, 5 % derate | routed trim logic | yes |
| logic_route_violations | 0 | 0 | after detailed routing | routed trim logic | yes |
| vccd_sequencing (own row) | at most 1 % | 0.0010 % | ff_hot | extracted leaves | yes |
| startup_level (own row) | at most 4 % | 0.91 % | ff_hot, 3.0 V | extracted leaves | yes |
| startup_peak (own row) | at most 1.34 V | 1.270 V | ff_hot, 3.0 V (1.251 tt, 1.253 ss_cold) | extracted leaves | yes |
| phase_margin_ss_hot (own row) | at least 50 deg | 66.6 deg | ss, 125 C, 5.5 V | extracted leaves | yes |
| line_recovery (own row) | at most 20 us | 10.4 us | ss_cold, 3.0 V (8.7 tt, 7.9 ff_hot) | extracted leaves | yes |
| ctrim_weight (own row) | at most 0.5 LSB | 0.0068 LSB | ss_cold (0.0062 tt, 0.0049 ff_hot) | extracted leaves | yes |
| box2 (own row) | at most 50 ppm/C | 15.0 ppm/C | ss_cold (13.9 tt, 13.0 ff_hot), nominal part | extracted leaves | yes |
| error2 (own row) | at most 0.5 % | 0.142 % | ff_hot (0.132 tt, 0.062 ss_cold), nominal part | extracted leaves | yes |
| trim_dc_tran, tc_dc_tran, tc2_dc_tran, ctrim_dc_tran, model_dc_tran (own rows) | at most 0.1 mV | 1.1e-6 mV | trim, ss_cold seed 5, and model, ss_cold (tc and tc2 6.2e-7 at tt, ctrim 7.8e-7 at ss_cold) | extracted leaves | yes |
| box_restored (own row) | at most 50 ppm/C | 48.6 ppm/C | ff_hot (39.1 tt, 31.9 ss_cold), nominal part after the one trim | model, body coefficient restored | yes |
| seed_box2 (own row) | at most 50 ppm/C | 16.0 ppm/C | ss_cold seed 4 (15.0 tt, 14.1 ff_hot; 5 seeds a corner) | model | yes |
| seed_box2_restored (own row) | at most 50 ppm/C | 19.8 ppm/C | ff_hot seed 3 (19.2 tt, 18.1 ss_cold; 5 seeds a corner) | model, body coefficient restored | yes |
| seed_box1 (own row, stretch) | at most 50 ppm/C | 74.8 ppm/C | ss_cold seed 3 (69.8 tt, 63.0 ff_hot; 5 of 15 above 50) | model | no, listed |
| seed_box1_restored (own row, stretch) | at most 50 ppm/C | 64.8 ppm/C | ff_hot seed 1 (55.0 tt, 47.6 ss_cold; 2 of 15 above 50) | model, body coefficient restored | no, listed |

The dc_tran rows hold each DC route to its transient: VREF at the run's first point read as an
operating point against the same point's power-up, whose last 0.5 us is averaged. The six
planted faults were each caught in run R: `amplifier_inputs_swapped` and
`input_pair_unit_missing` by vref_typical, `trim_reset_code_hex` by logic_bench,
`ctrim_bus_reversed` by ctrim_weight (31.0 LSB), `e2_ring_side_missing` by LVS of the drawn core and
`bias_dummy_floating` by LVS of the drawn bias.

### Before and after, at each corner

Every row's figure at each corner in run P (`.ci/run` on a clean clone at commit 69fc6fd, the
commit before the three leaves were drawn, the same circuit as run M) and in run R, both on this
machine on the same day. For rows over seeds the worst seed of the corner is given. Between the
two, culvref_ctrim, culvref_bias and culvref_startup went from schematics with estimated wire
loads to their extractions.

| row | corner | run P | run R |
|---|---|---|---|
| vref_typical | tt | 1.251 | 1.251 |
| vref_corners | tt | 0.2945 | 0.2951 |
| vref_corners | ss_cold | 0.1755 | 0.1761 |
| vref_corners | ff_hot | 0.9002 | 0.9004 |
| trim_error | tt | 0.0812 | 0.0707 |
| trim_error | ss_cold | 0.0867 | 0.0857 |
| trim_error | ff_hot | 0.0981 | 0.0812 |
| trim_pick | tt | 0 | 0 |
| trim_pick | ss_cold | 0 | 0 |
| trim_pick | ff_hot | 1 | 0 |
| tc_box | tt | 39.5 | 39.49 |
| tc_box | ss_cold | 43.76 | 43.75 |
| tc_box | ff_hot | 33.88 | 33.86 |
| psrr_10k | tt | 75.36 | 70.31 |
| psrr_10k | ss_cold | 71.39 | 67.11 |
| psrr_10k | ff_hot | 62.72 | 62.42 |
| phase_margin | tt, -40 C | 64.29 | 64.56 |
| phase_margin | tt, 125 C | 63.03 | 63 |
| phase_margin | ss_cold, -40 C | 55.68 | 55.76 |
| phase_margin | ss_cold, 125 C | 65 | 65.04 |
| phase_margin | ff_hot, -40 C | 59.05 | 58.89 |
| phase_margin | ff_hot, 125 C | 56.03 | 55.92 |
| startup | tt, 3.0 V | 29.23 | 28.12 |
| startup | tt, 5.5 V | 22.27 | 21.84 |
| startup | ss_cold, 3.0 V | 36.2 | 35.49 |
| startup | ss_cold, 5.5 V | 29.86 | 28.95 |
| startup | ff_hot, 3.0 V | 22.65 | 23.39 |
| startup | ff_hot, 5.5 V | 19.14 | 17.79 |
| bias_startup | tt | 14.62 | 13.82 |
| bias_startup | ss_cold | 15.32 | 14.72 |
| bias_startup | ff_hot | 9.85 | 10.87 |
| supply_current | tt | 30.59 | 30.63 |
| model_agreement | tt | 0.135 | 0.135 |
| model_agreement | ss_cold | 0.1761 | 0.1761 |
| model_agreement | ff_hot | 0.0932 | 0.0916 |
| untrimmed_spread | tt | 0.004788 | 0.004856 |
| noise_1k | tt | 0.7383 | 0.7375 |
| noise_1k | ss_cold | 0.7509 | 0.7514 |
| noise_1k | ff_hot | 0.7113 | 0.7098 |
| logic_bench | tt | 0 | 0 |
| logic_setup_slack | tt | 2.376 | 2.376 |
| logic_hold_slack | tt | 6.219 | 6.219 |
| logic_route_violations | tt | 0 | 0 |
| phase_margin_ss_hot | ss_cold, 125 C, 5.5 V | 66.55 | 66.6 |
| box2 | tt | 13.86 | 13.86 |
| box2 | ss_cold | 15 | 14.99 |
| box2 | ff_hot | 13.02 | 13.01 |
| error2 | tt | 0.1328 | 0.1324 |
| error2 | ss_cold | 0.0622 | 0.0618 |
| error2 | ff_hot | 0.1419 | 0.1415 |
| trim_dc_tran | tt | 3.91e-07 | 7.79e-07 |
| trim_dc_tran | ss_cold | 6.96e-06 | 1.14e-06 |
| trim_dc_tran | ff_hot | 4.61e-07 | 7.05e-07 |
| tc_dc_tran | tt | 1.86e-07 | 6.17e-07 |
| tc_dc_tran | ss_cold | 1.14e-06 | 2.65e-07 |
| tc_dc_tran | ff_hot | 2.19e-07 | 2.96e-07 |
| tc2_dc_tran | tt | 1.86e-07 | 6.17e-07 |
| tc2_dc_tran | ss_cold | 1.14e-06 | 2.65e-07 |
| tc2_dc_tran | ff_hot | 2.19e-07 | 2.96e-07 |
| ctrim_dc_tran | tt | 1.86e-07 | 6.17e-07 |
| ctrim_dc_tran | ss_cold | 6.47e-07 | 7.82e-07 |
| ctrim_dc_tran | ff_hot | 3.88e-07 | 1.05e-07 |
| model_dc_tran | tt | 3.48e-07 | 4.73e-07 |
| model_dc_tran | ss_cold | 8.97e-07 | 1.13e-06 |
| model_dc_tran | ff_hot | 1.57e-07 | 1.05e-06 |
| vccd_sequencing | tt | 0.0003996 | 0.0003996 |
| vccd_sequencing | ss_cold | 0.0002395 | 0.0002395 |
| vccd_sequencing | ff_hot | 0.001045 | 0.0009649 |
| startup_level | tt, 3.0 V | 0.2963 | 0.2969 |
| startup_level | tt, 5.5 V | 0.2904 | 0.2909 |
| startup_level | ss_cold, 3.0 V | 0.1755 | 0.1761 |
| startup_level | ss_cold, 5.5 V | 0.1698 | 0.1704 |
| startup_level | ff_hot, 3.0 V | 0.9067 | 0.907 |
| startup_level | ff_hot, 5.5 V | 0.9002 | 0.9004 |
| startup_peak | tt, 3.0 V | 1.251 | 1.251 |
| startup_peak | tt, 5.5 V | 1.251 | 1.251 |
| startup_peak | ss_cold, 3.0 V | 1.253 | 1.253 |
| startup_peak | ss_cold, 5.5 V | 1.253 | 1.253 |
| startup_peak | ff_hot, 3.0 V | 1.27 | 1.27 |
| startup_peak | ff_hot, 5.5 V | 1.263 | 1.263 |
| ctrim_weight | tt | 0.00619 | 0.00619 |
| ctrim_weight | ss_cold | 0.00684 | 0.00684 |
| ctrim_weight | ff_hot | 0.00485 | 0.00486 |
| line_recovery | tt, 3.0 V | 7.439 | 8.731 |
| line_recovery | ss_cold, 3.0 V | 8.253 | 10.38 |
| line_recovery | ff_hot, 3.0 V | 6.839 | 7.894 |
| box_restored | tt | 39.13 | 39.14 |
| box_restored | ss_cold | 31.92 | 31.93 |
| box_restored | ff_hot | 48.53 | 48.55 |
| seed_box2 | tt | 14.8 | 14.95 |
| seed_box2 | ss_cold | 15.89 | 16.03 |
| seed_box2 | ff_hot | 14.91 | 14.13 |
| seed_box1 | tt | 61.01 | 69.84 |
| seed_box1 | ss_cold | 66.06 | 74.77 |
| seed_box1 | ff_hot | 54.7 | 63.03 |
| seed_box2_restored | tt | 19.82 | 19.23 |
| seed_box2_restored | ss_cold | 18.76 | 18.05 |
| seed_box2_restored | ff_hot | 20.69 | 19.77 |
| seed_box1_restored | tt | 45.46 | 54.96 |
| seed_box1_restored | ss_cold | 38.66 | 47.55 |
| seed_box1_restored | ff_hot | 54.44 | 64.79 |

Most figures moved by less than their last digit. Those that moved further:

- psrr_10k fell by 5.1 dB at tt and 4.3 dB at ss_cold (70.3 and 67.1 dB, ff_hot 62.4 against
  62.7), and line_recovery rose from 7.4 to 8.7 us at tt and from 8.3 to 10.4 us at ss_cold.
  Both come from culvref_bias's wiring capacitance: at tt with only the bias drawn, psrr_10k reads
  70.5 dB and line_recovery 8.65 us, with only culvref_ctrim or only culvref_startup drawn
  75.5 and 75.1 dB, 7.40 and 7.50 us (`signoff sim` on copies of `signoff/culvref.toml` at commit
  7ebd692). On the psrr deck at tt, with the circuit of commit 7ebd692, the bias's extraction with every capacitance
  taken out reads 75.1 dB, with only its capacitances to VSS and VDD kept 73.2 dB, and with
  every capacitance but those between VDD and another node 70.5 dB. So it is the capacitance on
  the bias's own nodes (33 fF on BIASN, 19 fF on NCAS, 14 fF on NDEG and on NX2, 10 fF on PCAS,
  against 1 to 3 fF estimated on three of them) and between its PMOS and NMOS halves (9 fF from
  NCAS to PCAS, 6 fF from BIASN to PCAS and from BIASP to NCAS) that lets the supply move the
  bias at 10 kHz. Both rows keep wide margins (27 dB and 9.6 us).
- startup moved by -1.4 to +0.7 us and bias_startup by -0.8 to +1.0 us. The bias drawn alone
  gives bias_startup 13.9, 14.1 and 10.9 us (tt, ss_cold, ff_hot) against 14.6, 15.3 and 9.8, and
  the start-up drawn alone 13.2, 15.9 and 9.8 us, so most of that move is the bias's; its final
  current moves by 0.4 % at tt, and the time to enter the 1 % band of a slowly creeping current
  moves with it. The startup row was not split by leaf.
- The rows over mismatch seeds (trim_error, trim_pick, untrimmed_spread, seed_box1, seed_box2 and
  their restored forms, and the dc_tran rows of trim) moved because a seed's draws do not carry
  across the netlist change: with the extracted leaves, whose devices come as fingers and units
  (XMNO in two halves, RN and RP in six units, XMSN and XMVF in two fingers) and in another order,
  the same seed gives other per-seed figures. seed_box1 at tt read 54.7, 53.4, 35.2, 61.0 and
  34.9 ppm/C on seeds 1 to 5 in run P and 27.7, 40.3, 69.8, 40.2 and 53.5 in run R, while the
  20-seed spread of the untrimmed output stayed at 0.0048 to 0.0049. The one-trim seed rows stay
  stretch rows on the pending list; `make model-seeds` runs its 20 seeds a corner on the
  schematics, which this change leaves as they were.
- The dc_tran rows moved between 1e-7 and 1e-6 mV, the noise of the operating points' tolerance.

The phase margin is read at TRIM and CTRIM 0 and 63 in four pairs and at the reset codes, at both
temperature ends of each corner. Its worst case is the gate probe at ss_cold, -40 C, code 63,
CTRIM 63: 55.76 degrees in run R against 55.68 in run P. At ff_hot, 125 C, code 0, the drawn
legs read 56.25 degrees at CTRIM 0 and 55.92 at CTRIM 63, against 56.41 and 56.03 on the
schematic legs, so putting every leg of culvref_ctrim on VA and TOP costs 0.33 degrees there;
with one device a leg in place of the unit at the switch and the rest it had cost 5.6 (the
design review, E1). Every reading of run R is at least 55.76 degrees.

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
from -40 to 125 C at tt (the model's table, run M), which G turns into 5 to 17 mV. It fits a + bT + cT ln T for each code and prints
both inflection voltages, both box TCs (as simulated, and with res_xhigh_po's body coefficient
restored), the noise and the TRIM code it predicts for VNOM with CTRIM at its reset code. As the
bench `model` it then runs the whole circuit at that code over temperature, as operating points
from one power-up (the DC route, see the CI section), and prints agree_mv.

| corner | predicted TRIM | inflection simulated / restored | one-trim box simulated / restored | noise at 1 kHz (model) | agree_mv |
|---|---|---|---|---|---|
| tt | 34 | 1.2684 / 1.2420 V | 40.04 / 39.13 ppm/C | 0.691 uV/rtHz | 0.135 |
| ss_cold | 34 | 1.2705 / 1.2443 V | 44.48 / 31.92 ppm/C | 0.705 uV/rtHz | 0.176 |
| ff_hot | 34 | 1.2661 / 1.2390 V | 34.24 / 48.53 ppm/C | 0.662 uV/rtHz | 0.093 |

All from run M's model bench. The one-trim box is the nominal part's with CTRIM at its reset code
and TRIM at the predicted code, from -40 to 125 C. G runs from 4.67 at code 0 to 5.78 at code 63
(27 C, CTRIM 32). The model's noise sits 6 to 7 % below the noise bench's. The restored box, the
silicon estimate of the one-trim mode for a nominal part, is 48.5 ppm/C at worst (ff_hot) and is
held by the row box_restored; tc_box is judged as simulated. VNOM is placed so that the worse of
the two boxes is as low as whole codes allow at every corner (the note Nominal voltage). The
two-reading trim takes the restored box to 3.8 to 4.4 ppm/C (below).

`make trim MEAS=1.2213` is the production picker (`scripts/trim_pick.py`): it books the whole
distance of the one reading at code 32 (27 C, 3.3 V) from the model's law as a scale error of the
PTAT part, which is how offset, resistor-ratio and PNP-ratio errors all act at 27 C, and inverts
the law at nominal tt to the code nearest VNOM. It builds that law with its own block simulations
(about 3 s of CPU) on the schematic core, since the core's C-only extraction changes nothing at
DC, and says that it uses the tt law. For 1.2213 V it prints the VREF it predicts at the code
(`predicted_vref_27c_v = 1.25539`, `predicted_error_27c_pct = 0.0309`) and then `code 51`. One
reading cannot see the box, so the part is binned on level alone: when no code brings the
prediction within 0.5 % of VNOM, the picker prints the prediction at the nearest end, says "part
rejected" and prints no code. A missing, empty, non-numeric or implausible reading stops with a
message and no code. The exit status tells them apart for a test program: 0 for a trimmed part,
2 for a bad reading, 3 for a rejected part. The trim bench takes the same route on each seed: a
reading at code 32, the picker's code from the tt law built in its own run, the error at that code
over 3.0 to 5.5 V, and beside it the brute-force best code, found by walking out from the pick
until VREF − VNOM changes sign.

A trimmed part keeps its amplifier offset, which returns as slope across the temperature range
once the trim has scaled the PTAT part to cancel it at 27 C. The second trim temperature below
takes it out. `make model-seeds` gives the box over seeds for both routes.

## Second trim temperature

The CTAT weight legs of culvref_ctrim give the trim a second knob. With them VREF =
(1 + k)·VEB1 + G·ΔVEB, where TRIM moves G and CTRIM moves k = R1/R3a. R3a (VA to VSS) and R3b (TOP
to VSS, R3b/R3a = R2/R1 = 4, so the branch ratio stays at four) are each six binary-weighted legs
of 0.35 um res_xhigh_po units, 32 units in the LSB leg, each switched to VSS by nfet_g5v0d10v5
switches at its top, so k is linear in the code: 0.000 % at CTRIM 0, 3.985 % at its reset code 32
and 7.847 % at 63, in steps of 0.1226 to 0.1249 % (model, tt, 27 C, run M; the generator's
design value is 0.125 % a step). There is no fixed leg: the range has to reach from the
simulated resistor law, whose parts need k near zero at the low tail, to the restored law, which
is where silicon lies and needs about 4 % more. The switches of bits 4 and 5 are two and four
times shorter than the rest at the same W/L, so that the MSB leg's switch does not eat its step.
`scripts/ctrim_gen.py` writes the netlist with the reason for each size. culvref_ctrim is drawn
in 44,593 um2 (see The drawn leaves), against 38,054 um2 estimated from the kit's rules before
it was drawn and 66,200 um2 for the legs of 0.089 % a step with their fixed leg. With CTRIM at
its reset code the macro is trimmed once, as above, and every row of the specification is judged
that way.

The model simulates culvref_ctrim alone at the core's VA and TOP voltages at every temperature,
once with every switch off and once with each bit on alone, and adds up each code's current from
those seven states (the legs meet only at the held nodes). It then solves the branch equations of
every TRIM and CTRIM pair with the legs drawing their currents through R1 and R2, and prints k,
both boxes at the reset codes, the 27 C minus 125 C difference at the reset codes, and the pair
it predicts for a nominal part:

| corner | reset difference simulated / restored | pair simulated, its box | pair restored, its box |
|---|---|---|---|
| tt | +8.73 / -3.20 mV | TRIM 39, CTRIM 24, 13.9 ppm/C | TRIM 29, CTRIM 41, 4.4 ppm/C |
| ss_cold | +9.44 / -2.12 mV | TRIM 40, CTRIM 22, 15.7 ppm/C | TRIM 30, CTRIM 39, 4.0 ppm/C |
| ff_hot | +7.78 / -4.62 mV | TRIM 38, CTRIM 25, 13.2 ppm/C | TRIM 28, CTRIM 43, 3.8 ppm/C |

All from run M's model bench. A pair where the legs starve Q1 (no branch solution inside the PNP
sweep) is left out of every search; one at CTRIM's reset code stops the model. `make model`
(not part of CI) runs the model bench with the whole circuit also at the predicted pair
(`MODEL_PAIR=1`) and prints agree_pair_mv beside agree_mv: 0.126 mV at tt, 0.164 at ss_cold and
0.087 at ff_hot at the predicted pair, against 0.135, 0.176 and 0.093 at the one-trim code (`make
model` on the clean clone of run M, 3 min 3 s on 3 cores, 8.5 core-minutes).

`make trim MEAS=1.2213 MEAS_HOT=1.2150` takes both readings at the reset codes (27 C and 125 C,
3.3 V). It builds the model's tt law over temperature (about 15 s of CPU) and books the two
readings against it as a PTAT scale error s and a constant error e at the amplifier's input.
Every pair is then predicted as CTAT part + s·PTAT part + (1 + k + G)·e. For each CTRIM the TRIM
that centres the predicted box from -40 to 125 C on VNOM is kept (the middle of its highest and
lowest VREF, not VREF at 27 C, since the curvature pulls both ends below the middle), and the
pair with the smallest box is chosen. The picker prints the prediction for that pair, VREF and
its error at 27 C, the lowest and highest VREF from -40 to 125 C, the box and the worst distance
from VNOM over temperature, and then the codes:

```
predicted_vref_27c_v = 1.25692
predicted_error_27c_pct = 0.1527
predicted_low_v = 1.25377
predicted_high_v = 1.25696
predicted_box_ppm = 15.40
predicted_accuracy_pct = 0.1560
TRIM 43
CTRIM 49
```

The part is binned on the predicted figures of the pair it would program, clamped at both
ranges' ends: a part whose best k lies past an end of CTRIM gets the end code with a note
("note: CTRIM at code 0, the end of its range: ...") and is trimmed when the clamped pair's
prediction still holds 0.5 % at 27 C and 50 ppm/C (`make trim MEAS=1.30 MEAS_HOT=1.29` gives
TRIM 26, CTRIM 0 with a predicted box of 38.7 ppm/C), and rejected when it misses either (`make
trim MEAS=1.2150 MEAS_HOT=1.2213` predicts 64.2 ppm/C at the clamped pair, says "part rejected"
and gives no code, exit status 3). A missing, garbled or implausible reading stops with a message
and no code, exit status 2. So does a difference between the readings outside the span that the
model allows over the corners: -15.9 to +3.3 mV around the tt law's own difference, that is the
table's -13.35 to +0.72 mV around +8.73 mV, widened by 2.55 mV, three times the 0.85 mV sigma of
the difference over 20 seeds of the model at each corner. With the tt law's +8.73 mV the picker
takes -7.17 to +12.03 mV, so `make trim MEAS=1.2213 MEAS_HOT=1.2092` (+12.10 mV) stops with no
code. The amplifier's offset does not cancel in the difference, because it drifts with
temperature and shifts the branch currents.

The span takes in both the simulated and the restored resistors, so the swapped pair of a part
near the restored law (difference about -3 mV) lies inside it and cannot be told from a real one
by its readings; that case stays in the tests as a listed miss (a strict xfail in
`tests/test_trim_pick_pair.py`). The nominal tt part's own readings swapped (`make trim
MEAS=1.24269 MEAS_HOT=1.25130`, -8.61 mV) now lie outside the span and stop with exit status 2.
Production therefore verifies: after programming, one more reading at the programmed codes
(27 C, 3.3 V) is given as `VERIFY=`, and the part is rejected (exit status 3, no code) when it
lies further from the predicted VREF than the model's mismatch seeds allow, 1.2 mV after two
readings and 0.5 mV after one (each the worse resistor law's mean plus four sigma over the 60
seeds of `make model-seeds` on the clean clone of run M, plus the model's worst distance from
the transistors, rounded up; `scripts/trim_pick.py` gives the figures). For the nominal tt part,
`make trim MEAS=1.25130 MEAS_HOT=1.24269 VERIFY=1.25662` (tc2's own reading at TRIM 39, CTRIM 24
in run M) prints `verify_mv = -0.0040` and the codes, while `VERIFY=1.25900` is rejected 2.38 mV
from the prediction. The picker's tests hold a synthetic swapped pair whose bins pass it at
CTRIM 63 and whose verifying reading lies 7.3 mV from the prediction.

The bench `tc2` takes this route on transistors: both readings, the picker's pair from the tt law
built in its own run, the verifying reading at that pair (27 C, 3.3 V) against the picker's
prediction, then VREF from -40 to 125 C at the corner's VDD (box2_ppm and accuracy2_pct, the
worst |VREF − VNOM|/VNOM there) and the 27 C error from 3.0 to 5.5 V (error2_pct). Its rows box2
and error2 are the project's own and run on the nominal part at each corner in CI: signoff takes
no row of one sample. `make tc2-seeds` runs seeds (`TC2_SAMPLES`, 10 by default; `SEED_JOBS`
cores, 2 by default). `make model-seeds` runs the model alone over 20 seeds at tt, ss_cold and
ff_hot (the bench model_seeds of `signoff/culvref.toml` with `--schematic` and `--samples 20`,
`scripts/seed_trim.py`). Each seed's own model stands in for the part, once as simulated and once
with the body coefficient restored, and is trimmed by both routes on the simulated tt law, as
production would trim it. It prints seed_box2_ppm and seed_box2_restored_ppm (rows at most
50 ppm/C) and seed_box1_ppm and seed_box1_restored_ppm (stretch), and writes
`build/model/seeds/<corner>/seedNN/seed_trim.json`. CI runs all four rows on five seeds a corner.

| figure | command, commit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| box2_ppm, nominal part | run M | 13.86 ppm/C | 15.00 | 13.02 |
| error2_pct, accuracy2_pct, nominal part | run M | 0.133, 0.131 % | 0.062, 0.190 | 0.142, 0.141 |
| seed_box2_ppm over 20 seeds | `make model-seeds SEED_JOBS=8` on the clean clone of run M (commit 131faff), 4 min 3 s, 29 core-minutes of user time | 12.8 to 17.8 ppm/C | 13.3 to 19.1 | 12.2 to 16.3 |
| seed_box2_restored_ppm over 20 seeds | the same run | 14.4 to 20.7 ppm/C | 13.4 to 19.5 | 14.7 to 22.2 |
| seed_box1_ppm over 20 seeds | the same run | 18.4 to 74.8 (9 above 50) | 16.4 to 79.2 (10 above) | 18.2 to 63.4 (5 above) |
| seed_box1_restored_ppm over 20 seeds | the same run | 3.4 to 93.8 (5 above 50) | 4.4 to 92.0 (3 above) | 10.7 to 96.9 (8 above) |
| CTRIM picked, simulated law | the same run | 15 to 36 (mean 23.4, sigma 5.79) | 13 to 35 (21.9, 6.00) | 18 to 37 (25.2, 5.28) |
| CTRIM picked, restored law | the same run | 38 to 59 (46.0, 5.62) | 35 to 58 (44.0, 6.10) | 41 to 60 (48.6, 5.25) |
| verify_mv after two readings, both laws | the same run | -0.450 to +0.659 mV over all 120 trims | | |

The one-trim route leaves each seed's offset as slope: 24 of the 60 seeds lie above 50 ppm/C as
simulated and 16 with the body coefficient restored, which is on `signoff/pending` as
model_seed_box. The two-reading route holds every seed within 22.2 ppm/C on both laws. The
picker's CTRIM on the restored law reaches code 60 among the 60 seeds, and its mean plus three
sigma lies at 62.9, 62.3 and 64.4, past the code 61 aimed at; the restored seeds' own best CTRIM
(by their own law) lies at 58.2, 57.8 and 59.4 there, since the picker reads a restored part on
the simulated law. A part past code 63 is clamped and binned on the clamped pair. This is on
`signoff/pending` as ctrim_range, with the reason the step was not widened further: every
0.1 % of reset k moves VNOM, and VREF at the reset codes with it, by about 1.25 mV, and
vref_typical keeps 8.7 mV to its 1.26 V limit in run M.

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

## The drawn leaves

Four leaves are drawn: culvref_core, culvref_ctrim, culvref_bias and culvref_startup, each by a
short Magic script in `layout/` with devices from the kit's Magic generators and wires painted
from coordinates that the script computes from the unit pitches, through drawing helpers that
the scripts share (`layout/draw.tcl`). The scripts of culvref_ctrim,
culvref_bias and culvref_startup prefix their generated device cells with the leaf's name, so
that no two leaves share a cell name when the macro is assembled; the core's keep the
generator's names, which none of the others use. Each leaf has its own sign-off configuration of kind analog (`signoff/<leaf>.toml`)
with Magic DRC, the KLayout deck, netgen LVS, C extraction and one row on the block alone, and
every whole-circuit bench of `signoff/culvref.toml` simulates the four extractions. The
amplifier, the level shifters and the trim decoder are still simulated from their schematics with
estimated wire loads; the drawn leaves' schematics carry none.

| leaf | area | Magic DRC and KLayout deck | netgen LVS | wiring capacitance | row on the block alone | run |
|---|---|---|---|---|---|---|
| culvref_core | 36,565 um2 | 0 errors | match, 194 devices, 21 ports | 1044.3 fF | core_balance 0.90 % at ff_hot (0.29 tt, 0.18 ss_cold), at most 4 % | R |
| culvref_ctrim | 44,593 um2 | 0 errors | match, 52 devices, 9 ports (the merged extraction) | 452.6 fF | ctrim_ratio 0.019 % at ff_hot (0.017 tt, 0.018 ss_cold), at most 0.5 % | R |
| culvref_bias | 9,399 um2 | 0 errors | match, 16 devices, 5 ports | 431.1 fF | amp_bias_current 0.673 uA at ss_cold (1.036 tt, 1.756 ff_hot), 0.6 to 2.0 uA | R |
| culvref_startup | 1,183 um2 | 0 errors | match, 17 devices, 5 ports | 151.7 fF | startup_release 1.103 V at ss_cold (1.038 tt, 0.985 ff_hot), 0.9 to 1.15 V | R |

The layout fault `bias_dummy_floating` is caught by LVS of culvref_bias, and
`e2_ring_side_missing` by LVS of culvref_core (run R). `make layout` runs every script, writes
culvref_ctrim's merged extraction and runs signoff's drawn checks on each leaf; `make layout-png`
redraws the pictures from the GDS with KLayout's Python module (`scripts/layout_png.py`).

### culvref_core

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

The core is 125.4 x 291.6 um, against 25,981 um2 with Q1 and Q2 at equal currents (run E). Its
bench sweeps VREF from 1.15 to 1.36 V, about 8 % each side of VNOM, since every point of its dc
sweep takes gmin stepping under the sign-off options.

### culvref_ctrim

![culvref_ctrim layout](doc/culvref_ctrim_layout.png)

`layout/culvref_ctrim.tcl` draws the CTAT weight legs as one field of 325 strips of 0.35 um
res_xhigh_po, every strip one R3a unit long (131.3 um) at 0.83 um pitch. An R3b unit is four
strips in series, so the field runs in groups of five strips, B B A B B, each group one R3a unit
and one R3b unit, and the ratio of the two sides tracks across the field with their heads
matched as well (4 x 131.3 = 525.2 um against the schematic's 525.0, inside netgen's 1 %). The
63 groups between the dummies take the legs in the order bit 0, 2, 4, 5, 3, 1, the short legs in the
middle, where every leg starts, and each leg runs outward as a serpentine of strips joined on
metal1 between neighbours and on metal2 otherwise. A dummy group at each end has every head tied
to the ring. The 30 switches stand on their side in one row above the middle of the field, one
zone a leg, each with the schematic's W/L, so that the four R3a switches of a leg match the R3b
switch junction for junction. The gate lines C0 to C5 run under the row and VA and TOP over it,
0.2 um wide and 1.5 um apart, so that VA and TOP cross no gate line. A substrate tap ring on VSS
encloses the block, and every port is labelled on metal2.

The drawn block is 44,593 um2 against the generator's estimate of 38,054 um2 (1.17 times): the
switch band with its tap row, gate, VA and TOP lines spans the field's 270 um although the
switches take 71 um of it, which leaves most of that band empty. The legs are
contiguous, not in common centroid, so a gradient across the field skews the binary weights;
ctrim_weight reads the weights on the whole circuit but without mismatch or gradient.

Every whole-circuit bench simulates culvref_ctrim from the project's own extraction
(`scripts/ctrim_extract.py`, `build/layout/culvref_ctrim.merged.spice`): Magic extracts the GDS
with capacitance only, and the script walks each leg from its switch to VSS and writes it as
the schematic's two parts, the unit at the switch and one device of the rest with the summed
length. A capacitance on a node inside the rest goes onto the node between the two parts, and
one inside an R3b unit at the switch onto the switch node, the conservative places for the loop;
a coupling between two nodes merged into one goes to VSS from that node. The file keeps all of
Magic's 452.6 fF, VA carries 12.4 fF and TOP 9.4 fF, each switch node 6.1 to 8.3 fF, and the
node between the parts 2.2 to 77.5 fF on R3a and 4.8 to 130.7 fF on R3b (bits 4 to 0). It
matches the schematic in signoff's LVS (52 devices), and its two-part legs keep the node count
of the schematic, where 315 strips would slow every deck. The ratio row reads 0.017 to 0.019 %
on it against 0.0001 % on the schematic, because the merged R3b unit has one pair of heads
where the drawn one has four; the strips themselves are equal.

### culvref_bias

![culvref_bias layout](doc/culvref_bias_layout.png)

`layout/culvref_bias.tcl` draws the 1:4 pair and the amplifier's sink in one row in common
centroid: a dummy, half of XMNO, XMN2A, XMN2B, XMN1, XMN2C, XMN2D, the other half of XMNO and a
dummy, so that XMN1, the XMN2 group and XMNO share one centroid. The NMOS cascodes stand as
XMNC1, XMNC2, XMNC2, XMNC1 with XMNOC as two fingers beside them and dummies at both ends; the
PMOS mirror and its cascodes are each drawn A B B A with end dummies in one n-well inside a VDD
tap ring; RN (six 7.5 um units), RDEG and RP (six units) lie in one resistor field between two
dummies. A substrate tap ring on VSS encloses the NMOS rows and the field. The extraction puts
59 fF on NCAS, 50 fF on PCAS and 27 fF on NDEG, against the 3, 2 and 1 fF that the schematic had
estimated, and the row reads within 0.8 % of the schematic (1.032, 0.675 and 1.743 uA).

The row amp_bias_current holds IBAMP into a PMOS diode at the corner's supply to 0.6 to 2.0 uA:
below 0.6 uA the amplifier's local loop through Cc nears 50 degrees at ss_cold (51 degrees at
0.55 uA on the amplifier alone at -40 C), and 2.0 uA is 15 % above ff_hot's 1.76 uA, past which
the loop has not been read. The bench fails when the bias lines or the mirror current show the
zero-current state.

### culvref_startup

![culvref_startup layout](doc/culvref_startup_layout.png)

`layout/culvref_startup.tcl` draws the ten L = 20 um units of the leak chain as a serpentine
stack on a 1.6 um pitch with XMPC above it in one n-well and VDD tap ring, the 5 x 5 um kick
capacitor above XMSN, XMSN and XMVF as two fingers each, XMKI, XMDA and XMDB, all inside a
substrate tap ring on VSS.

The row startup_release holds the VREF at which the start-up lets go to 0.9 to 1.15 V: the
bench powers the drawn block up with culvref_bias's schematic as a fixture and VREF held at 0 V,
then raises VREF at 5 mV/us, and the figure is the highest VREF at which the follower's current
into VREF or the kick's current into BIASP is still above a tenth of the bias current. At 0.9 V
the core already puts VA 41 to 46 mV above VS at the three corners, so the amplifier carries
VREF up by itself, and 1.15 V is 50 mV under the lowest VREF the loop regulates at (about 1.20 V
at code 0). The bench fails when the bias is not running or VREF does not reach the top of the
sweep.

## Getting started

On a fresh machine with the tools below, from the project's root:

```
make sim CORNER=ss TEMP=-40 VDD=3.0
make test
```

The first runs the whole-circuit decks at one point (defaults tt, 27 C, 3.3 V). The second is the
test command of CI: it builds the trim, core and CTRIM netlists, every drawn leaf's GDS and culvref_ctrim's merged extraction, runs the Python tests, then
`signoff run` whole on every configuration in `signoff/`, then prints `signoff/pending`. Both make
a virtual environment under `build/venv` with the packages of `requirements.txt` when it is
missing, so neither needs a system-wide pip. `.ci/run` installs what is missing, builds from
source and runs `make test`.

The other targets run on their own from a clean clone as well: `make layout`, `make model` (the
model bench at the three corners on three cores, about 3 minutes), `make model-seeds` (4 min on 8
cores with `SEED_JOBS=8`), `make trim MEAS=1.2213` (a code for one reading, in seconds) and
`make trim MEAS=1.2213 MEAS_HOT=1.2150` (TRIM and CTRIM for two readings, in about 15 s; add
`VERIFY=` with the reading at the programmed codes). `make datasheet` reads the sign-off runs that `make test` leaves in
`build/signoff/` and the seed run of `make model-seeds`, so it comes after both. `make layout`
empties each leaf's `build/signoff/<leaf>` folder, so run `signoff run signoff/<leaf>.toml` again on
every drawn leaf before `make datasheet` if it ran after `make test`. On run S's clone, `make layout`
on a clean clone took 42 s, `make model-seeds SEED_JOBS=8` 4 min 7 s, and the datasheet was made
from both:

```
make test
make model-seeds
make datasheet LABEL="run X, what it was"
```

## CI

Every figure of VREF against code, temperature and supply (the trim, tc, tc2, ctrim and model
benches) is taken by the DC route of `scripts/bench_common.py`: the run powers the whole circuit
up once, a 50 us transient at the reset codes, 27 C and 3.3 V (the ctrim bench at the corner's
VDD), and takes every point as its own operating point, started from nodesets on every node of
that power-up, with the trim decoder's and level shifters' nodes taken from an op of those two
blocks alone at the point's codes. Newton iteration comes first (`optran`; signoff's options
hold noopiter), at a reltol of 1e-6. Every point is checked as the regulating one (VA against
VS, VREF within 10 % of VNOM) and by its select lines (every HI, LO and C line at the rail that
its code asks), and a point whose log shows gmin or source stepping, or that fails a check, is
taken again from a power-up of its own: the -40 C point of every tc, tc2 and model run, and at
ff_hot the -25 C point of tc2 too. The run's first point is also read from the power-up's last
0.5 us, and the difference is the figure of the rows trim_dc_tran, tc_dc_tran, tc2_dc_tran,
ctrim_dc_tran and model_dc_tran, at most 0.1 mV (7.0e-6 mV at worst in run M). A dc sweep is not
the route: continued from a power-up it once jumped to another state inside the plausible band
(the design review, E2). The tc bench trims by the picker and the short walk, as the trim bench
does, and checks that VREF rises with every one of the 64 codes by ops at every code. The
transient decks use the KLU solver, except the loop, psrr and noise benches (the design
failure KLU in the AC analyses of the loop bench), and the vref deck reads VREF and the supply
current from its 60 us power-up.

The cost, each `.ci/run` on a clean clone with an empty HOME, on this machine's 8 cores with
nothing else running, on 2026-12-26, from `/usr/bin/time -v`:

| run | commit | what changed | wall time | CPU time | of run K | signoff's rows / faults |
|---|---|---|---|---|---|---|
| K | 13513a2 | the commit before this change | 37 min 44 s | 256.3 core-minutes (15230 s user, 151 s system) | 1 | 1968 s / 180 s |
| L | 00def9d | the DC route in trim, tc, tc2 and model, the 60 us vref deck, KLU, the new CTRIM legs, VNOM and picker | 24 min 14 s | 139.4 (8161 s user, 205 s system) | 0.54 | 1027 s / 247 s |
| M | 131faff | the ctrim bench on the DC route, the core bench's sweep cut to 1.15 to 1.36 V, the longest loop run first | 17 min 18 s | 113.9 (6632 s user, 202 s system) | 0.44 | 830 s / 47 s |
| N | 4ddbdb3 | the verifying spreads of the picker, and documents; the same simulations as run M, every figure equal | 19 min 19 s | 127.0 (7407 s user, 211 s system) | 0.50 | 960 s / 72 s |
| O | 6a1464c | shared helpers in the pickers and tests after a review of the change; the same simulations, every figure equal | 16 min 3 s | 106.4 (6197 s user, 186 s system) | 0.42 | 775 s / 74 s |
| P | 69fc6fd | documents only, the commit before the three leaves were drawn; the same simulations as run M, every figure equal | 18 min 7 s | 116.2 (6767 s user, 202 s system) | 0.45 | 873 s / 72 s |
| Q | c2f199d | culvref_ctrim, culvref_bias and culvref_startup drawn, with their sign-offs | failed after 2 min 28 s: the Makefile named the leaves after the build rule that lists them, so a clean clone built no GDS | | | |
| R | 7ebd692 | the Makefile mended, and the datasheet's section on the drawn leaves | 18 min 38 s | 123.6 (7216 s user, 202 s system) | 0.48 | 907 s / 70 s |
| P2 | 69fc6fd | run P again, right after run R | 16 min 32 s | 110.4 (6433 s user, 190 s system) | 0.43 | 807 s / 63 s |
| S | c9c4271 | the layout scripts' shared helpers (every GDS unchanged) and documents; the same simulations as run R, every figure equal | 16 min 49 s | 110.5 (6449 s user, 183 s system) | 0.43 | 807 s / 66 s |
| V0 | 131faff | run M's commit again, with run V right after it | 18 min 19 s | 120.8 (7057 s user, 191 s system) | 0.47 | |
| V | 5d687a2 | a review of the change since 131faff (no simulation changed); every figure equal to run S | 20 min 7 s | 130.3 (7613 s user, 204 s system) | 0.51 | |

The aim was at most half of run K's CPU time and at most 15 minutes of wall time on 8 cores. Runs
M, N and O, the same simulations, meet the first (0.44, 0.50 and 0.42 of run K, so by only 1 % in
run N) and miss the second, by 2 min 18 s, 4 min 19 s and 1 min 3 s: the rows kept about 7.7 cores busy on average, so
the wall time follows the CPU time, and 15 minutes needs about 15 % less. The CPU time of the
same work varies by about 10 % from run to run on this machine (the trim bench's own count read
43.4 core-minutes in run M and 35.9 in run N, tc 6.8 and 8.3). During the first minute of run N
the drawn core's sign-off and the datasheet ran once on another clone (about 1.5 core-minutes,
outside run N's count). This is on `signoff/pending` as ci_time with both attempts. On a 2-core
machine run N's work, the slowest of the three, would take about 64 minutes (the CPU time over two
cores; not run there), inside CI's 120-minute stop. Nothing else ran on the machine during run O.

Where run M's time goes: the trim bench's 60 runs took 43.4 core-minutes by their own count
(36.0 in run L on the same simulations, so that count varies by a fifth between runs), most of
it in their power-ups (26 to 40 s each); tc 6.8, tc2 6.0 and ctrim 1.7 by their own counts; the
loop bench's seven runs, five power-ups each, about 16 by their wall times; the vref deck's 23
runs (three corners and 20 seeds) about 8, the model's 15 seeds about 7 and the model bench
about 5, by theirs. Against run K, the trim bench went from 91.4 to 43.4 core-minutes, tc from
40.1 to 6.8 and tc2 from 24.0 to 6.0 (their own counts), and signoff's faults from 180 s (run K)
and 247 s (run L), where the ctrim deck ran two corners after each other, to 47 s. Run L's tc2 at ff_hot, 192.6 s of CPU, is the longest
single run of the DC route, with two of its temperatures taken again by transient.

The three drawn leaves make every whole-circuit deck a little dearer: the extractions add 124
circuit equations to the schematics' 3,779 to 3,784 (3.3 %) and 28 devices to culvref_bias (its
fingers and resistor units), while the number of iterations stays about the same. ngspice's
counts on the nominal vref run at tt read 3,908 equations against 3,784, 2,600 iterations
against 2,744 and 797 time points against 819; on the first power-up of the trim bench (tt, seed
1), 3,903 against 3,779 equations, 3,551 against 3,579 iterations and 15.4 against 14.4 s of
analysis time. The time of the vref deck was measured in one sitting on the main checkout
against run P's clone (the schematics with their estimated wire loads): its 21 runs at tt (the
nominal part and 20 seeds), with both checkouts running at once on four cores each, took 426.9
against 400.0, 458.0 against 446.4 and 532.1 against 514.8 s of user CPU in three rounds, 4.2 %
more on the sum, inside the 5 % allowed; its nominal run alone, four times each in turn on one
core, took 70.4 against 73.0 s. Single runs of the same deck vary by up to 40 % here (15 to 22 s
for the nominal run), so only the sums count. By their own counts the trim bench's 60 runs took
36.8 core-minutes in run R and 35.4 in run S against 35.4 in run P2, tc 7.8 and 6.6 against 6.8,
tc2 6.3 and 5.4 against 5.9, and ctrim 1.9 and 1.7 against 1.6. CI as a whole took 110.5
core-minutes in run S against 110.4 in run P2, run after run,
so the drawn leaves cost it 0.1 % there, inside the 10 % allowed (the only other work on the machine in either run was a few seconds of layout builds and checks during run P2). Run R, the same simulations as
run S, took 123.6 and run P 116.2: runs M to P2 of one set of simulations spread from 106.4 to
127.0 core-minutes, and the leaves were being drawn on the machine during the last ten minutes
of run P. Runs V0 and V, one after the
other later the same day, read 120.8 core-minutes at commit 131faff (before the changes to the
CTRIM range, the picker and the drawn leaves) and 130.3 at commit 5d687a2, 7.9 % more; the
machine ran slower then, as run V0's 120.8 against run M's 113.9 on the same commit shows. On a
2-core machine of this speed the work would take 55 to 65 minutes, and on a 2-core machine at
half this speed 110 to 130 minutes, at or past CI's 120-minute stop (neither was run; on
`signoff/pending` as ci_time).

`make sim`, the README's first command, spreads its six decks over the machine's cores
(`scripts/sim_point.py`, one ngspice thread a deck).

## Make targets

| target | does |
|---|---|
| `make build` | `gmid`, the trim, core and CTRIM netlists under `build/`, `nominal`, the GDS of every drawn leaf in `build/layout/`, and culvref_ctrim's merged extraction `build/layout/culvref_ctrim.merged.spice` |
| `make sim CORNER=ss TEMP=-40 VDD=3.0` | the whole-circuit decks at one process corner, temperature and supply, through `signoff sim`, one deck a core, with the drawn leaves extracted as in sign-off; a corner the kit lacks or a point outside -40 to 125 C or 3.0 to 5.5 V stops with what is allowed |
| `make gmid` | gm/ID, ID/W and intrinsic gain tables of the kit's MOS devices in `build/gmid/` from ngspice sweeps; `python3 scripts/gmid.py --lookup pfet_g5v0d10v5 4 15` reads one point |
| `make nominal` | the inflection voltages of both PNP sizes and the nominal voltage (see `doc/nominal_voltage.rst`) |
| `make trim-netlist` | synthesises `rtl/culvref_trim.sv` with Yosys onto sky130_fd_sc_hd and writes `spice/culvref_trim.spice` |
| `make core-netlist` | writes `spice/culvref_core.spice` from `scripts/core_gen.py` |
| `make ctrim-netlist` | writes `spice/culvref_ctrim.spice` from `scripts/ctrim_gen.py` |
| `make layout` | draws every leaf (`layout/<leaf>.tcl` in Magic, for culvref_core, culvref_ctrim, culvref_bias and culvref_startup), writes culvref_ctrim's merged extraction (`scripts/ctrim_extract.py`), and runs `signoff run signoff/<leaf>.toml --only drawn` on each: Magic DRC, the KLayout deck, netgen LVS and C extraction |
| `make layout-png` | `doc/<leaf>_layout.png` of every drawn leaf from its GDS, with KLayout's Python module (`$PYTHON_EXE`) |
| `make test` | the Python tests and `signoff run` on every configuration |
| `make model` | the bench `model` at tt, ss_cold and ff_hot through `signoff sim`: block simulations, the model's figures, agree_mv at the predicted TRIM code and agree_pair_mv at the predicted TRIM and CTRIM pair; constants in `build/model/<corner>/` |
| `make model-seeds` | the bench `model_seeds` over 20 mismatch seeds at tt, ss_cold and ff_hot on the schematic core, each seed as simulated and with the body coefficient restored, trimmed by both routes on the tt law, into `build/model/seeds/`; `SEED_JOBS=8` runs it on 8 cores (2 by default) |
| `make tc2-seeds` | the bench tc2 at the three corners over `TC2_SAMPLES` seeds (10) into `build/signoff/tc2_seeds`, on `SEED_JOBS` cores (2) |
| `make trim MEAS=1.2213` | the code for one reading of VREF at code 32, 27 C and 3.3 V, from the model's tt law, with the VREF it predicts there; exit status 2 for a bad reading, 3 for a rejected part |
| `make trim MEAS=1.2213 MEAS_HOT=1.2150` | TRIM and CTRIM for two readings at the reset codes, 27 C and 125 C, 3.3 V, from the model's tt law over temperature, with the predicted VREF at 27 C and box from -40 to 125 C; the same exit statuses |
| `make trim ... VERIFY=1.2566` | the same, and rejects the part when the reading at the programmed codes (27 C, 3.3 V) lies further from the prediction than the model's seeds allow |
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
bit's step at VREF, set alone, to within half an LSB of its binary weight (`scripts/ctrim_weights.py`,
operating points from one power-up). box2 and error2 hold the two-reading trim on transistors
(bench tc2) to 50 ppm/C and 0.5 %, and seed_box2 and seed_box2_restored the model's seeds after
it to 50 ppm/C on both resistor laws, with seed_box1 and seed_box1_restored (stretch) beside them
for the one trim. box_restored holds the nominal part's one-trim box with the body coefficient
restored, from the model, to 50 ppm/C. The five dc_tran rows hold each DC route's operating
point to its power-up transient within 0.1 mV. The trim, tc, tc2, ctrim, model and model_seeds
benches are command benches that simulate the cells through signoff's header and netlist; logic and flow are
command benches with no corner. Its `[[cell]]` entries give the GDS of culvref_core, culvref_ctrim, culvref_bias and
culvref_startup with `parasitics = "c"`, so every whole-circuit bench, tc and loop among them,
simulates the extracted leaves; culvref_ctrim's entry also names the project's merged extraction
(`extracted`), which signoff holds to the schematic by LVS and to at least half of Magic's
capacitance. Each drawn leaf has its own configuration of kind analog with its drawn checks and
one row on the block alone (see The drawn leaves). `signoff/culvref_core.toml` includes the
locked limits of the drawn core; its bench `core` (`benches/core.sp`) sweeps a source at VREF with
the reset code on HI4 and LO0 through 10 kOhm and VA and VS loaded by 1 pF MIM capacitors for the
amplifier's inputs, and prints the balance voltage's error against VNOM. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on `signoff/pending`; it is not a sign-off.

Six planted faults are run by signoff, each a patch to a copy:

| fault | slip | caught by |
|---|---|---|
| `amplifier_inputs_swapped` | the amplifier's inputs swapped at the top level | vref_typical |
| `input_pair_unit_missing` | one unit left out of the amplifier's INN input device, which the model reads as 16 mV of offset | vref_typical |
| `trim_reset_code_hex` | the reset code written as 6'h32, so reset selects code 50 | logic_bench |
| `ctrim_bus_reversed` | CTRIM's bus reversed where it enters culvref_ctrim at the top level, which moves k at the reset code from 4.0 % to 0.125 %, about 27 mV at VREF | ctrim_weight (31.0 to 31.5 LSB) |
| `e2_ring_side_missing` | one side of the E2 ring through the Q2 emitters left undrawn in the layout script | LVS of culvref_core |
| `bias_dummy_floating` | the gate of one end dummy of culvref_bias's 1:4 pair left off its VSS strap in the layout script | LVS of culvref_bias |

## Files

| path | contents |
|---|---|
| `spice/` | one subcircuit a block: culvref_shift, culvref_amp, culvref_bias and culvref_startup written by hand, culvref_core typed out by `scripts/core_gen.py` and culvref_ctrim by `scripts/ctrim_gen.py` (which hold their sizes), culvref_trim generated from the RTL, and the top level culvref |
| `rtl/culvref_trim.sv` | trim decoder |
| `flow/` | the OpenROAD flow's configuration, constraints and pin order for culvref_trim |
| `layout/` | one Magic layout script a drawn leaf (culvref_core, culvref_ctrim, culvref_bias, culvref_startup) and the drawing helpers they share (`draw.tcl`) |
| `benches/` | whole-circuit decks (vref, which also serves idd, psrr, loop, startup, noise, sequencing, bias_startup, line), the reset-code harness and power-up nodesets they share, each drawn leaf's bench on the block alone (core, ctrim_ratio, bias_sink, startup_release) and the nominal voltage; `benches/block/` holds the block benches, `benches/logic/` the trim decoder's testbench, `benches/model/` the model's seed run and its run at the predicted pair |
| `scripts/` | gm/ID tables, inflection voltages, the model, the trim picker, trim search, tc and tc2 and the CTRIM bit weights with their shared DC route (`bench_common.py`), the model's seed trim, netlist generators, culvref_ctrim's merged extraction, `make sim`, the logic bench and flow runners, the offset breakdown, the layout picture, the datasheet |
| `signoff/` | the whole circuit's sign-off configuration, one configuration a drawn leaf, locked limits, pending list |
| `tests/` | Python tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | nominal voltage, design review, design failures, crossings of supply and temperature, the generated datasheet with its plots, and a layout picture of each drawn leaf |

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every simulation (one thread a run) |
| SKY130 PDK (sky130A) at `$PDK_ROOT` | device models, sky130_fd_sc_hd cells and Liberty |
| Yosys with `read_slang` | synthesis of the trim decoder |
| Icarus Verilog 13 | the trim decoder's testbench |
| OpenROAD-flow-scripts at `$FLOW_HOME`, OpenROAD | the trim decoder's flow on sky130hd |
| Magic | the leaves' layout scripts and culvref_ctrim's merged extraction; signoff also runs its DRC and extraction |
| netgen, KLayout | used by signoff for LVS and the DRC deck; KLayout's Python module draws the layout picture |
| Python 3.11 with NumPy and pytest | scripts and tests |
| GNU make, patch | build; signoff applies fault patches |
| signoff | the project's sign-off: runs every bench at the corners and holds each figure to its limit |

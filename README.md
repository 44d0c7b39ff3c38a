# petal-fold

petal-fold contains cssar, a passive compressed-sensing SAR channel for IHP SG13G2. It is hard IP
for an industrial condition-monitoring chip. The channel takes eight strobed differential samples
x_k, each with a coefficient A_k of +1 or -1 from the digital core, and returns one 10-bit code of
their signed sum:

    code = round(512 + 448 s / VREF),   s = (1/8) sum_k A_k x_k

The eight samples are held on eight equal groups of a split capacitor DAC, summed by charge
redistribution and converted by the same array. No amplifier sits in the signal path, and nothing
is trimmed. Full scale is +-1.0 V differential around a 0.50 V common mode, VREF is 1.0 V and the
clock is 2 MHz.

## Block diagram

```
inp ─┐ cs_sign_selector  busp  8 x cs_sample_switch ──► cs_unit_array (P half) ── topp ─┐
inn ─┘ (pos, neg)        busn  8 x cs_sample_switch ──► cs_unit_array (N half) ── topn ─┤
                    14 x cs_level_shifter ─► 62 x cs_plate_driver (VREF / GND / off)    ├─► cs_comparator ─┐
                                  cs_top_reset (VCM, P-N short, bridges)                │                  │
                                  cs_hold_rails (vpos, vneg) ── clk                     │                  │
clk, rst_n, sample, coef ────────────────────────► cs_ctrl (SystemVerilog, d_cosim) ◄──┴──────────────────┘
code[9:0], valid, busy, slot[2:0], overrun ◄─────────┘
```

| Block | File | Count |
|---|---|---|
| Sign selector, four bootstrapped switches | `ip/cs_sign_selector.spice` | 1 |
| Bootstrapped group sampling switch | `ip/cs_sample_switch.spice` | 16 |
| Unit capacitor array, 79 cap_cmim | `ip/cs_unit_array.spice` | 2 |
| Level shifter to the hold rails | `ip/cs_level_shifter.spice` | 14 |
| Bottom-plate driver | `ip/cs_plate_driver.spice` | 62 |
| Top-plate reset and VCM | `ip/cs_top_reset.spice` | 1 |
| StrongARM comparator | `ip/cs_comparator.spice` | 1 |
| Hold rails vneg and vpos | `ip/cs_hold_rails.spice` | 1 |
| Analog core, all of the above | `ip/cs_core.spice` | 1 |
| Channel with the logic through d_cosim | `ip/cs_channel.spice` | 1 |
| Control logic | `rtl/cs_ctrl.sv`, `rtl/cs_ctrl_cosim.sv` | 1 |

## Results

Every figure below is from the schematic netlists: the unit array is not drawn yet. "Pre-run"
means `signoff sim signoff/cssar.toml BENCH --corner CORNER` on the committed netlists, and "CI"
means the `signoff run` of `.ci/run`. `signoff/pending` lists every row that is not met.

| Row | Limit | Figure | Corner | Run | State |
|---|---|---|---|---|---|
| code_typical | 2 LSB | 2.0 LSB (part 1: 244, 958, 512, 572, 423; part 2: 780, 66, 568, 527, 342) | tt | pre-run code | met |
| code_corners | 3 LSB | 3.0 LSB at ff_hot (957 and 67 at full scale); 2.0 LSB at ss_cold, the same codes as tt | tt, ss_cold, ff_hot | pre-run code | met |
| droop | 1.5 LSB | not measured, the run stops at 9.0 us; 1.15 LSB with stand-in rails | ff_hot | pre-run droop, dev deck | pending |
| group_weight | 0.3 % | 0.0009 % with nominal matching; of the mismatch samples, sample 11 gave 0.075 % and most others stop early in ngspice | tt | pre-run weight, CI | pending |
| supply_ripple | 1 LSB | 0 LSB at tt; the ss_cold run stops at 27.5 us | tt, ss_cold | pre-run ripple | pending |
| power | 1 uW | 0.20 uW from VDD (2.85 uW from VREF) | tt | pre-run power | met |
| startup | 100 us | 5.08 to 5.25 us | tt, ss_cold, ff_hot | pre-run startup | met |
| startup_vneg | 30 mV | 6.9 to 29.6 mV | tt, ss_cold, ff_hot | pre-run startup | met |
| startup_vpos | 30 mV | 3.6 to 27.6 mV | tt, ss_cold, ff_hot | pre-run startup | met |
| comparator offset | mean within 1 mV, sigma 1.95 mV | mean -0.08 mV, sigma 1.27 mV (0.65 LSB) | tt, 30 samples | comparator bench, 30 fixed seeds, run outside signoff | expected met |
| model_agreement, logic and flow rows | | not built | | | pending |

The CI run repeated the code figures above exactly at tt and ff_hot. No whole CI run has completed
yet. From the measured run times it takes about 80 minutes on 8 cores (`doc/cpu_budget.rst`).

The full-scale codes are 2 LSB short at tt and 3 LSB short at ff_hot, a gain about 0.45 % low
whose cause is open (`doc/design_notes.rst`). The hold rails draw about 3 uW from VREF, which the
power row leaves out.

## Running it

You need ngspice with d_cosim, Icarus Verilog, Tcl 8.6, the IHP SG13G2 PDK under `PDK_ROOT`
and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
`signoff/pending`.

Run the main job, the code bench at the typical corner (part 1, or `PART=2`). It prints each
window's code against its ideal:

    make code CORNER=tt PART=1

Run the tests of the Tcl package, the post scripts and the generated stimuli:

    make test

CI (`.ci/run`) builds everything, runs the tests, prints `signoff/pending` and then runs
`signoff run` on each configuration in `signoff/`.

## Documents

- `doc/datasheet.rst`: ports, timing and the figures of the channel.
- `doc/design_review.rst`: the faults found in the plan and how the design covers them.
- `doc/design_notes.rst`: every design failure met, with its cause and fix.
- `doc/cpu_budget.rst`: measured simulation time of each bench.

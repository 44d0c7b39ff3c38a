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
     8 x cs_level_shifter, 20 x cs_bit_buffer ─► 48 x cs_plate_driver (level / off)    ├─► cs_comparator ─┐
                                  cs_top_reset (VCM, P-N short, bridges)                │                  │
                 cs_hold_rails (vpos, vneg) ── rail_clk, rail_rst (shifted)             │                  │
clk, rst_n, sample, coef ────────────────────────► cs_ctrl (SystemVerilog, d_cosim) ◄──┴──────────────────┘
code[9:0], valid, busy, slot[2:0], overrun ◄─────────┘
```

| Block | File | Count |
|---|---|---|
| Sign selector, four bootstrapped switches, their gates held at ground in reset | `ip/cs_sign_selector.spice` | 1 |
| Bootstrapped group sampling switch | `ip/cs_sample_switch.spice` | 16 |
| Unit capacitor array, 79 cap_cmim | `ip/cs_unit_array.spice` | 2 |
| Level shifter of the group off controls and of the rail reset | `ip/cs_level_shifter.spice` | 9 |
| Bit buffer, drives a level line or a node that never holds | `ip/cs_bit_buffer.spice` | 20 |
| Group switch from a held node to its level line | `ip/cs_plate_driver.spice` | 48 |
| Top-plate reset and VCM | `ip/cs_top_reset.spice` | 1 |
| StrongARM comparator | `ip/cs_comparator.spice` | 1 |
| Hold rails vneg and vpos, vneg held at ground in reset | `ip/cs_hold_rails.spice` | 1 |
| Array side: arrays, sampling and group switches, shifters, buffers, top reset | `ip/cs_dac.spice` | 1 |
| Analog core, all of the above | `ip/cs_core.spice` | 1 |
| Channel with the logic through d_cosim | `ip/cs_channel.spice` | 1 |
| Control logic | `rtl/cs_ctrl.sv`, `rtl/cs_ctrl_cosim.sv` | 1 |

## Results

Every figure below is from the schematic netlists: the unit array is not drawn yet. "Pre-run"
means `signoff sim signoff/cssar.toml BENCH --corner CORNER` on the committed netlists (the
ss_cold code, ripple and power runs used the same netlists through a scratch copy of the
configuration), and "CI" means the `signoff run` of `.ci/run`. `signoff/pending` lists every row
that is not met. The margin is the limit less the worst figure.

| Row | Limit | Figure | Margin | Corner | Run | State |
|---|---|---|---|---|---|---|
| code_typical | 2 LSB | 2.0 LSB (part 1, 958 for 960), 1.2 LSB (part 2) | 0 | tt | pre-run code, CI | met |
| code_corners | 3 LSB | 2.0 and 2.2 LSB at ff_hot, 1.0 and 1.2 LSB at ss_cold | 0.8 LSB | tt, ss_cold, ff_hot | pre-run code, CI | met |
| powerup_code | 3 LSB | 2.0 LSB (958 for 960, 66 for 64) after a 100 us supply ramp in reset | 1.0 LSB | ff_hot | pre-run powerup | met |
| droop | 1.5 LSB | 0.70 LSB | 0.80 LSB | ff_hot | pre-run droop, CI | met |
| droop_stretch | 1.0 LSB | 0.70 LSB | 0.30 LSB | ff_hot | pre-run droop | met |
| group_weight | 0.3 % | no figure: 26 of 30 samples stop early; the 4 that end give at most 0.107 % | | tt, 30 samples | CI | pending |
| supply_ripple | 1 LSB | 0 LSB, ripple edges on the clock's falling edges | 1 LSB, for that phase alone | tt, ss_cold | pre-run ripple | met |
| power | 1 uW | 0.33 uW from VDD | 0.67 uW | tt | pre-run power | met |
| power_vref | 0.1 uW | 2.74 uW from VREF (the divider rails) | | tt | pre-run power | pending |
| gain_error | 0.045 % | -0.034 % | 0.011 % | tt | pre-run gain | met |
| hold_leakage | 1.5 LSB | 0.95 LSB | 0.55 LSB | ff_hot | pre-run leakage | met |
| switch_gate_channel | 1.65 V | 1.91 V at the selector's link | | ff_hot | pre-run switch | pending |
| switch_oxide | 1.65 V | 2.21 V gate to body | | ff_hot | pre-run switch | pending |
| startup | 100 us | 5.08 to 5.25 us | 95 us | tt, ss_cold, ff_hot | pre-run startup | met |
| startup_vneg | 30 mV | 5.9 to 29.3 mV | 0.7 mV | tt, ss_cold, ff_hot | pre-run startup | met |
| startup_vpos | 30 mV | 3.4 to 27.5 mV | 2.5 mV | tt, ss_cold, ff_hot | pre-run startup | met |
| comparator offset | mean within 1 mV, sigma 1.95 mV | mean -0.08 mV, sigma 1.27 mV | 0.68 mV of sigma | tt, 30 samples | CI | met |
| model_agreement, logic and flow rows | | not built | | | | pending |

The full-scale codes still fall 1 to 2 LSB short. The gain bench puts the signal path within
0.04 % of the DAC, and a stepped SAR run traced the short codes to comparator decisions near full
scale (`doc/design_notes.rst`). The hold rails are still the capacitive dividers of VREF, so the
rails draw about 2.7 uW from VREF, which `power_vref` holds open. From the measured run times a
whole CI run took 56 minutes on 8 cores in a clean clone (`doc/cpu_budget.rst`).
The CI run repeated every pre-run figure above.

The runs outside CI (`doc/runs_outside_ci.rst`, schematic) hold the code row at both ends of the
input common-mode range (2.2 LSB at most) and with two strobes 50 us apart at ff_hot (1.6 LSB).
A full-scale window paced at 20 kS/s misses it at ff_hot (911 for 915.2, 4.2 LSB), and at the
crossed corners the sampling switches stop tracking at ss_cold with best-case resistors or
capacitors. Both are on `signoff/pending`. In the core power-up runs the selector's gates and
`vneg` are at ground at reset release after 100 us and 1 ms supply ramps at tt, ss_cold and ff_hot.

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
- `doc/runs_outside_ci.rst`: the long runs that CI leaves out, with their make targets and figures.

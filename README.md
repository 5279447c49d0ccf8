# abicheb

abicheb is a hard macro for IHP SG13G2 that synthesises the varactor control
voltage VCTRL of a temperature-compensated crystal oscillator. A PTAT sensor
of 4 against 32 npn13G2 units and two translinear Gilbert cells give the
Chebyshev-shaped terms T1, T2 and T3 of temperature as differential current
pairs, and a 6-bit sensor-zero word X0 moves the zero of temperature back
where mismatch has moved it. Four 8-bit coefficient words weight the constant
and the three terms through rhigh R-2R ladders into one summing amplifier,
and a sample-and-hold buffer drives the varactor through a hold switch and
a 1 MOhm rhigh resistor R_H, holding VCTRL on a cap_cmim capacitor while a
duty-cycled radio powers the macro down. A SystemVerilog sequencer enables
the bias, waits for the buffer to settle and then releases the hold. In its
quiet mode it refreshes VCTRL at the start of each burst and then holds it
with the macro powered down, so that VCTRL carries only the hold node's
noise while the radio uses the crystal. The
sensor and both Gilbert cells form the drawn core tgen_core, which every
macro bench simulates as extracted from its layout. A real-number model of
the macro runs with the sequencer's self-checking bench in Verilator and
Icarus, and the sequencer goes through the kit's stock OpenROAD flow.

```
                 X0
                 |
            +-------------+  T1 pair   +-------------+
 VREF ----->| ptat_sensor |----------->| t2_squarer  |
            | (4:32 npn)  |--+         +-------------+
            +-------------+  |  T1, T2 pairs  |
                 | T1 pair   +------->+---------------+
                 |           |        | t3_multiplier |
                 |           |        +---------------+
                 |           |  T1, T2, T3 pairs  |
                 |           +------->+---------------+
                 |                    | t4_multiplier |<--- M4
                 |                    +---------------+
                 v  T1      T2, T3 pairs   | T4 pair
            +--------------------------------------------+
 C0..C4 --->| summer: 9 coef_ladder, sum_amp, ref_buffer |<--- M4 (C4 gate)
            +--------------------------------------------+
                                 | VSUM
                           +-----------+ hold switch, R_H +----------+
                           | sh_buffer |------------------| 20 pF    |--> VCTRL
                           +-----------+                  | cap_cmim |
 wake, clk, quiet --> abicheb_seq --> level_shifter (EN, HOLD)     +----------+
```

## Results

The table gives the figures of `signoff run signoff/abicheb.toml` in the
.ci/run of a clean clone of commit fcbd134, with each figure's
bench. They come from
ngspice with tgen_core extracted from its layout, its parallel fingers merged
back into the schematic's devices, and every other block on its schematic
netlist with estimated wire loads. The drawn core is also judged alone by
`signoff run signoff/tgen_core.toml` on Magic's own extraction (zero DRC
errors, LVS match, start-up 1.000 at every corner, 229,500 um2).
doc/datasheet.rst gives the figures at each corner and the runs outside CI,
and signoff/pending lists every row and item that is not met or not built,
with its reason. The rows of the cubic mode (M4 = 0) are the specification's.

| Row | Limit | Worst of typ, slow, fast | Bench |
|---|---|---|---|
| Synthesis error after trim | 30 mV | 1.84 mV (typ) | trim |
| Synthesis error, stretch at typ | 12.5 mV | 1.84 mV | trim |
| Synthesis error over 10 mismatch samples | 30 mV | 15.68 mV | trim |
| Offset of x after X0, corners and 10 samples | 0.008 | 0.0049 (fast), 0.0066 | trim |
| Untrimmed error, typical words | reported | 48.0 mV (slow) | trim |
| Settled VCTRL with the sequencer acting | 30 mV | 11.4 mV (fast) | wake |
| Largest VCE of an npn13G2, DC and wake transient | 1.2 V | 0.78 V (fast), 1.09 V (slow) | trim, wake |
| Wake-up, corners and both ends of the VCTRL range | 20 us | 19.2 us (slow, 61 C) | wake |
| Release step | 3 mV | 1.45 mV (slow) | wake |
| Hold droop over 1 ms, fast, 100 pA varactor leakage | 10 mV | 3.00 mV | droop |
| Phase margin, summing loop, four word sets | 55 deg | 57.8 deg (typ, least load) | pm_sum |
| Phase margin, buffer into R_H and 40 pF | 55 deg | 129.3 deg (fast) | pm_buf |
| Phase margin, other loops, four word sets | 55 deg | 66.2 deg (fast) | loops |
| Start-up, PTAT current over its operating point | 0.99 to 1.01 | 1.000 | startup |
| Active current at typ | 300 uA | 199 uA | wake |
| Power-down current at typ | 200 nA | 0.67 nA | wake |
| Model against transistors at typ | 10 mV | 6.60 mV | model |
| Sequencer bench, Verilator and Icarus, reset test | 0 | 0, 0, 0 | seq |
| Sequencer flow: route violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 798.3 ns, 0.126 ns | flow |
| Output noise 10 Hz to 100 kHz at typ | reported | 1.44 mV rms | noise |

The fourth-order mode (M4 = 1) is judged by rows of the project in the same
run. Its ten fixed seeds ran as `make mc4` outside CI (signoff/pending).

| Row | Limit | Worst of typ, slow, fast | Bench |
|---|---|---|---|
| Synthesis error against the fitted quartic | 30 mV | 0.93 mV (fast) | trim4 |
| The same, stretch at typ | 12.5 mV | 0.67 mV | trim4 |
| The same over the 10 fixed seeds (make mc4) | 30 mV | 7.81 mV (make mc4, seed 2) | trim4 |
| Largest VCE of an npn13G2, DC | 1.2 V | 0.78 V (fast) | trim4 |
| Largest VCE over the wake transient, typ and slow | 1.2 V | 1.03 V (slow) | wake4 |
| Active current at typ | 300 uA | 228 uA | wake4 |
| Settled VCTRL with the sequencer acting, typ | 30 mV | 4.20 mV | wake4 |
| Phase margin, summing loop, C4 at least and most load | 55 deg | 58.2 deg (typ) | pm_sum4 |
| Model against transistors at typ | 10 mV | 9.83 mV | model4 |


The quiet mode (quiet = 1) is judged by rows of the project in the same
run. The phase noise is that of the 16 MHz crystal of Table 1 pulled by
160 Hz/V, released and with the macro powered down and VCTRL held.

| Row or figure | Limit | Worst of typ, slow, fast | Bench |
|---|---|---|---|
| VCTRL against the buffer when the switch opens after a refresh | 0.5 mV | 0.093 mV (slow) | refresh |
| VCTRL step when the switch opens after a refresh | 1 mV | 0.062 mV (fast) | refresh |
| Phase noise at 1 kHz, held, typ | -150 dBc/Hz | -171.9 dBc/Hz | noise |
| Phase noise at 10 Hz, 100 Hz, 1 kHz, 10 kHz, released, typ | reported | -53.3, -84.3, -114.4, -147.7 dBc/Hz | noise |
| Step between two refreshes 1 s apart, 3 sigma, typ | 1.1 mV budget line | 8.82 mV (signoff/pending) | noise |
| Longest hold for 3 mV of droop at 75 C, fast | reported | 1.0 ms | droop |

## Tools

The project needs the `signoff` command of this machine, which judges every
row of the specification from the project's own benches. Only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in signoff/pending. It also needs ngspice 45 with the kit's OSDI
models, xschem, Magic and KLayout, Icarus Verilog and Verilator, OpenROAD
and Yosys with the OpenROAD flow scripts in FLOW_HOME, PDK_ROOT pointing at
the IHP SG13G2 kit, and Python 3.11 with numpy, matplotlib and pytest.

On a fresh machine:

```
make typ     # the whole macro at typical, trimmed, against the target cubic of CURVE (table1)
make test    # the fit and measure tests, then signoff on every configuration
```

Other targets are listed below.

| target | what it does |
|---|---|
| `make layout` | draws tgen_core in Magic, checks it and extracts it |
| `make picture` | draws doc/tgen_core.png |
| `make model` | takes the model's parameters from the block runs at typical and runs the model in Verilator and Icarus (build/model) |
| `make seq` | the sequencer's self-checking bench in Verilator and Icarus, and its reset test |
| `make flow` | the sequencer through the stock OpenROAD flow, with derated slack at the slow and fast corners |
| `make plots` | runs the trim at every corner and the wake and noise benches at typical, then draws the datasheet's curves |
| `make fit CURVE=table1 ORDER=3` | fits the minimax cubic (ORDER=3) or quartic (ORDER=4) of a curve in tests/fixtures or tests/cases and its words with their fine bits on fit/response_typ.csv, and refuses a curve that the macro cannot produce |
| `make typ ORDER=4` | the whole macro at typical in the fourth-order mode (M4 = 1), trimmed against the target quartic |
| `make corners`, `make mc` | each bench at each corner, and the trim over ten mismatch samples |
| `make mc4` | the fourth-order mode's trim over its ten fixed seeds, outside CI (benches/mismatch.toml) |
| `make mc-wide` | the trim in both modes over 50 mismatch draws other than the fixed seeds (SEED, DRAWS) |
| `make modes` | the datasheet's tables of both modes from the last sign-off run, make mc4 and make mc-wide |
| `make vref`, `make crossings`, `make sensor-mc` | the trim at both ends of the reference's tolerance, the block benches at the crossings of the corners, and the spread of the zero of temperature over 30 samples |
| `make x0-steps` | the steps of the X0 DAC at 22.5 C, nominal and over ten mismatch samples of the core alone |
| `make blocks` | the block benches at typical |
| `make words`, `make responses` | regenerate the committed typical words and response (ORDER=4 for the fourth-order mode's) |

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | tgen_core, summer and abicheb levels |
| layout/ | Magic script of the drawn core tgen_core |
| benches/ | ngspice decks and command benches, with their tests |
| rtl/ | the wake-up sequencer and the real-number model |
| tb/ | the sequencer's self-checking bench and reset test |
| flow/ | the OpenROAD flow script of the sequencer |
| fit/ | Chebyshev exchange fit and word trim, with tests |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | datasheet, design notes, design review and plots |
| tests/ | test inputs written here (cases), typed in from elsewhere (fixtures), planted faults |

Each block is listed below with its source, the benches and rows that judge
it, and the datasheet section and design-notes chapter that describe it.

| Block | Source | Benches | Rows | Datasheet section | Design-notes chapter |
|---|---|---|---|---|---|
| ptat_sensor | xschem/ptat_sensor.sch | terms.sp, x0_steps.sp; startup, trim, loops | startup, x_offset, x_offset_mismatch, pm_other_loops, core_start, sensor_offset_spread, x0_dnl | 1, 4, 9 | 1 |
| t2_squarer | xschem/t2_squarer.sch | terms.sp; trim, wake | hbt_vce, hbt_vce_wake, synthesis_error | 1, 9 | 1 |
| t3_multiplier | xschem/t3_multiplier.sch | terms.sp; trim, wake | hbt_vce, hbt_vce_wake, synthesis_error | 1, 9 | 1 |
| t4_multiplier | xschem/t4_multiplier.sch | terms.sp; trim4, wake4 | synthesis_error_quartic, hbt_vce_quartic, hbt_vce_wake_quartic | 14 | 1, 8 |
| tgen_core (drawn core) | spice/tgen_core.spice, layout/tgen_core.tcl | startup in signoff/tgen_core.toml; every macro bench | startup_core, core_area, DRC, LVS, fault layout_unlabelled_stripe | 12 | 5 |
| coef_ladder | xschem/coef_ladder.sch | summer_dc.sp; trim, model | synthesis_error, model_tracking | 4 | 3 |
| word_gate | xschem/word_gate.sch | summer_dc.sp; trim4, pm_sum4 | synthesis_error_quartic, pm_summing_quartic | 14 | 3, 8 |
| sum_amp | xschem/sum_amp.sch | summer_loop.sp, summer_settle.sp, summer_noise.sp; pm_sum, pm_sum4 | pm_summing, pm_summing_quartic | 5 | 3 |
| ref_buffer | xschem/ref_buffer.sch | summer_dc.sp; loops | pm_other_loops | 5 | 3 |
| summer | spice/summer.spice | summer_dc.sp; trim | synthesis_error, untrimmed_error | 4 | 3 |
| sh_buffer, hold switch and R_H | xschem/sh_buffer.sch | sh_step.sp; pm_buf, wake, droop, refresh | pm_buffer, release_step, release_step_range_ends, hold_droop, hold_step, refresh_error | 7 | 2 |
| level_shifter | xschem/level_shifter.sch | level_shift.sp; wake | level_shift_delay, level_shift_levels, level_shift_margin | 9 | 2 |
| abicheb (top) | spice/abicheb.spice | trim, wake, droop, noise, trim4, wake4 | synthesis_error, synthesis_error_mismatch, synthesis_error_stretch, function, function_typical, wake_up, wake_up_range_ends, current_active, current_power_down, output_noise, function_quartic, current_active_quartic | 5, 6, 7, 8, 14 | 4 |
| abicheb_seq (sequencer) | rtl/abicheb_seq.sv | seq, flow; wake | sequencer_bench_verilator, sequencer_bench_icarus, sequencer_reset, flow_route, flow_setup, flow_hold | 3, 11 | 6 |
| abicheb_model | rtl/abicheb_model.sv | model, model4; seq | model_tracking, model_tracking_corners, model_tracking_quartic | 10 | 6 |

A name ending in .sp is a block deck in benches/, run by hand, by `make
blocks` or through benches/blocks.toml, outside CI. The other benches are
those of signoff/abicheb.toml, and every row carries the name that its
configuration gives it.

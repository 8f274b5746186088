# megamotioncolumn

megamotioncolumn is a hard macro on IHP SG13G2 for an edge-vision accelerator that sleeps until something moves. It holds one column of 16 time-derivative adaptive photoreceptors. Each receptor's output passes a low-pass stage (a class-AB source follower into Clp, time constant 2.9 to 3.7 ms), which sets the noise bandwidth and follows a fall of light as fast as a rise, and is coupled through a MIM capacitor C onto a sampling node. That node is read by a pMOS follower and then reset to VRST, so every sample is the change of the receptor output since the previous frame (sampled high-pass filtering by reset). The samples are scanned through a 16:1 transmission-gate multiplexer and a two-stage Miller buffer onto the die's analog pad. A SystemVerilog sequencer on sg13g2_stdcell runs the scan through kit buffers and level shifters, and powers the column down and wakes it without false motion. Each receptor's diode-pair element is driven through a low-pass of its own (a pMOS in its own well and 120 fF), so that the junction leakage that steady light leaves on the element at 70 C does not pull a step back within the frames. In power-down a driver holds the gates of the adapt switches at 4/7 of VDDA, which keeps them off so that Cp stays isolated, and far enough below VDDA that the switches pass no gate-induced drain leakage into the adaptation state.

After a step of light the samples decay by alpha times beta each frame, with alpha = C/(C+C2) and beta = C/(C+C1), where C1 and C2 load the receptor and sampler sides of C. C1 is the low-pass stage's Clp, and the small share of each reset's kick that VPF has not recovered by the next sample raises the decay a little. The time constant is tau = 1/(f ln(1/(alpha beta))).

```
 PD0..PD15 (photocurrent + kit n+ diode, in the testbench)       4 x core4 = 4 pixels + 4 mux switches
   |
 [photoreceptor]--VP--[low-pass: class-AB follower, Clp]--VPF--||C--VS--[sampler: nMOS reset to VRST, compensator, pMOS follower, own 40 nA]--[mux switch]--+-- COL
   Qfb, Qn on Qs, Qp 4 nA, Cf/Cp (At = 23), Cvp, diode-pair element behind Qu and Ca, pMOS adapt switch                                                   |
                                                        [blank reference follower, gate at VRST]------+
 [bias: beta multiplier, rppd, start-up, power-down] --> VAMP, VBP, VBN                               |
                                                                             [buffer: Miller OTA]--- AOUT (5 pF + ESD)
 CLK RST_N EN --> [sequencer, sg13g2_stdcell, VDDD] --> [sg13g2_buf_1] --> [level shifters, VDDA] --> [adapt driver]
                   PIX[3:0] VALID FRAME                  SEL/SELB[15:0] RST/RSTB[15:0] ADAPT BIAS_EN BLANK
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog blocks and level shifter outputs |
| VDDD | supply | 1.08 to 1.32 V | sequencer and its output buffers; removed in power-down to meet the power-down current |
| VSS | ground | 0 V | common ground, substrate |
| PD[15:0] | analog | 0.6 to 1.1 V | photodiode nodes |
| VRST | analog input | 1.2 V (1.0 to 1.4 V) | reset level of the sampling nodes, from 1 kohm or less with 10 pF or more on the pin |
| CLK | input | VDDD | scan clock, 128 ticks a frame (12.8 kHz at 100 Hz frames) |
| RST_N | input | VDDD | asynchronous reset; the column stays biased and reset while it is low |
| EN | input | VDDD | 1 runs the column, 0 powers it down at once |
| AOUT | analog output | 1.3 to 2.5 V | buffered pixel output to the pad |
| VALID | output | VDDD | AOUT carries a settled sample of pixel PIX; the sample is taken at its fall |
| PIX[3:0] | output | VDDD | pixel on AOUT |
| FRAME | output | VDDD | high during the slot of pixel 0 |

## Results

core4 (four pixels with their low-pass stages, their drive low-passes and their mux switches) is drawn and extracted; the column benches and the model's bench simulate its extracted netlist with capacitance, and every other block (bias, buffer, adapt driver, level shifters) from its schematic. In the column, wake, spread, fall and long wake decks a resistive stand-in takes the place of the kit's logic buffers (design notes, Cost of the sign-off run). The fall and long wake decks run one core4 with the column's own bias, buffer, adapt driver, level shifters and sequencer. The figures below are from the sign-off run `signoff run signoff/megamotioncolumn.toml` inside `.ci/run` on a clean clone of commit 338da86 (2026-12-25), at the locked corners typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C) and fast (ff, 3.6 V, 70 C). Every deck but the steady_ rows' and the adapt bench starts with VP joined to VFB and VA for the operating point and its first microsecond; the steady_ rows start from the operating point at fast, and the adapt bench from 300 s of steady light (design notes, Adaptation from the steady state). The noise figure is an estimate from .noise and kT/C, with the frame weight of the reset's feedback and the low-pass stage, and a transient check with seeded sources agrees with it to 5% (design notes). `signoff run signoff/core4.toml` passes DRC, LVS, extraction, its own row (alpha of 0.938 to 0.948 against 0.80 or more) and its planted fault. The datasheet, doc/datasheet.md, tables the same run with the model's figures, the sequencer's own power from the flow, the least contrast at six sigma of the noise, the frame-rate sweep, the supply rejection (`make supply`, outside CI) and an application note on flickering light.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| first sample, 10% step, 100 pA / 1 nA | 40 mV or more | 55.3 / 55.6 mV | 49.1 / 49.5 mV | 64.3 / 64.6 mV | met, extracted core |
| alpha beta, 100 pA / 1 nA | 0.60 to 0.80 | 0.673 / 0.673 | 0.684 / 0.684 | 0.659 / 0.659 | met, extracted core |
| tau, 100 pA / 1 nA | 20 to 45 ms | 25.3 / 25.2 ms | 26.3 / 26.3 ms | 24.0 / 24.0 ms | met, extracted core |
| function at typical (whole column) | 40 mV or more | 55.3 mV | | | met |
| false motion of unstepped pixels, 100 pA / 1 nA | 20 mV or less | 6.4 / 6.4 mV | 4.4 / 4.5 mV | 8.9 / 9.0 mV | met |
| spread, 3 sigma, mean of 10 mismatch samples | 15 mV or less | 5.8 mV | | | met, extracted core |
| settling 200 us after select | 2 mV or less | | 0.03 mV | | met |
| buffer phase margin | 60 deg or more | 67.4 deg | 68.4 deg | 66.2 deg | met |
| receptor overshoot, 1% step | 20% or less | 0% | 0% | 0.14% | met, extracted core |
| active power, 100 Hz frames | 8 uW or less | 4.13 uW | | | met |
| bias start-up to 5% | 10 ms or less | 0.39 ms | 0.51 ms | 0.28 ms | met |
| power-down current, 1 nA on every pixel, every supply with VDDD removed | 50 nA or less | | | 17.7 nA | met, extracted core; the wake deck, with the stand-in buffers and the sequencer's RTL |
| the same on the routed sequencer and the kit buffers as transistors (own row) | 50 nA or less | | | 17.7 nA | met, extracted core |
| control lines off their power-down level with VDDD removed (own row) | none | | | 0 | met, extracted core |
| wake: largest change in frame 3 after 100 ms of power-down | 20 mV or less | 6.7 mV | 7.9 mV | 8.1 mV | met, against each pixel's steady level bounded from frames 2 and 3 of scanning |
| fall of light: first sample, 10% fall, 100 pA / 1 nA (own row) | 40 mV or more | 62.6 / 62.9 mV | 55.8 / 56.1 mV | 72.5 / 72.9 mV | met, extracted core |
| fall: second over first, 100 pA / 1 nA (own row) | 0.60 to 0.80 | 0.667 / 0.667 | 0.675 / 0.675 | 0.659 / 0.658 | met, extracted core |
| fall: third over second, 100 pA / 1 nA (own row) | 0.60 to 0.80 | 0.668 / 0.668 | 0.674 / 0.674 | 0.660 / 0.660 | met, extracted core |
| fall: tau of either ratio and of their mean (own rows) | 20 to 45 ms | 24.7 to 24.8 ms | 25.4 ms | 23.9 to 24.1 ms | met, extracted core |
| rise from the steady state under steady light: alpha beta, 100 pA / 1 nA (own row) | 0.60 to 0.80 | | | 0.637 / 0.634 | met, extracted core |
| its second over first and third over second (own rows) | 0.60 to 0.80 | | | 0.640 / 0.639 and 0.633 / 0.629 | met, extracted core |
| its tau from the mean, the second and the third sample (own rows) | 20 to 45 ms | | | 21.6 to 22.4 ms | met, extracted core |
| model against one pixel from the steady state (own row) | 0.03 or less | | | 0.025 | met |
| part of a 10% rise kept from 10 to 30 ms after 300 s of steady light, 100 pA / 1 nA (own row) | 0.97 or more | 1.001 / 1.001 | 1.001 / 1.001 | 0.985 / 0.985 | met, extracted core |
| move of VP - VFB over the last 100 s of those 300 s (own row) | 5 mV or less | 0.11 mV | 0.14 mV | 0.07 mV | met, extracted core |
| wake: frames 3 to 8 after 1 s of power-down (own row) | 20 mV or less | | | 20.35 mV | not met, extracted core; open in signoff/pending |
| VFB charge in 100 ms of power-down (own row) | 1.6 fC or less | 0.035 fC | 0.047 fC | 0.33 fC | met |
| low-pass time constant (own row) | 2.5 to 4 ms | 3.28 ms | 3.64 ms | 2.89 ms | met, extracted core |
| level shifters that fail to flip, 10 mismatch samples (own row) | none | | 0 | | met |
| bias start-up under mismatch, 10 samples at each corner (own row) | 10 ms or less | 0.38 to 0.41 ms | 0.49 to 0.53 ms | 0.27 to 0.29 ms | met |
| first sample from 20 pA to 20 nA (stretch) | within 6 dB | 1.03 dB | no figure | 0.84 dB | not measured at slow: the range deck's operating point at 20 nA left every pixel collapsed; open in signoff/pending |
| temporal noise, estimate (stretch) | under 1 mV rms | 0.75 mV | 0.69 mV | 0.86 mV | met, extracted core; shares by device in the design notes |
| model against transistors on alpha beta | 0.03 or less | 0.0009 | 0.0012 | 0.0022 | met; model from block figures of the extracted core, transistors one pixel of it |
| alpha beta of the model of one pixel (own row) | 0.60 to 0.80 | 0.674 | 0.685 | 0.662 | met, model |
| sequencer bench and reset test | no failure | 0 | | | met, RTL simulation in Icarus |
| sequencer slack at the slow / fast Liberty corner, 5% derate | 0 ns or more | 0.416 / 0.145 ns | | | met, routed netlist of the stock OpenROAD flow |
| sequencer routing violations | none | 0 | | | met |

The run ended SIGNOFF PASS for core4 and SIGNOFF OPEN for the column, with 41 of 42 rows met and the long wake open in signoff/pending, and each of the six planted faults was caught: the buffer's Miller capacitor, C drawn at half its area, the low-pass tail diode drawn with 4 fingers in place of 16, the level shifters without their keepers and VALID left out of the sequencer's clear in the column's configuration, and the follower's well tie left out in core4's. The steady_ rows start from the steady state under steady light at the fast corner, where VFB's junction leakage holds the adaptive element forward-biased; the drive low-pass (a pMOS in its own well and Ca) keeps a rise from being pulled back within the frames (design notes, Adaptation from the steady state). The long wake reads 20.35 mV from the joined start against 20 mV, and the range deck found no operating point at slow with 20 nA, so the first sample's range has no figure there (design notes, The long wake). The low-pass stage is a class-AB follower, so a 10% fall of light decays like a rise (design notes, A fall of light). VDDD is removed in power-down, and the level shifters hold the power-down state from VDDA (design notes, Power-down current from every supply). The last `.ci/run`, on a clean clone of 6644a60 (the same circuits and decks, the adapt bench's own checks added), ended the same way and took 25.1 minutes and 156.7 CPU-minutes on 8 cores. That of 338da86 took 25.6 minutes and 159.5 CPU-minutes, against 28.9 minutes and 194.9 CPU-minutes for a clean clone of a1b9df5 run right after it on the same machine: a ratio of 0.82 against the 0.45 asked for, and over the 20 minutes asked for (design notes, Cost of the sign-off run). The budget stays open in signoff/pending with its three recorded attempts. The records outside CI (`make records`) were last run before the keepers and the removal of VDDD, and are tabled in doc/design_notes.md.

The bench photodiode is a current source with the 74 fF junction capacitance of a 10 by 10 um n+ diode. The kit's dantenna is not used for it, because its model carries tens of picoamps of soft-breakdown current, which no real junction of that size has.

The layout of core4 is drawn by a Magic Tcl script from the kit's devices. Its four pixels are identical and stacked in one orientation, each with its MIM capacitors over its transistors and a 10 by 10 um photodiode area left open beside its PD pin. The MIMs have their top plates on the driven nets and their bottom plates on VFB, VA, VS and VSS, with a Metal4 shield on VSS under Cp, Cf, C and Ca. Ca sits over Cvp at the top of the column that holds Cf and Cvp, and reaches VA's and VSS's tracks on Metal4 straps. The shared lines run on Metal4 spines at the right edge, except VAMP and the tail bias VBL, which run at the left so that no switching line crosses them. The core measures 136 by 120 um (16,320 um2, 1.265 times the 0.0129 mm2 of the core before the low-pass stage, against 1.3 in the plan). A strip under pixel 0 holds the 87 um long Qg with a well tie along it, and each pixel carries 4 of the tail diode's 16 fingers beside its own tail. The low-pass stage's two pMOS (the pull-down Qd and the replica Qpd) sit in a small n-well of their own on VPF at the right end of each pixel's pMOS row. Qu, 9 um long, stands on end in its own n-well on VB next to the adapt switch, which is the last device of the VDDA well.

![core4 layout](doc/core4.png)

core4 layout, drawn by layout/core4.tcl and rendered by layout/plot_core4.py.

## Commands

| Command | What it does |
|---|---|
| `make sim CORNER=typ` | the whole column at transistor level, 100 Hz frames, a 10% step on pixel 5; prints the figures |
| `make wake CORNER=slow` | three frames of scanning, 100 ms of power-down with CLK stopped, enable, three frames |
| `make test` | extractor tests, the sequencer's testbench and synthesis check, then `signoff run` on every configuration in signoff/, then the open items |
| `make layout` | draws core4 with Magic into build/layout/core4.gds (about 20 s) |
| `make core CORNER=typ` | draws core4, runs `signoff run signoff/core4.toml` (DRC, LVS, extraction, its own row and its planted fault), then the whole column on the extracted core at the corner given |
| `make records` | the runs kept outside CI: the corner crossings, VRST at 1.0 and 1.4 V at slow, the column with the kit's n+ diode, the spread at slow and fast, the fall at the crossings, a halving and a rise on the fall deck, the long wake at typ and slow, the logic buffer bench, and the column and wake decks with the kit's logic buffers in place of their stand-in |
| `make model FRAME=30 CORNER=typ` | the model's block simulations at the corner, the model's figures at the frame rate given, and one pixel's decay on transistors beside them (about a minute) |
| `make sweep-rate` | the model's decay and tau from 10 to 300 Hz frames at typ, slow and fast, into doc/sweep_rate.csv and doc/sweep_rate.png (about a minute) |
| `make sweep-rate-transistors` | one pixel of the extracted core on transistors at 30, 100 and 300 Hz frames at typ, into doc/sweep_rate_transistors.csv, run outside CI |
| `make flow` | the sequencer through the kit's stock OpenROAD flow on sg13g2_stdcell, then its worst slack at the slow and fast Liberty corners, its routing violations and its power at 12.8 kHz (about a minute on 2 cores) |
| `make figures RECORD_ARGS=...` | copies the last sign-off run's figures and the model's block figures from build/signoff into doc/figures, with the run named in doc/figures/run.md |
| `make noise-shares` | the noise bench at typ, slow and fast, then each device's share of the sample noise (about a minute) |
| `make noise-transient` | the noise bench at typ against a transient of one pixel over 210 frames with seeded noise sources sized from .noise (about 15 minutes on 3 cores; NETLIST=schematic for the schematic core4) |
| `make supply` | the supply bench at typ, slow and fast, run outside CI: a steady pixel's sample per mV of VDDA ripple, into doc/figures/supply.csv |
| `make datasheet` | writes doc/datasheet.md, doc/step_response.png and doc/flicker.png from the record in doc/figures, with no simulation |

The project needs these tools on the machine: ngspice 45 with its XSPICE d_cosim bridge to Icarus (ivlng), Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with NumPy, pytest and matplotlib (`requirements.txt`), OpenROAD-flow-scripts under $FLOW_HOME for the sequencer's flow, and `signoff`, the sign-off command installed on the machine. `signoff run` judges every figure against the locked limits of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list, signoff/pending, which `make test` prints.

## Files

| Path | Contents |
|---|---|
| cells/ | one block a file: photoreceptor, lowpass, sampler, pixel, mux_switch, core4, buffer, bias, level_shifter, adapt_driver, logic_buffer (the kit buffer between the sequencer and a level shifter or pin), sequencer (d_cosim wrapper), column (top level, whose logic and analog parts are in column_logic.inc and column_analog.inc so that the column decks can place them at their own top level; column_logic.inc takes its six output buffers from logic_outputs.inc, which the power-down bench shares; column_analog.inc takes the blocks around its four cores from column_blocks.inc, which the one-core rig shares) |
| layout/ | core4.tcl, the Magic script that draws core4; core4_alpha.sp, the short deck of its own row; plot_core4.py, which renders doc/core4.png |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | plain ngspice testbenches, one for each row of the specification, the fall and long wake decks on one core4 with the column's own blocks (core4_rig.inc), the supply and logic buffer benches, the rigs, operating-point hints and control-section includes that the column decks share, and the stand-in for the kit's logic buffers that the column, wake and spread decks use |
| megamotioncolumn/measure.py | the sample, alpha-beta and settling extractors that the benches call |
| megamotioncolumn/model.py | the model of one pixel from its block figures |
| megamotioncolumn/model_bench.py | the model's bench: block simulations (benches/model_*.sp), the model, and one pixel's decay on transistors |
| megamotioncolumn/pd_bench.py | the power-down bench over every supply: runs the flow, converts its routed netlist and simulates the macro in power-down with VDDD removed (benches/pd_supplies.sp) |
| megamotioncolumn/gates.py | converts the flow's routed Verilog into a SPICE subcircuit on the kit's standard cells |
| megamotioncolumn/sweep_rate.py, datasheet.py | the frame-rate sweep and the datasheet generator, which also records the supply bench's figures |
| megamotioncolumn/noise_shares.py | each device's share of the sample noise, from runs of the noise bench |
| megamotioncolumn/noise_transient.py | the transient check of the noise estimate: seeded sources sized from .noise, the samples and their spread |
| flow/ | the sequencer's stock OpenROAD flow: configuration, constraints, hooks, and run.sh, which prints its slack and routing figures and its power at the typical Liberty corner from a gate-level simulation of the routed netlist (power_tb.v, power.tcl) |
| tests/ | the tests of the extractors, the model and the datasheet generator (inputs written into tests/cases/ by tests/make_cases.py), the sequencer's testbench and its bench script, and the planted faults |
| signoff/ | the sign-off configurations (the column, and core4 of kind analog), the locked limits, the open items, and records/records.toml with the extra corners of `make records` |
| doc/ | the datasheet (generated), the design review table, the design notes, the plots and their tables, and figures/, the record of the last sign-off run that the datasheet is made from |

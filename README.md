# megamotioncolumn

megamotioncolumn is a hard macro on IHP SG13G2 for an edge-vision accelerator that sleeps until something moves. It holds one column of 16 time-derivative adaptive photoreceptors. Each receptor's output is coupled through a MIM capacitor C onto a sampling node, which is read by a pMOS follower and then reset to VRST, so every sample is the change of the receptor output since the previous frame (sampled high-pass filtering by reset). The samples are scanned through a 16:1 transmission-gate multiplexer and a two-stage Miller buffer onto the die's analog pad. A SystemVerilog sequencer on sg13g2_stdcell runs the scan through kit buffers and level shifters, and powers the column down and wakes it without false motion. In power-down a driver holds the gates of the adapt switches at 4/7 of VDDA, above VA so that Cp stays isolated and far enough below VDDA that the switches pass no gate-induced drain leakage into the adaptation state.

After a step of light the samples decay by alpha times beta each frame, with alpha = C/(C+C2) and beta = C/(C+C1), where C1 and C2 load the receptor and sampler sides of C. The time constant is tau = 1/(f ln(1/(alpha beta))).

```
 PD0..PD15 (photocurrent + kit n+ diode, in the testbench)       4 x core4 = 4 pixels + 4 mux switches
   |
 [photoreceptor]--VP--||C--VS--[sampler: nMOS reset to VRST, compensator, pMOS follower, own 40 nA]--[mux switch]--+-- COL
   Qfb, Qn on Qs, Qp, Cf/Cp (At = 23), diode-pair element, pMOS adapt switch                                       |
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
| VDDD | supply | 1.08 to 1.32 V | sequencer and its output buffers |
| VSS | ground | 0 V | common ground, substrate |
| PD[15:0] | analog | 0.6 to 1.1 V | photodiode nodes |
| VRST | analog input | 1.2 V (1.0 to 1.4 V) | reset level of the sampling nodes |
| CLK | input | VDDD | scan clock, 256 ticks a frame (25.6 kHz at 100 Hz frames) |
| RST_N | input | VDDD | asynchronous reset; the column stays biased and reset while it is low |
| EN | input | VDDD | 1 runs the column, 0 powers it down at once |
| AOUT | analog output | 1.3 to 2.5 V | buffered pixel output to the pad |
| VALID | output | VDDD | AOUT carries a settled sample of pixel PIX; the sample is taken at its fall |
| PIX[3:0] | output | VDDD | pixel on AOUT |
| FRAME | output | VDDD | high during the slot of pixel 0 |

## Results

Every figure below is from the schematic (no layout is drawn yet), from the sign-off run `signoff run signoff/megamotioncolumn.toml` of 2026-12-23, at the locked corners typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C) and fast (ff, 3.6 V, 70 C). The noise figure is an estimate from .noise and kT/C.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| first sample, 10% step, 100 pA / 1 nA | 40 mV or more | 66.4 / 107.2 mV | 75.7 / 100.8 mV | 44.8 / 109.9 mV | met on the schematic; extracted core not drawn |
| alpha beta, 100 pA / 1 nA | 0.60 to 0.80 | 0.721 / 0.721 | 0.742 / 0.732 | 0.719 / 0.727 | met on the schematic; extracted core not drawn |
| tau, 100 pA / 1 nA | 20 to 45 ms | 30.5 / 30.6 ms | 33.5 / 32.1 ms | 30.4 / 31.4 ms | met on the schematic; extracted core not drawn |
| function at typical (whole column) | 40 mV or more | 66.4 mV | | | met |
| false motion of unstepped pixels, 100 pA / 1 nA | 20 mV or less | 3.3 / 4.3 mV | 3.9 / 3.6 mV | 5.5 / 5.1 mV | met |
| spread, 3 sigma, mean of 10 mismatch samples | 15 mV or less | 13.8 mV | | | met |
| settling 200 us after select | 2 mV or less | | 1.38 mV | | met |
| buffer phase margin | 60 deg or more | 67.4 deg | 68.4 deg | 66.2 deg | met |
| receptor overshoot, 100 pA / 1 nA | 20% or less | 0.17 / 2.2% | 1.9 / 0% | 0 / 0.18% | met |
| active power, 100 Hz frames | 8 uW or less | 3.93 uW | | | met |
| bias start-up to 5% | 10 ms or less | 0.33 ms | 0.47 ms | 0.21 ms | met |
| power-down current, 1 nA on every pixel | 50 nA or less | 17.3 nA | 16.6 nA | 20.1 nA | met (the row is judged at fast) |
| wake: largest change in frame 3 after enable | 20 mV or less | 6.6 mV | 10.8 mV | 260 mV | missed at fast (design notes) |
| first sample from 20 pA to 20 nA (stretch) | within 6 dB | 8.1 dB | 6.2 dB | 11.0 dB | missed |
| temporal noise, estimate (stretch) | under 1 mV rms | 7.2 mV | 6.6 mV | 8.0 mV | missed |
| model against transistors on alpha beta | 0.03 | | | | not built yet |
| sequencer bench, slack, routing | 0 failures, no negative slack, 0 violations | | | | not built yet (the Icarus testbench passes 13402 checks, 0 failed) |

The column deck runs five frames in about 11 minutes at slow on one thread (ngspice with KLU), and the wake deck in about 14 minutes; the whole sign-off run took 32 minutes on 8 cores.

## Commands

| Command | What it does |
|---|---|
| `make sim CORNER=typ` | the whole column at transistor level, 100 Hz frames, a 10% step on pixel 5; prints the figures |
| `make wake CORNER=slow` | a reference frame, 100 ms of power-down with CLK stopped, enable, three frames |
| `make test` | extractor tests, the sequencer's testbench and synthesis check, then `signoff run` on every configuration in signoff/, then the open items |
| `make layout` | draws core4 with Magic into build/layout/core4.gds (about 3 s) |
| `make core CORNER=typ` | draws core4, runs `signoff run signoff/core4.toml` (DRC, LVS, extraction, its own row and its planted fault), then the whole column on the extracted core at the corner given |
| `make records` | the runs kept outside CI: the corner crossings, VRST at 1.0 and 1.4 V at slow, and the column with the kit's n+ diode |
| `make model`, `make sweep-rate`, `make datasheet` | not built yet; each fails with that message and is listed in signoff/pending |

The project needs these tools on the machine: ngspice 45 with its XSPICE d_cosim bridge to Icarus (ivlng), Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with NumPy and pytest (`requirements.txt`), and `signoff`, the sign-off command installed on the machine. `signoff run` judges every figure against the locked limits of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open-items list, signoff/pending, which `make test` prints.

## Files

| Path | Contents |
|---|---|
| cells/ | one block a file: photoreceptor, sampler, pixel, mux_switch, core4, buffer, bias, level_shifter, adapt_driver, sequencer (d_cosim wrapper), column (top level, whose logic and analog parts are in column_logic.inc and column_analog.inc so that the column decks can place them at their own top level) |
| layout/ | core4.tcl, the Magic script that draws core4; core4_alpha.sp, the short deck of its own row; plot_core4.py, which renders doc/core4.png |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | plain ngspice testbenches, one for each row of the specification |
| megamotioncolumn/measure.py | the sample, alpha-beta and settling extractors that the benches call |
| tests/ | the extractors' tests (inputs written into tests/cases/ by tests/make_cases.py) and the sequencer's testbench |
| signoff/ | the sign-off configurations (the column, and core4 of kind analog), the locked limits, the open items, and records/records.toml with the extra corners of `make records` |
| doc/ | the design review table and the design notes |

# Design notes

Failures met while designing the column, with their cause and fix. Figures called single-pixel, single-device, DC sweep, DC probe or scratch come from short decks run with the kit models while designing; those decks are not kept in the project. Figures marked schematic come from `signoff sim ... --schematic` or from runs made before core4 was drawn; figures marked extracted come from runs on the extracted core4. The first cut's figures come from its sign-off run of 2026-12-23.

## Adapt switch cut off at low VP

With Qn's source on VSS, PD sat at 0.32 to 0.45 V and VP (equal to VFB at rest) at 0.7 to 1.0 V. The pMOS adapt switch, whose n-well is on VDDA, then has 0.7 to 1.0 V of gate drive against a threshold raised by 2 to 3 V of body bias, and passed under 1e-16 A at 50 mV (single-device DC sweep, slow and fast). The element was cut off and the operating point failed at fast.
Fix: a diode-connected nMOS (Qs) under Qn lifts PD and VP by one gate-source voltage. VFB now sits at 1.1 to 1.8 V over the corners. Qn was lengthened to L = 8 um to win back the gain that the degeneration costs.

## Photodiode's own reverse current

The kit's model of the 10 by 10 um n+ diode carries 30 pA (slow), 70 pA (typical) and 230 pA (fast) of reverse current at 0.9 V (DC sweep of the bench photodiode). A 10% step of a 100 pA photocurrent is then only a 3% step of the current through Qfb at the fast corner. With At = 21 the single-pixel bench gave 36 mV on VP at typical.
Fix in the first cut: At raised to 42 (Cf = 20 fF, Cp = 820 fF), Qp widened to 2 um for 200 pA so the receptor keeps its speed, and C reduced to 120 fF. This answered an artefact of the model, not of a photodiode, and doubled the receptor's noise. The benches now model the photodiode as the specification describes it, a current source with the junction capacitance of the 10 by 10 um diode at 0.9 V (74 fF, from the kit's dantenna parameters), and At is back near 20 (see Transient gain).

## Reset switch leaking into VS at fast

With a transmission-gate reset, VS climbed by about 3 V/s at ff, 70 C, so every sample carried a growing offset and the measured ratio exceeded 1. The pMOS half, with its gate at VDDA and its drain at VS, passes 0.23 pA of gate-induced drain leakage from its n-well into VS (DC probe, fast).
Fix: the reset is an nMOS alone. VRST is 1.0 to 1.4 V, where the nMOS keeps 0.6 V of overdrive at ss, 3.0 V. The cost is a larger reset pedestal (about 14 mV, common to every pixel), which the same-frame reference removes.

## Operating point of the adaptive element

The diode-pair element passes femtoamps near zero bias, below ngspice's default absolute current tolerance, so VFB is not defined at DC: the operating point failed or landed anywhere in the element's dead band (VP - VFB from -0.24 to +0.45 V in single-pixel runs). In the 16-pixel benches, gmin and source stepping failed at one corner or another and the transient operating point left VFB near 0 V, so the pixels spent the run adapting.
Fix: the benches give every pixel a 1 nS bench conductance from VP to VFB and to VA for the operating point and the first microsecond, which stands in for the seconds of steady light before a run. The column line must also be driven at the operating point (BLANK high), or the buffer's unity-gain loop leaves it floating. Options: gear integration, reltol 1e-4 and gshunt 1e-16 (10 Tohm from every node, about 0.15 fA at VFB). abstol = 1e-15 also converged a single pixel but made runs 2.4 times slower.

## Settling bench and the reset pedestal

The first settle run released pixel 0's reset 160 us before selecting it. The reset pedestal (-14 mV on VS) and the receptor's rebound from it then moved AOUT by 11 mV during the select, which read as a settling error. In the column a pixel's reset opens a whole frame before it is read.
Fix: the bench waits 8 ms after the reset opens before the first select. Pixel 1 is held in reset at 1.7 V, so its VS stays put while its receptor rebounds from the step of VRST.

## Decay ratio near its upper limit

With C = 120 fF the first whole-column run at typical (scratch run of the column deck, six frames) read alpha beta = 0.79 and tau = 42.9 ms, just inside the limits of 0.80 and 45 ms. The lighter VP side after the change of Cf left beta near 0.85.
Fix: C = 90 fF. The sign-off run then read 0.72 to 0.74 at every corner, with the first sample still 44.8 mV or more. C is now 125 fF with the new At (see Transient gain).

## Run time of the column deck

The first whole-column runs took 3.3 minutes of CPU for each frame at typical and over 30 minutes for five frames at slow, where the sign-off run's 30-minute limit stopped them. ngspice's own accounting over 2.2 ms of the column showed the same number of iterations at both corners (about 10,000), but 65 s of matrix factoring at slow against 5 s at typical.
Fixes: KLU as the solver (2.4 s of factoring for the same 2.2 ms at slow, 40 s in all against 113 s), trtol restored to 7 (ngspice cuts it to 1 wherever XSPICE devices are present, and ours are digital bridges only), clock edges of 50 ns, and five frames instead of six (the step is applied in frame 1 and read in frames 2 to 5, three ratios).

Measured wall times, one thread per deck, eight decks side by side on 8 cores (signoff run of 2026-12-23):

| Run | Wall time |
|---|---|
| column deck at slow, 100 pA | 11.2 min |
| wake deck at slow | 14.4 min |
| whole sign-off run (spec check) | 32 min |
| `make sim CORNER=typ` on a clean clone, beside the CI run | 14.7 min |
| `.ci/run` on a clean clone with an empty HOME (SIGNOFF OPEN, exit 0) | 35 min |

The column deck still misses the 8 minutes asked for at slow, and the item stays open. In the last three CI runs each column run took 11 to 13.4 minutes, with eight decks side by side.

With the extracted core, the spread deck at the steady level and the wake bench, CI has grown past its budget. Runs of `.ci/run` on clean clones with an empty HOME, on 8 cores with nothing else running, user plus system time of the whole run:

| Run | Spread deck | Wall time | CPU | Verdict |
|---|---|---|---|---|
| first (commit dd86f6d) | 10 draws of 8 frames, 2 us step | 45.6 min | 253 CPU-min | FAIL: one spread draw stopped (see Spread deck) |
| second (commit 1620071) | 10 draws of 8 frames, 2 us step, 1 nF on VDDA | stopped by hand at 28.4 min | | one spread draw stopped again |
| third (commit 889c522) | 10 draws of 7 frames, 2 us step | 38.6 min | 231 CPU-min | SIGNOFF OPEN, exit 0 |
| fourth (commit db7ba02) | 10 draws of 4 frames, 2 us step; wake with six reference frames and finite clock trains | 36.3 min | 165 CPU-min | SIGNOFF OPEN, exit 0; six record runs of the spread deck ran beside it |
| fifth (commit baba2a1) | the same | 30.1 min | 158 CPU-min | SIGNOFF OPEN, exit 0; nothing else running |
| sixth (commit 479885e), with the model, the sequencer's bench and flow, and four faults | the same | 33.5 min | 176 CPU-min | SIGNOFF PASS for both configurations, exit 0; nothing else running |
| seventh (commit 56798b1), the sixth with only documents changed | the same | 40.1 min | 215 CPU-min | SIGNOFF PASS for both configurations, exit 0; nothing else running |
| eighth (commit d71c34d), the last, one template for the model's two pixel runs | the same | 44.6 min | 223 CPU-min | SIGNOFF PASS for both configurations, exit 0; clone in /tmp, so the lock check read N/A; nothing else running |

The fourth run had record runs and a stray scratch simulation beside it. In the sixth run, on an idle machine, the CPU time is 176 CPU-minutes (user plus system), within the budget of 180, so 2 cores would need about 88 minutes. The model, the sequencer's bench, the flow and the faults add about 6 CPU-minutes. The rest of the growth against the fifth run is in the column decks, which took 11 minutes each instead of 9 with the same netlist, and the wake decks, 17.4 minutes instead of 16. The wall time misses 30 minutes because signoff starts the benches in the order of the locked rows: the six column runs and the ten spread draws come first, so the last wake run starts at 15 minutes and ends the spec check at 32.4. The item stays open.

The seventh run simulated the same netlists as the sixth, yet every run took longer: the column decks 12.1 to 13.4 minutes, the spread draws 5.4 to 6.5 and the wake decks 21.5 to 23.5, so the run took 40.1 minutes and 215 CPU-minutes, over the budget of 180 as well. The machine had nothing else running in either, so the CPU time of these decks varies by about a fifth from run to run on this machine, and the budget holds only on the fastest of the runs. The last run, eighth in the table, took 44.6 minutes and 223 CPU-minutes (user plus system), over both the 30 minutes and the 180 CPU-minutes; on 2 cores it would need about 112 minutes. Both items stay open with these figures.

The wake deck spends 63% of its time points in its six frames of scanning before power-down (84,000 of 134,000 at typical), which its reference in the sixth frame needs (see Wake at the steady level). A reference in an earlier frame would sit closer to the partly built-up level after wake and make the row less strict, so it is kept. A list schedule of the measured run times gives 32.4 minutes for 8 workers and 30.6 for 9 on 8 cores, a gain that the slower runs of a loaded machine would take back.

## Wake at the fast corner

The first cut's wake bench read 260 mV in frame 3 after enable at fast against 20 mV (typical 6.6 mV). In power-down the adapt switch had its gate at VDDA, about 2 V above VA. At ff, 70 C it passed about 0.3 pA into VA, mostly gate-induced drain leakage, and the element carried it on to VFB, which gained 30 fC in 100 ms. VP then came back Q/Cf off after enable, and the element's logarithmic re-adaptation left 260 mV in frame 3. Note that a wider Cf, a narrower switch or an earlier re-adaptation each leave 15 to 66 mV by hand estimate, so the leak itself had to go.
Fix: the adapt line has its own driver (cells/adapt_driver.spice). While adapting it pulls the line to VSS. In power-down a chain of seven diode-connected pMOS, each in its own n-well on its source, holds the line at 4/7 of VDDA (1.71 V at slow, 2.06 V at fast). That is above VA at every corner, so the switch stays off, and far enough below VDDA that the gate-induced drain leakage is gone: a 0.3 by 1 um switch passes 116 fA into VA with its gate at 3.6 V and 16 fA at 2.0 V (single-device DC probe, ff, 70 C, VA at 1.5 V). The switch is now 0.3 um wide. Single-pixel scratch runs at fast and 1 nA gave 31 fC with the old switch at VDDA, 4.6 fC with the old switch at 2.0 to 2.4 V, and about 0 fC with the 0.3 um switch there. A first driver with six devices (tap at 2/3 of VDDA) left 1.55 fC in the pd_charge bench at fast, so a seventh device was added.
What remains is the switch's drain junction to its n-well at VDDA. The pd_charge bench (one core4, the bias and the adapt driver, 20 pA to 20 nA on the four pixels) takes the charge from 25 to 125 ms, after VP has collapsed, because across the collapse two terms of about 60 fC cancel. Its divider capacitances come from the kit's MIM density, which leaves out the wiring on VFB (the 56 fF of the drawn core's shield), so the bench runs a second time with a known 16 fA into every VFB and scales each pixel's charge by the planted 1.6 fC over the change that it reads (1.06 to 1.08 on the extracted core, 1.00 on the schematic). With `--at plant=16e-15` the figure reads 1.44 to 1.47 fC against the 1.45 fC expected from the plant and the pixels' own -0.13 to -0.16 fC.
On the extracted core the bench reads 0.15 to 0.25 fC over the corners and 0.13 to 0.26 fC at the crossings, against 1.6 fC (`signoff sim ... pd_charge`, 2026-12-23). The earlier figures of 0.85 to 1.95 fC carried the rounding error of the MIM model (see Charge on the floating nodes). The bench also checks the adapted start like the others, because on the extracted core the sparse solver's operating point failed at typical and left every pixel unadapted (it now uses KLU and 1000 Newton iterations).
Wake bench on the schematic before the core was drawn: 0.29 to 0.52 mV at fast with 1 nA, 0.45 mV at fast with 100 pA, 1.37 mV at typical and 2.55 mV at slow; power-down current 17.6 nA at fast (row pd_current).

## Wake at the steady level

The wake bench first took its reference in the first frame after a held reset, the same stage of the build-up as the frame it reads after enable, so the row never saw the difference between that stage and the steady level. It now scans six frames before power-down and takes the sixth as the reference, which is within 0.8 mV of the end at every corner (see Reset pedestal on the drawn core). After 100 ms of power-down, enable and the sequencer's two wake frames with every reset closed, the third frame after enable starts the build-up again from a held reset, and that difference is now part of the figure. On the drawn core it reads 7.7 mV at typical, 4.7 mV at slow and 7.8 mV at fast against 20 mV, with a power-down current of 18.5, 18.1 and 20.6 nA (`signoff sim signoff/megamotioncolumn.toml wake --corner CORNER`, 2026-12-23).
The bench's scan clock was one free-running source gated by a behavioural source, so its edges kept placing breakpoints through the 100 ms of power-down, about 860 time points a millisecond there against 1400 while scanning (scratch runs of the wake deck to 10 ms and to 30 ms). It is now two finite pulse trains, one that stops a tick after EN falls and one that starts on the first tick after EN rises. The maximum step does not matter there (a 20 us step ran the old deck in 894 s against 912 s with 5 us), because the clock's edges set the time points.

The wake deck now scans four frames before power-down, and the extractor bounds each pixel's steady level from the last two (megamotioncolumn/measure.py, wake_figures). The build-up after a held reset shrinks by alpha beta a frame, at most 0.8, so a pixel's steady level lies between its fourth sample and that sample plus 0.8/0.2 times its change from the third. The figure takes the farther of the two ends from the sample after wake, and no reference between them, the sixth frame's or the true steady level, can read larger. In three six-frame runs every pixel's sixth sample lies inside that bound. The bound gives 9.04 mV against 7.70 mV with the sixth frame on the deck of ff3e2d4 at typical, and 8.70 against 7.68 mV at typical and 8.65 against 7.84 mV at fast on six-frame runs with a 20 us step and the clock on the digital side (`signoff sim ... wake --corner CORNER`, 2026-12-23, see Cost of the sign-off run). The figure is therefore stricter than before, and the deck needs two frames less, 20 ms of its 190 ms. The power-down current is still averaged from 0.1 ms before EN falls over 50 ms, which carries about 2 nA of the active current into the figure as a margin.

## Transient gain

At was 42 in the first cut (see Photodiode's own reverse current). It is now 23.2: Cf is 5.1 by 5.1 um (39.8 fF) and Cp 24.2 by 24.2 um (882 fF). With Cf at 40 fF and C at 90 fF alpha beta fell to about 0.63, so C was raised to 125 fF (9.08 by 9.08 um). A scratch copy of the column deck with C at 140 fF read alpha beta 0.736 against 0.712, about 0.0016 for each fF of C. On the drawn core C is now 164 fF (see Wiring loads of the drawn core), and the table below is of the schematic before the MIM repair.

| Column deck, schematic | first sample, 100 pA / 1 nA | alpha beta, 100 pA / 1 nA |
|---|---|---|
| typical | 66.8 / 66.8 mV | 0.712 / 0.709 |
| slow | 61.0 / 61.0 mV | 0.729 / 0.716 |
| fast | 76.2 / 75.4 mV | 0.723 / 0.698 |

## Reset pedestal

The reset switch left about -4 mV on VS at every release, which a scanning column builds up by 1/(1 - alpha beta) to about 13 mV. A dummy with source and drain on VS takes its whole channel charge from VS, whereas the switch sends most of its own to VRST, and the ratio of the two charges ran from 0.91 (slow) to 1.13 (fast) with a 1.2 um switch, leaving up to 1.5 mV.
Fix: a minimum nMOS (XRc) with its gate on VS and its source and drain on RSTB. Its channel exists only while RSTB is below VS less a threshold, so the charge it returns scales with the switch's own from ss to ff. The reset switch was widened to 0.84 um to balance it. Note that the pedestal must be measured with the real receptor on VP: with VP held by a source, the split of the channel charge between VS and VRST changes sign (-5.6 mV against +0.7 mV).

| Single pixel, scratch deck | p' at 1 nA | p' at 100 pA | build-up at 1 nA | build-up at 100 pA |
|---|---|---|---|---|
| fast | -0.03 mV | -0.09 mV | 0.08 mV | 0.33 mV |
| typical | -0.10 mV | 0.00 mV | 0.34 mV | 0.02 mV |
| slow | -0.22 mV | -0.14 mV | 0.78 mV | 0.52 mV |

p' is taken 5 ms after release as the change of VS less 0.93 times the change of VP, and the build-up is p'/(1 - alpha beta). At 100 pA VP drifts by up to 1.4 mV over those 5 ms, so those values carry about 0.1 mV of error. The mean pedestal is now below 1 mV in its build-up at every corner; its mismatch from pixel to pixel still builds up (see Spread). These figures hold for the schematic with the bench's ideal edges; on the drawn core with the level shifters' edges the switch had to be widened to 2.55 um (see Reset pedestal on the drawn core).

## Probes on the extracted core

signoff names the inner nets of the extracted core4 after the schematic (xpix0/xrec/vfb becomes xpix0_xrec_vfb), and rewrites a deck's schematic paths to those names only where core4 is placed at the deck's top level. A path through the column subcircuit (xcol.xcore0.xpix0.vp) was left as it was, so the bench conductances of the adapted start attached to new floating nodes with no more than a singular-matrix warning, and a scratch column run on the extracted core read a first sample of 335 mV. Device probes (@n...) fail outright, because the extracted devices are renumbered.
Fix: the column's top level is split into cells/column_logic.inc and cells/column_analog.inc, which the column subcircuit includes and which the column decks include at their own top level, so every core4 instance sits at the top. Names are written out in full in the decks (a name built at run time from a foreach variable is not rewritten). Every deck probes nets only and quits when a pixel's PD, VP or VFB is not at its adapted level 5 us after the bench conductances let go, which is what a missing or misnamed net looks like. The receptor bench no longer prints the element current, which needed device probes.

## Coupling from COL onto VAMP in the layout

On the first extracted core the settling error at slow was 1.83 mV against 0.03 mV on the schematic, and only the pixel whose VS floats showed it, decaying with the receptor time constant. Each pixel's COL track crossed the VAMP spine (about 0.2 fF a core), so a 1 V step of COL at select kicked the high-impedance VAMP and moved every receptor at once. Fix: the VAMP spine was moved to the left edge of the core, where no switching line crosses it; settling fell to 0.21 mV (extracted, slow).

## Wiring loads of the drawn core

Extraction gives 14.6 fF of wiring on VP, 61.9 fF on VFB (55.8 fF of it to VSS, mostly the shield under the bottom plates) and 9.1 fF on VS of pixel 0 (`signoff run signoff/core4.toml`, 2026-12-23), against the 3, 1 and 2 fF that the schematic first estimated. The extra load on VP lowers beta, so with C = 125 fF alpha beta read 0.632 to 0.648 at typical on the extracted core against 0.736 on the schematic, and tau 21.7 ms, close to its lower limit of 20 ms. C was raised to 164 fF (10.4 by 10.4 um), which brings alpha beta to 0.69 and tau to 27 ms at typical on the extracted core (column deck, 2026-12-23). The alpha row of signoff/core4.toml reads 0.954 to 0.962, so the VS side costs under 5% of the step.

## Settling figure read as a wrong unit

With the repaired core the settling bench read 0.016 mV at slow, and signoff refused the figure as "seems not to be printed in mV", because it judges that small a value as a likely unit slip. The bench prints 1000 times the error in volts. Fix: the bench's entry in signoff/megamotioncolumn.toml declares error_mv as printed (as_printed), as signoff asks.

## Operating points that failed at the fast corner

With the new pixel the noise bench's operating point failed at fast (gmin and source stepping both failed, and the transient operating point left every receptor collapsed), and the receptor bench crawled at fast, 100 pA (1.3 ms of 25 ms in 3 minutes). Both used abstol = 1e-15. Fix: abstol is back at its default in the receptor, range and noise benches, with gshunt at 1e-16 as in the column decks. The noise figures at typical did not move (4.778 mV either way). The short deck of signoff/core4.toml needed gshunt 1e-13 with more gmin and source steps for its starting point on the extracted core at fast. With the wider reset switch and the larger C, the extracted core's operating point at slow also needed more than the default 100 Newton iterations in the column decks (itl1 = 1000 now in every deck that holds core4) and KLU in the short deck of signoff/core4.toml.

## Spread deck

The spread deck no longer runs the sequencer. The bench drives the logic side of every control line in the sequencer's scan timing through the column's own logic buffers and level shifters (benches/scan_rig.inc), and reads each pixel at the start of tick 6 of its slot of 8 (tick 14 of 16 before the scan at 8 ticks a slot). It prints the spread of the last frame with its parts from the same run: the follower and buffer (AOUT less VS at the read), the pedestal at release, and the change of VS over the frame.
Three mismatch draws stopped on 'timestep too small' in the pad's ESD diodes (diodevdd_2kv and its substrate diode on VDDA), each at a select edge of the eighth frame, past 70 ms: one with a 5 us step and KLU, one with a 2 us step, and one with a 2 us step and 1 nF of bench decoupling on VDDA. Scratch reruns of the first two draws ran through with a 2 us step, without KLU, or with the decoupling, but no draw stopped before 70 ms. The deck therefore scans seven frames with a 2 us step and ends at 70 ms. Over nine draws of an 8-frame sign-off run the spread moved by -0.37 to +0.41 mV from the seventh frame to the eighth, so seven frames are within 1 mV of the steady level. The cause of the stops is not found.

The deck now scans four frames and reads the last. Its figure is about the differences between pixels, which settle faster than the column's mean (see Reset pedestal on the drawn core). The deck prints spread_left_mv, a bound on what more frames would add to any pixel's difference from the mean, taken from the change of the last frame with a ratio of 0.8 a frame: 0.51 to 1.31 mV over the ten draws. On the drawn core as it stands (10 draws at typical, `signoff sim signoff/megamotioncolumn.toml spread --corner typ --samples 10`, 2026-12-23) the spread is 5.6 mV on average, from 3.0 to 8.2 mV, against 15 mV. Its parts, 3 sigma over the draws: the follower and buffer 3.0 to 7.9 mV, the pedestal at release 0.97 to 1.30 mV, and the change of VS over the frame 0.29 to 0.51 mV. Records at slow and fast, 3 draws each (`signoff sim signoff/records/records.toml spread --corner CORNER --samples 3`): 3.2 and 4.9 mV at slow, and 3.2 to 5.9 mV at fast (mean 4.6 mV). The first draw at slow stopped at 14.4 ms on 'timestep too small' in the substrate diode of the pad's diodevdd_2kv, the same stop as in the earlier eight-frame runs; its cause is still not found and it is listed. The seven-frame runs before the MIM repair read 10.4 mV, with 6.1 to 13.5 mV of change over the frame, which was mostly the rounding error on VS.

## Decay ratio and the time step

The first cut's column deck read alpha beta 0.756, 0.721 and 0.744 at typical, 100 pA with a 1, 5 and 20 us maximum step, while its first sample stayed within 0.1 mV. A study on the pixel with At = 42 and C = 90 fF (copies of the column deck's generated netlist with only the options and the step changed) found that the tolerances moved the ratio by 0.0015 at most, while the step moved it by about 0.02 at each halving down to 0.5 us (0.727, 0.708 and 0.746 at 5, 1 and 0.5 us), and not monotonically. The cause was the MIM capacitors' model (see Charge on the floating nodes): the charge on VS and VFB was resolved only to a few femtoamps, and that error grew with the number of steps.
With the top plates moved to the driven nets, the ratio settles (column deck, `signoff sim signoff/megamotioncolumn.toml column --corner typ --at tmax=...`, 2026-12-23; tmax is the deck's maximum step):

| Column deck, typical | Maximum step | alpha beta, 100 pA / 1 nA | First sample, 100 pA / 1 nA |
|---|---|---|---|
| schematic, C = 125 fF | 20 us | 0.73644 / 0.73345 | 67.77 / 67.71 mV |
| schematic, C = 125 fF | 5 us | 0.73637 / 0.73326 | 67.80 / 67.69 mV |
| schematic, C = 125 fF | 2 us | 0.73642 / 0.73282 | 67.80 / 67.64 mV |
| schematic, C = 125 fF | 1 us | 0.73637 / 0.73285 | 67.77 / 67.63 mV |
| extracted core, C = 125 fF, 2.65 um reset switch | 5 us | 0.64759 / 0.64585 | 64.31 / 64.23 mV |
| extracted core, C = 125 fF, 2.65 um reset switch | 2 us | 0.64768 / 0.64621 | 64.30 / 64.27 mV |

From 20 us down to 1 us the ratio moves by 0.0006 at most, so it is converged to 0.005, and the column decks keep their 5 us step. The run time hardly depends on the step (9 to 13 minutes a run for 20 to 1 us), because the clock's edges, not the step, set the number of time points.

## Corner crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, beyond the three locked corners: fast and hot at low supply (fast_low: ff, 3.0 V, 70 C, passives at bcs) and passives against transistors (slow_bcs: ss, 3.0 V, 0 C with res, cap and hbt at bcs; fast_wcs: ff, 3.6 V, 70 C at wcs). The corners are in signoff/records/records.toml and `make records` runs them, outside CI. Schematic runs of 2026-12-23 (`signoff sim signoff/records/records.toml BENCH --corner CORNER`):

| Bench (block) | slow | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|---|
| startup (bias), settle_ms | 0.47 | 0.22 | 0.37 | 0.26 |
| startup (bias), VBP branch current | 33.3 nA | 51.3 nA | 41.2 nA | 42.6 nA |
| level_shift, failures of 35 in 10 mismatch draws | 0 | 0 | 0 | 0 |
| buffer_ac, phase margin | 68.4 deg | 66.3 deg | 65.7 deg | 68.9 deg |
| buffer_ac, unity gain | 48.5 kHz | 47.6 kHz | 58.5 kHz | 39.6 kHz |

The blocks inside core4 were run at the crossings on the drawn core as it stands (C = 164 fF, 2.55 um reset switch, MIM top plates on the driven nets), on its extracted netlist (`signoff sim signoff/records/records.toml BENCH --corner CORNER`, 2026-12-23):

| Bench, extracted core4 | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|
| pd_charge, VFB charge in 100 ms of power-down (1.6 fC or less) | 0.13 fC | 0.16 fC | 0.26 fC |
| receptor, overshoot (20% or less) | 0% | 0% | 0% |
| receptor, time constant with the reset held | 2.1 ms | 2.1 ms | 3.0 ms |
| settle, error 200 us after select (2 mV or less) | 0.13 mV | 0.07 mV | 0.05 mV |
| column at 100 pA, first sample (40 mV or more) | 72.9 mV | 56.7 mV | 73.4 mV |
| column at 100 pA, alpha beta (0.60 to 0.80) | 0.684 | 0.683 | 0.704 |
| column at 100 pA, tau (20 to 45 ms) | 26.3 ms | 26.3 ms | 28.5 ms |
| column at 100 pA, false motion (20 mV or less) | 3.9 mV | 3.8 mV | 7.3 mV |
| column at 100 pA, active power (8 uW or less) | 4.64 uW | 3.63 uW | 4.70 uW |

Every row is met at the crossings. The first figures of this table (0.94 to 1.95 fC and 12 to 61% overshoot) were taken before the MIM repair and carried its rounding error.

Records outside CI, same core, 2026-12-23:

| Run | First sample | alpha beta | tau | False motion |
|---|---|---|---|---|
| column at slow, 100 pA, VRST 1.0 V | 57.7 mV | 0.704 | 28.5 ms | 5.0 mV |
| column at slow, 100 pA, VRST 1.4 V | 57.7 mV | 0.705 | 28.6 ms | 3.2 mV |
| column at typical, 100 pA, with the kit's n+ diode as photodiode | 36.2 mV | 0.693 | 27.3 ms | 5.5 mV |

With the kit diode the first sample falls below 40 mV, because the diode's model adds about 70 pA of soft-breakdown current at 27 C, so a 10% step of the 100 pA photocurrent is a 6% step of the current through Qfb. This run is kept as a pessimistic record of a large dark current; the specification's photodiode is the bench current source.

### Records on the circuit with the low-pass stage

`make records` was run again with the class-AB low-pass stage (the circuit and core4 of commit 9080239), each command of the target by itself and several side by side, 2026-12-25: the crossings, VRST and the kit diode on the decks of 3058b82, the spread on the decks that are committed now. Every figure comes from the extracted core4 with the other blocks from their schematics. The logic buffer bench does not involve the pixel and was not rerun; its figures (Cost of the sign-off run) are those of f2bc60a.

| Bench | fast_low | slow_bcs | fast_wcs |
|---|---|---|---|
| startup, settle_ms (10 ms or less) | 0.30 | 0.44 | 0.31 |
| level_shift, failures of 35 in 10 mismatch draws | 0 | 0 | 0 |
| buffer_ac, phase margin (60 deg or more) | 66.3 deg | 65.7 deg | 68.9 deg |
| receptor, overshoot at 100 pA / 1 nA (20% or less) | 0.044 / 0% | 0 / 0% | 0 / 0% |
| settle, error 200 us after select (2 mV or less) | 0.20 mV | 0.13 mV | 0.18 mV |
| pd_charge, VFB charge in 100 ms of power-down (1.6 fC or less) | 0.41 fC | 0.66 fC | 0.31 fC |
| column at 100 pA, first sample (40 mV or more) | 63.2 mV | 50.8 mV | 60.0 mV |
| column at 100 pA, alpha beta (0.60 to 0.80) | 0.662 | 0.655 | 0.693 |
| column at 100 pA, tau (20 to 45 ms) | 24.3 ms | 23.6 ms | 27.3 ms |
| column at 100 pA, false motion (20 mV or less) | 5.5 mV | 4.6 mV | 8.3 mV |
| column at 100 pA, active power (8 uW or less) | 4.76 uW | 3.81 uW | 4.75 uW |
| fall at 100 pA, first sample (40 mV or more) | 71.0 mV | 57.2 mV | 67.7 mV |
| fall at 100 pA, second over first / third over second (0.60 to 0.80) | 0.659 / 0.660 | 0.655 / 0.655 | 0.685 / 0.683 |

| Run | First sample | Ratios of successive samples, or alpha beta | tau | False motion |
|---|---|---|---|---|
| column at slow, 100 pA, VRST 1.0 V | 48.5 mV | 0.686 | 26.5 ms | 6.2 mV |
| column at slow, 100 pA, VRST 1.4 V | 48.4 mV | 0.684 | 26.4 ms | 2.6 mV |
| column at typical, 100 pA, with the kit's n+ diode as photodiode | 29.0 mV | 0.683 | 26.2 ms | 6.4 mV |
| fall deck at slow, 100 pA, light halved | 373.6 mV | 0.660, 0.657 | 24.0, 23.8 ms | |
| fall deck at slow, 100 pA, 10% rise | 48.9 mV | 0.670, 0.667 | 25.0, 24.7 ms | |

| Long wake, frames 3 to 8 after 1 s of power-down | typ | slow |
|---|---|---|
| largest difference from the steady level (20 mV or less) | 8.7 mV | 8.5 mV |

Every row is met at the crossings and at both ends of VRST. A halving of the light, which the nMOS follower slewed for about 85 ms, now decays like a 10% step from its first sample on. The kit diode's record stays a pessimistic record of a large dark current, below 40 mV because the diode's soft-breakdown current takes about 40% of the current through Qfb.

The spread at slow and fast, three draws each on the committed decks, reads 4.4 to 5.6 mV (mean 5.0 mV) and 4.3 to 5.7 mV (mean 5.0 mV) against 15 mV. Every draw runs through, so the slow draws that failed their operating point in the pad's ESD diode on f2bc60a are answered by the operating-point hints and the default solver (A fall of light).

## Mismatch rows

Two rows of the project's own check matching where it matters, with fixed seeds. level_shifter_flip runs 35 kit buffers and level shifters in each of 10 mismatch draws at the slow corner (ss, 0 C, VDDD at 1.08 V) and counts those that have not flipped, both outputs within 10% of a rail, 2 us after each logic edge; none failed, and the slowest flip took 8.2 ns (schematic). startup_mismatch starts one bias from a supply ramp and again from enable in each of 10 draws at every corner (benches/startup_mc.sp, one copy so that its two running states can be compared under mismatch); it reads 0.21 to 0.50 ms over two draws at each corner (schematic bias).

## Charge on the floating nodes and the MIM model

On the schematic the receptor bench read an overshoot of 1.0% at typical, but on the first extracted core 20 to 39% over the corners, with the held pixel's time constant grown from 1.8 to 4.8 ms. VP of the released unstepped twin drifted upward by 0.38 mV/ms while VFB held, so about 15 fA was leaving VFB, and the bench read the drift as overshoot. Removing any of several unrelated groups of wiring capacitors from the extracted netlist brought the overshoot back to 0.5 to 1.9%, and KLU, abstol = 1e-16 or trapezoidal integration each gave a different figure (8.6 to 29.7%, and once a step of -13.5 mV). The figure was numerical noise.
The kit's cap_cmim puts a 55 mohm resistor in series with its PLUS pin, the top plate. Every MIM in the pixel had its top plate on a floating node (VFB for Cf and Cp, VS for C). The current into such a node is then the difference of node voltages of about 1.5 V across 18 S, which double precision resolves only to a few femtoamps, and the charge on the node walks by that much. In a scratch copy of the extracted receptor run with the resistor raised to 1 ohm or 100 ohm, the overshoot read 0% and the held time constant 1.96 to 2.03 ms with every solver option, and with the pins swapped in the netlist the result was the same.
Fix: the top plates are on the driven nets (VP for Cf and C, VSS for Cp) and the bottom plates on VFB and VS. A Metal4 sheet on VSS under Cp and Cf keeps the channel's switching lines off VFB's bottom plates (56 fF more from VFB to VSS, which raises At from about 20 to 22 on the drawn core). C covers only the VP, VSS, FS and VS tracks and has no shield. On the extracted core the receptor bench now reads 0% at every corner and crossing (`signoff sim ... receptor`, 2026-12-23, with C = 164 fF). The receptor's time constant with its reset open, the case of the plan's budget of 0.5 to 2 ms, is 0.64 to 0.95 ms over the corners. With the reset held, C loads VP and it is 2.1 to 3.1 ms, which applies only during the reset (20 us then, 39 us at 8 ticks a slot) and the two wake frames. The same fix settled the decay ratio (see Decay ratio and the time step), and the pd_charge figure at slow_bcs fell from 1.95 fC to 0.16 fC.

## Reset pedestal on the drawn core

With the MIMs fixed, the spread deck on the extracted core (no mismatch, typical) still read +22.6 mV on VS 5 us after each release, and the column mean built up by 15 mV from the first frame to the steady level. Probing pixel 0 with the real level shifters showed why. RST falls in about 4 ns and leaves -8 mV, then RSTB rises, after an undershoot to -0.5 V, and adds +26 mV through the compensator and the drawn core's 0.30 fF from RSTB to VS, which the schematic did not have. A scratch copy of the receptor bench without that one capacitor moved the pedestal by -14 mV.
Fix: the reset switch was widened until its own charge balances the RSTB side on the drawn core. Pedestal 5 us after release, pixel 0, in scratch copies of the spread deck with the extracted core (2026-12-23):

| Reset switch width | typical | slow | fast |
|---|---|---|---|
| 0.84 um (C = 125 fF) | 22.5 mV | 19.2 mV | 25.2 mV |
| 2.65 um (C = 125 fF) | 0.9 mV | 1.2 mV | -1.8 mV |
| 2.55 um (C = 164 fF, as drawn) | 1.4 mV | 1.8 mV | -1.0 mV |

The switch's threshold mismatch grows with the square root of its area, about 1.7 times, which is small against the follower's share of the spread. The compensator is already of minimum size, so the switch is the side that moves.
Even so the column's level still settles over several frames after a held reset: in the spread deck without mismatch the mean of the 16 samples rises by 4.1 mV (typical), 3.6 mV (slow) and 3.6 mV (fast) from the first frame to the seventh, with a ratio of about 0.7 a frame, and the first pixels released after the start sit 2 to 3 mV lower still. The sixth frame is within 0.8 mV of the end at every corner by that ratio. The wake bench therefore takes its reference in the sixth frame of scanning.

| Spread deck, no mismatch, extracted core | frame 1 | frame 2 | frame 3 | frame 4 | frame 5 | frame 6 | frame 7 |
|---|---|---|---|---|---|---|---|
| typical, mean of VS less VRST at the read | -2.74 | -1.08 | -0.19 | 0.39 | 0.80 | 1.13 | 1.36 mV |
| slow | -1.88 | -0.42 | 0.33 | 0.87 | 1.23 | 1.50 | 1.69 mV |
| fast | -4.48 | -2.90 | -2.16 | -1.64 | -1.29 | -1.04 | -0.87 mV |


## Model of the pixel

megamotioncolumn/model.py follows one pixel between the events of its slot: VP relaxes to its target with the receptor's recovery time constant, VS follows VP by alpha while it floats, and each reset forces VS back to VRST, which kicks VP by beta times the sample. While the reset holds VS, C loads VP too, so the time constant grows by (C1 + C)/(C1 + C C2/(C + C2)), about 3.3 times, and what the receptor recovers in that half tick never reaches VS. That loss is why the model's decay ratio falls below alpha beta at low frame rates, where the half tick is long (0.642 at 10 Hz against 0.693 for alpha beta at typical, make sweep-rate), and the recovery left at the next sample is why it rises at high ones (0.702 at 300 Hz).

The bench `model` (megamotioncolumn/model_bench.py) takes the block figures at the corner from three runs on the extracted core4, the bias, the buffer and two level shifters. benches/model_pixel.sp serves the last two with different schedules of its control lines:

- benches/model_nodes.sp: C, C1 and C2 from three AC node capacitances at 100 kHz (VS with VP held, VP with VS held, VS with VP free), the follower's level and the noise densities. 100 kHz lies above the receptor loop and below the follower's source pole; from 30 to 300 kHz the capacitances give alpha beta of 0.699 to 0.689 at typical (the node deck alone at typ, 30, 100 and 300 kHz, 2026-12-23, extracted core4).
- the step run (model_step.sp in the run folder): the transient gain and logarithmic response for a 10% step, the gain from VS to the pad, the recovery time constant after a reset kick, and the reset pedestal.
- the decay run (model_decay.sp in the run folder): one pixel of core4 reset every frame for five frames after a 10% step, against a twin that is reset at the same instants and never stepped.

The bench prints the model's figures and alpha_beta_error, the difference between the model's decay ratio and the transistors'. Both are taken with the column's estimator, the geometric mean of the ratios of successive samples. `signoff sim signoff/megamotioncolumn.toml model --corner CORNER`, 2026-12-23, extracted core4:

| Corner | Model alpha beta | Transistors | Error | C, C1, C2 | Recovery |
|---|---|---|---|---|---|
| typ | 0.6879 | 0.6936 | 0.0057 | 164.7, 61.1, 8.6 fF | 0.77 ms |
| slow | 0.6977 | 0.7045 | 0.0067 | 181.0, 65.1, 8.6 fF | 0.92 ms |
| fast | 0.6774 | 0.6827 | 0.0053 | 148.5, 56.7, 8.6 fF | 0.63 ms |

The transistors' decay is converged in the step and the tolerances (copies of the bench's generated deck with only those two settings changed):

| Decay deck | 5 us, reltol 1e-4 (the column decks') | 1 us, 1e-5 | 0.5 us, 1e-6 |
|---|---|---|---|
| typical | 0.6936 | 0.6948 | 0.6942 |
| slow | 0.70446 | 0.70498 | 0.70576 |

It moves by 0.0013 at most, so the error is known to about 0.002 against its limit of 0.03.

The transistor points at 30, 100 and 300 Hz frames at typical (`make sweep-rate-transistors`, doc/sweep_rate_transistors.csv) agree with the model within 0.011 in alpha beta (0.0102, 0.0057 and 0.0057); none is beyond 0.03.

The model carries no adaptation of the element, which acts over a third of a second and more, and no mismatch. Its pedestal comes from one release through the level shifters with logic edges of 0.2 ns and no wire loads, and reads -5.5, -3.8 and -8.7 mV at typical, slow and fast in the runs of the table above, against 1.4, 1.8 and -1.0 mV for the column's mean at release in the spread deck (Reset pedestal on the drawn core), where the kit buffers and the estimated wire loads shape the edges. Its offset figure is therefore an estimate of the build-up, not of the column's level. Its noise figure is an estimate from .noise and kT/C like the noise row's.

Four faults were found while building the bench:

- The operating point of the node deck hung on femtoamps through the 10 Tohm stand-ins for the diode pairs, and two identical AC runs in a row gave capacitances 8% apart. The stand-ins are 1 Gohm for the capacitances (a conductance leaves Im(Y) alone) and 10 Tohm only for the noise, and the deck now repeats one AC run and stops if the two differ by more than 1e-4.
- With every pixel deselected at the start, no follower drove COL and the decay deck's operating point fell into a collapsed receptor at slow (VFB at 0.05 V) while the deck carried on. Pixel 0 is now selected while the resets are held before frame 0, and the deck stops unless VFB sits on VP once the bench conductances let go.
- A twin sampled half a frame later carried its first release into its baseline, and alpha beta read 0.730 against 0.698. The twin is now reset and read at the same instants as the stepped pixel.
- An unsaved vector turned that start check into a warning, which ngspice does not treat as an error. The bench now fails on any 'error' or 'checkvalid' line in a deck's log.

With the reset lines first driven by bench sources with 50 ns edges, the pedestal read -13 to -15 mV and the error 0.013 to 0.022 (the same `signoff sim` runs at the three corners before the change); through the level shifters, as in the column, it is 0.005 to 0.007.

## Power-down current from every supply

The sequencer and its 41 kit buffers stayed on VDDD in power-down, and the wake deck read only VDDA with the kit buffers replaced by their stand-in and the sequencer by its RTL, so no VDDD leakage was ever simulated. The bench `pd_supplies` (megamotioncolumn/pd_bench.py) measures the macro's power-down current from VDDA, VDDD and VRST with the real logic. It runs the flow into its own folder and converts the routed 6_final.v into the subcircuit `sequencer_gates` with megamotioncolumn/gates.py (pin order from the kit's SPICE, directions from its LEF). That subcircuit sits on VDDD beside the six output buffers, in place of cells/column_logic.inc. The 35 line buffers are the kit's sg13g2_buf_1 (cells/logic_buffer.spice), and the rest of the column is as in the column decks, with the extracted core4. The deck (benches/pd_supplies.sp) starts in the ready state (EN high, RST_N low, CLK at 0), with every pixel adapted and 1 nA on every pixel. EN falls at 1 ms, VDDD falls to 0 V in 10 us at 51 ms and stays off until 101 ms. A copy of the deck with a 20 us maximum step, against the bench's 50 us, gave the same figures to five digits.

With VDDD on, nearly all of the current is the leakage of the 245 routed cells (clock tree, hold and output buffers among them) and the 41 kit buffers at ff, 70 C. VDDD is therefore removed in power-down (datasheet, Power-down and wake). The first attempt removed VDDD and left the level shifters as they were. Their pull-downs need VDDD (XMn2's gate) or a high input (XMn1), so with VDDD gone the low side of every shifter was held by leakage alone. At fast the off pMOS loads won, and all 35 low lines drifted up to 0.68 to 0.69 V within 20 to 50 ms. As ADAPT passed about 0.45 V, the adapt driver's XMoff turned on and pulled ADAPT_OFF from 2.06 V to 5 mV, so the adapt switches saw their on level and the driver's diodes lifted the VDDA current from 17.6 nA to 105 nA. The second attempt added two cross-coupled nMOS keepers (0.3 by 4 um) beside the pMOS loads, which made each shifter a latch on VDDA. It held every line, but the 70 devices made every deck with the column's shifters about 25% slower a time point: the sign-off run of c40a484 took 17.1 minutes and 98.1 CPU-minutes, against 12.7 and 74.4 for 2919e49 on the same machine. The design now in cells/level_shifter.spice keeps only the keeper on the side that is low in power-down, on OUT for the SEL, ADAPT and BIAS_EN lines (level_shifter) and on OUTB for the RST and BLANK lines (level_shifter_high). Both place the same latch, level_shifter_latch. A pull-down takes its node to about 0.3 V before the other side rises, so a keeper is off by then and never opposes it.

| Figure, nA | Averaged over | Plain shifters, fast (55ea7c0) | With keepers, fast | Plain shifters, typical (55ea7c0) |
|---|---|---|---|---|
| pd_current_na (row pd_current_supplies) | 81 to 101 ms, VDDD off | 104.9 | 17.7 | 16.1 |
| pd_vdda_na | 81 to 101 ms | 104.9 | 17.7 | 16.1 |
| pd_vddd_na | 81 to 101 ms | -0.04 | -0.02 | 0.00 |
| pd_vrst_na | 81 to 101 ms | 0.03 | 0.04 | 0.03 |
| pd_vddd_on_na | 31 to 51 ms, VDDD on | 1333.9 | 1333.9 | 56.9 |
| pd_vddd_on_vddd_na | 31 to 51 ms | 1316.2 | 1316.2 | 40.7 |
| pd_state_errors (row pd_hold) | at 100 ms | 35 | 0 | 0 |

The column "with keepers" is the pd_supplies bench in the sign-off run of 608dc03, one keeper a shifter; two keepers (c40a484's run) read the same to 0.01 nA, and the final tree, with the shared latch, reads the same figures to five digits (`signoff sim signoff/megamotioncolumn.toml pd_supplies --corner fast`). The level shifter bench at slow (10 mismatch draws, both variants in the column's order, `signoff sim signoff/megamotioncolumn.toml level_shift --corner slow --samples 10` on the trees of 608dc03 and of the shared latch) still flips every shifter, within 9.9 to 10.6 ns.

The wake deck's power-down current now sums VDDA, VDDD and VRST over the last 20 ms of its 100 ms of power-down, as pd_supplies does, where it used to average VDDA over the first 50 ms, a window that began 0.1 ms before EN fell and so carried about 2 nA of active current. The column and wake decks keep the sequencer's RTL and the stand-in. Their rigs remove VDDD from 200 us after EN falls to 200 us before it rises, and the RTL wrapper takes VDDD through an adc_bridge and puts every line low while it is off, as the kit buffers would. The stand-in then holds each shifter's input at 0 V through 1.4 kohm, where a kit buffer without supply leaves it floating, so the hold itself is judged on transistors by pd_supplies at fast, where leakage is highest. A first version of the stand-in scaled its level by VDDD with a behavioural source. The wake decks at typ, slow and fast with it were stopped after 22 CPU-minutes each, unfinished, where 2919e49's sign-off run took 4.1 to 4.3 minutes a wake deck. A copy of the typ deck cut to 131 ms ran 198 s with the plain stand-in and VDDD removed, 208 s with neither change, and was still running after 5 CPU-minutes with the behavioural stand-in, with or without VDDD removed, so it was dropped.

The shifters hold whatever state they had when VDDD left. A detector on VDDA that could force the power-down state when VDDD is lost, with no current while VDDD is present, was not found, so EN must fall before VDDD is removed.

These failed on the way as well:

- The bench first switched VDDD with `alter` on the source in benches/column_bench.inc. Once that source moved into the rigs, so that the wake decks could switch VDDD, the alter found no source; the deck now has its own VDDD source with the schedule above.
- The first probes of VP - VFB on the fall deck measured `find v(a)-v(b)`, which ngspice does not accept, and five experiment runs gave no figure. The probes now measure each net alone.
- The second keeper made the column, wake and spread decks slower for no gain (above), and was taken out again.

## Sequencer bench and flow

The sequencer's testbench (tests/rtl/sequencer_tb.sv) compares every output with its reference model at every half tick. As first written it never released RST_N during a power-down, never powered down from unknown flops with RST_N high, never dropped EN inside a wake frame, counted unknown outputs with the failed checks, and read a stray $finish as a pass. Those scenarios are in now, unknown outputs have their own count, every model state must be reached, and an early end fails. tests/rtl/run_bench.sh runs it as the bench `sequencer` (21519 checks, no failure, in the CI runs below; 13087 at 8 ticks a slot, whose frames are half as many ticks).

The flow (flow/) runs the stock OpenROAD flow with the slow and fast Liberty, a 10 us clock and a 5% derate. Timing-driven global placement stopped with RSZ-2008 on the first run, so GPL_TIMING_DRIVEN is 0. The ready latch's gate is RST_N, so the timer leaves the paths from the latch unclocked. The latch changes only while EN or RST_N holds every register cleared, which the constraints file explains, and the paths to ADAPT and BIAS_EN are asynchronous by design. The bench `flow` read 0.449 ns of slack at slow, 0.159 ns at fast and no routing violation in the CI runs below, in 1.1 minutes.

## Noise of a sample

The noise bench (benches/noise.sp) estimates a sample's temporal noise at the pad from .noise and kT/C, because ngspice has no periodic noise analysis. Its frame weight was wrong. Each reset kicks VP back by beta times the sample, so a sample is s(n) = ab s(n-1) + alpha (VP(n) - VP(n-1)) + (1 - ab) r(n-1), with ab = alpha beta and r the kT/C left on VS at a release. VP's noise therefore reaches a sample through |1 - z^-1|^2 / |1 - ab z^-1|^2 with z = exp(j 2 pi f T), not through the plain frame difference |1 - z^-1|^2, and the frozen kT/C through (1 - ab)/(1 + ab) of its variance. The bench now takes alpha from VS/VP at 100 Hz and beta from a current driven into the released VS at 100 kHz (0.699, 0.708 and 0.690 for alpha beta at typical, slow and fast, against the column's 0.695, 0.704 and 0.684), and integrates the weight in closed form between its frequency points, because the weight ripples at 1/T, faster than log-spaced points can follow. The old bench replaced the weight by its mean of 2 above 25 Hz, which also under-integrated it (3.74 mV against 3.91 mV at typical for the old weight integrated exactly). The model (megamotioncolumn/model.py) carries the same weight, with its own decay ratio.

| Corner | Old: receptor, reset, readout, sample | New: receptor, reset, readout, sample | Photon shot noise within the receptor part |
|---|---|---|---|
| typical | 3.747, 0.261, 0.226, 3.763 mV | 3.144, 0.110, 0.226, 3.154 mV | 0.766 mV |
| slow | 3.445, 0.250, 0.215, 3.461 mV | 2.925, 0.104, 0.215, 2.934 mV | 0.638 mV |
| fast | 4.231, 0.283, 0.244, 4.248 mV | 3.510, 0.121, 0.244, 3.520 mV | 0.970 mV |

The new figures come from `signoff sim signoff/megamotioncolumn.toml noise --corner CORNER` on the extracted core4 (2026-12-23, commit c217f65), the old typical and slow ones from the same command on ff3e2d4, and the old fast one from the old control section run in scratch on the fast circuit. The sample falls to 0.84 times the old figure, not the 0.77 of the plan, because 0.77 holds only for white noise at VP. A quarter of the receptor's variance at typical lies below 30 Hz, where the new weight rises toward 1/(1 - ab)^2 times the plain frame difference.

The figure is converged in the analysis's frequency points. At typical it reads 3.2209, 3.1685, 3.1573, 3.1539, 3.1534, 3.1533 and 3.1532 mV with 5, 10, 20, 50, 100, 200 and 400 points a decade (scratch copies of the bench), so the bench uses 50. Widening the receptor's band to 0.01 Hz to 10 MHz changes nothing at 100 points a decade, and widening the reset and readout bands to 100 GHz and 1 GHz adds 0.001 mV.

`make noise-shares` runs the bench at the three corners and reruns each circuit with the noise spectrum of every generator written out (megamotioncolumn/noise_shares.py), each weighted as the bench weights the sums. The devices of the extracted core4 are told apart by their terminals. The shares add up to the bench's figures within 0.1 uV. Each cell is the device's part of the sample in mV rms and its share of the sample's variance (2026-12-23, the noise bench of commit c217f65, extracted core4):

| Source | typical | slow | fast |
|---|---|---|---|
| photocurrent shot noise | 0.766 mV, 5.9% | 0.638 mV, 4.7% | 0.970 mV, 7.6% |
| Qfb, channel | 0.749 mV, 5.6% | 0.624 mV, 4.5% | 0.948 mV, 7.3% |
| Qfb, flicker | 0.973 mV, 9.5% | 0.950 mV, 10.5% | 1.008 mV, 8.2% |
| Qn | 0.847 mV, 7.2% | 0.792 mV, 7.3% | 0.930 mV, 7.0% |
| Qs | 1.831 mV, 33.7% | 1.744 mV, 35.3% | 1.991 mV, 32.0% |
| Qp | 1.698 mV, 29.0% | 1.568 mV, 28.5% | 1.899 mV, 29.1% |
| bias (VAMP) | 0.932 mV, 8.7% | 0.871 mV, 8.8% | 1.029 mV, 8.5% |
| reset switch Rn | 0.100 mV, 0.1% | 0.095 mV, 0.1% | 0.111 mV, 0.1% |
| buffer | 0.094 mV, 0.1% | 0.088 mV, 0.1% | 0.103 mV, 0.1% |
| bench's DC stand-ins for the diode pairs | 0.083 mV, 0.1% | 0.074 mV, 0.1% | 0.095 mV, 0.1% |
| follower Qf and its source Qb | 0.065 mV, 0.0% | 0.060 mV, 0.0% | 0.073 mV, 0.0% |
| diode pair, adapt switch, compensator, mux switch, MIM resistance, other pixels | under 0.06 mV each | | |
| sample at the pad | 3.154 mV | 2.934 mV | 3.520 mV |

Qs is mostly flicker noise (1.56 of its 1.83 mV at typical), Qp mostly channel noise (1.68 mV), and Qn 0.73 mV of channel and 0.44 mV of flicker noise. PSP's induced gate noise enters the drain through its noise node, so it is counted with the channel noise. Qfb's channel noise matches 2q Iph only with it. A typical-corner run on the schematic gives the same order, with 3.798 mV in all, because the schematic's lighter VP gives alpha beta of 0.784.

The plan's analysis (architecture, "Beyond the specification", step 1) is wrong in these places:

- The photon shot noise at VP peaks at 41 uV/sqrt(Hz) at typical (37 at slow, 47 at fast), against the plan's 46. Qfb's channel noise is indeed the same again, within 2%. But Qfb's flicker noise is larger than either (0.97 mV at typical), and the plan leaves it out.
- The three sources named do not dominate. Photon and Qfb channel noise together are 1.07, 0.89 and 1.36 mV, about 11% of the variance at typical.
- The amplifier is 2.64 mV at typical with the new weight (2.06 mV channel, 1.64 mV flicker), not 3.3 mV. Its largest part is the flicker noise of Qs, which depends on Qs's small gate area (0.3 by 4 um) and not on the load on VP. The plan's 3.3 mV agrees only with the old weight (3.28 mV for Qn, Qs and Qp), 1.89 mV of which is flicker noise that a kT/C-type estimate does not describe.
- The bias is missing. VAMP's noise gives 0.93 mV (8.7%), and it is common to every pixel of the column.

A scratch what-if put an ideal single-pole low-pass on VP's noise, with the same weight and alpha beta and without the stage's own noise or its effect on the loop. With 2.5 ms the photon and Qfb part falls to 0.52 mV at typical and 0.61 mV at fast, as the plan expects, but the receptor's part stays near 2.0 mV at typical (1.8 mV with 4 ms), because the flicker noise of Qs, Qfb, Qn and the bias lies below the cut-off. A sample of 1 mV or less therefore also needs less flicker noise in the receptor and the bias, which a low-pass stage alone does not give.

## Low-pass stage and a quieter receptor

The sample noise is now set after the receptor's gain, by a low-pass stage between VP and C (cells/lowpass.spice). A source follower drives Clp (16.7 um square, about 0.42 pF) at VPF, and C couples VPF to the sampling node. It was first an nMOS follower Ql (2 by 2 um) on a tail Qt (0.3 by 20 um) of about 3.5 pA, mirrored from a 16-finger diode Qd in core4 fed by Qg (0.5 by 87 um) on VAMP, so the time constant was Clp UT / Itail. The bias current goes as UT/R, so the time constant follows R C and hardly the process: 2.96, 3.40 and 3.85 ms at fast, typical and slow on the extracted core (noise bench, commit 44909fc). The stage is now a class-AB follower on the same tail bias (see A fall of light). Clp is the C1 of the decay, so C grew to 1 pF (20 by 33 um) to keep beta near 0.70 while the stage's own noise stays near kT/Clp. The reset's kick now lands on VPF, which recovers it with the stage's time constant, so a share r = exp(-T/tau) of it (0.03 to 0.08) is left at the next sample and the decay becomes p = r + alpha beta (1 - r). The noise bench, the model and the share table use that decay and the weight |1 - z^-1|^2 |1 - r z^-1|^2 / |1 - p z^-1|^2 of VPF's noise.

With the bandwidth set by the stage, the receptor's amplifier no longer sets it, and its noise density at low frequency falls as its current rises. Qp therefore carries 4 nA (10 by 20 um, was 0.18 nA), and the bias's VAMP branch MN5 is four core units (10 nA) to quarter its own noise power. Qn (2 by 16 um), Qs (3 by 30 um) and Qfb (6 by 6 um) have larger gates against flicker noise, at the same W/L, so the levels stay. The faster loop overshot a 1% step at 20 pA by 20% at fast, so Cvp (0.3 pF) loads VP, which brings it to 10% at fast, 20 pA, and under 0.01% at 100 pA and 1 nA. The receptor's own time constant is now 0.2 to 0.4 ms. The extra current costs about 0.2 uW of the column's 4.1 uW.

In power-down VP falls to Qn's source and VAMP rises to VDDA. The nMOS follower and its tail were then both off, and Clp with C held VPF, less a droop through the tail. The class-AB stage lets VPF follow VP down instead (see A fall of light). The wake deck prints each pixel's return of VP and VPF at the start of the first scanned frame against their levels before power-down.

The noise at the pad, estimated by the noise bench on the extracted core (`make noise-shares`, commit 44909fc, 2026-12-24):

| Source | typical | slow | fast |
|---|---|---|---|
| photocurrent shot noise | 0.323 mV, 19.2% | 0.273 mV, 16.6% | 0.400 mV, 22.5% |
| Qfb, channel | 0.316 mV, 18.3% | 0.267 mV, 15.8% | 0.391 mV, 21.5% |
| Qfb, flicker | 0.113 mV, 2.3% | 0.108 mV, 2.6% | 0.119 mV, 2.0% |
| Qn | 0.165 mV, 5.0% | 0.157 mV, 5.5% | 0.177 mV, 4.4% |
| Qs | 0.151 mV, 4.2% | 0.143 mV, 4.5% | 0.163 mV, 3.7% |
| Qp | 0.203 mV, 7.6% | 0.192 mV, 8.2% | 0.219 mV, 6.7% |
| bias (VAMP) | 0.456 mV, 38.2% | 0.432 mV, 41.4% | 0.491 mV, 34.0% |
| low-pass follower Ql and tail Qt | 0.098 mV, 1.8% | 0.090 mV, 1.8% | 0.109 mV, 1.6% |
| buffer | 0.094 mV, 1.6% | 0.088 mV, 1.7% | 0.102 mV, 1.5% |
| reset switch, readout follower, diode pairs, bench stand-ins and the rest | under 0.07 mV each | | |
| sample at the pad | 0.738 mV | 0.671 mV | 0.843 mV |

The noise row (1 mV) is met at every corner, and typical is under the 0.8 mV aimed at. The old circuit gave 3.15, 2.93 and 3.52 mV. The photon and Qfb channel noise, the floor of 4q Iph, are now about 37% of the variance at typical, and the bias about 38%. The bias's part is common to every pixel. The next step down is a quieter VAMP (larger core devices of the beta multiplier, or a filter on MN5's gate that does not slow the wake).

### Rows with the low-pass stage

Every row of the specification stays met at every corner on the extracted core. The figures come from `make signoff` on a clean clone of 672b3bf (2026-12-24), against the CI run of 8966301 before the stage:

| Row | Limit | Before (typ / slow / fast) | With the stage (typ / slow / fast) | Least margin |
|---|---|---|---|---|
| first sample, 100 pA | 40 mV or more | 63.3 / 57.7 / 72.3 mV | 55.7 / 49.9 / 64.5 mV | 25% at slow |
| alpha beta, 100 pA | 0.60 to 0.80 | 0.694 / 0.704 / 0.684 | 0.667 / 0.675 / 0.659 | 0.059 at fast |
| tau, 100 pA | 20 to 45 ms | 27.4 / 28.5 / 26.3 ms | 24.7 / 25.4 / 23.9 ms | 3.9 ms at fast |
| false motion, 100 pA | 20 mV or less | 5.5 / 4.3 / 5.9 mV | 6.2 / 4.5 / 8.3 mV | 11.7 mV at fast |
| spread, typical | 15 mV or less | 5.6 mV | 5.4 mV | 9.6 mV |
| active power, typical | 8 uW or less | 3.93 uW | 4.13 uW | 3.9 uW |
| power-down current, fast | 50 nA or less | 20.6 nA | 21.0 nA | 29 nA |
| wake | 20 mV or less | 9.0 / 6.0 / 8.7 mV | 5.9 / 4.0 / 7.7 mV | 12.3 mV at fast |
| VFB charge in power-down | 1.6 fC or less | 0.16 / 0.15 / 0.25 fC | 0.67 / 0.65 / 0.32 fC | 0.93 fC at typical |
| low-pass time constant | 2.5 to 4 ms | | 3.41 / 3.85 / 2.96 ms | 0.15 ms at slow |
| noise, estimate (stretch) | under 1 mV | 3.15 / 2.93 / 3.52 mV | 0.73 / 0.67 / 0.84 mV | 0.16 mV at fast |

The first sample falls by about an eighth. The low-pass follower passes 0.81 of VP's step, the step is 89 to 94% complete at the next sample (8.5 ms from the step to pixel 5's next sample, with 3.85 ms at slow), and alpha rose to 0.94 with the larger C. Alpha beta falls by 0.03, because the 65 fF of wiring on VS (56 fF of it the Metal4 shield under C) is a larger share of C2 than the schematic had. The wake deck reads VP 27, 45 and 29 mV and VPF 16, 30 and 14 mV from their levels before power-down at the start of the first scanned frame (typical, slow, fast). VPF still moves by then, but at its slow held time constant, so the sample changes by 4 to 8 mV. VFB gains about four times more charge in power-down than before, still 2.4 times under its row. The least contrast that a threshold at six sigma of the noise sees is 0.75% at every corner, against about 3.5% before (datasheet).

The frame-rate sweep was run again with the stage (`make sweep-rate`, the model from block figures of the extracted core of 672b3bf, doc/sweep_rate.csv). At typical the decay per frame rises from 0.636 at 10 Hz to 0.669 at 100 Hz and 0.743 at 300 Hz, and the time constant goes from 221 to 24.9 and 11.2 ms. Above 100 Hz the rise comes from the kick that VPF has not recovered by the next sample (r = 0.05 at 100 Hz, 0.38 at 300 Hz), which the old receptor, recovering in under 1 ms, hardly showed.

### Transient check of the noise estimate

The sample noise above is an estimate, so it was checked at typical with a transient of one pixel (`make noise-transient`, outside CI, megamotioncolumn/noise_transient.py). Devices are silent in a transient, so two currents sized from .noise of the noise bench's own circuit carry the noise. A white current into VPF0 stands for the low-pass stage's own noise. A current into PD0 carries the rest of VPF0's noise referred to the photocurrent, its floor from trrandom held for 20 us and the flicker above the floor from a seeded PWL up to 1 kHz. Re-running .noise with these sources gives 99.98% of the bench's receptor variance. Pixel 0 is reset for half a tick at the end of every 10 ms frame through 1 kohm with 50 ns edges, and pixel 2 is reset with it as a noiseless twin. A sample is the change of VS0 - VS2 from just after a release to one tick before the next reset, referred to the pad. Three seeds of 80 frames give 210 samples once the first 10 frames of each are dropped, so the spread itself is known to about 5% (one sigma).

| core4 (commit 44909fc) | Estimate, receptor part | Transient | Ratio | With kT/C and readout added |
|---|---|---|---|---|
| schematic | 0.756 mV | 0.719 mV | 0.95 | 0.755 mV against 0.790 mV |
| extracted | 0.701 mV | 0.666 mV | 0.95 | 0.705 mV against 0.738 mV |

The two agree within the 20% asked for. Halving the maximum step to 5 us moved the samples by 6 uV rms. The kT/C at release (0.05 mV) and the readout noise (0.22 mV) are not in the transient and are added from the estimate, and neither are flicker below about 0.05 Hz nor noise on the lines that pixel 2 shares. The three runs took 27 CPU-minutes on the schematic and 42 on the extracted core. The same seeds serve both runs, so the 5% shortfall in each is one draw, not two.

The check found a flaw in the closed form of the weight. Next to an odd multiple of pi, rounding could count a point in the next turn of the arctangent and throw the integral off by a whole branch. The bench's grid never met such a point, and the model and the bench now count it in the turn before. It also found that at reltol 1e-4 two of 19 releases in a noiseless run left VS 1.4 and 2.1 mV low, depending on the time steps at the edge, where reltol 1e-5 kept all 19 within 15 uV. A pedestal read from a single edge at reltol 1e-4 (the model bench's) can carry that error.

These designs failed on the way:

- The follower's gain is 0.81, not 1, because its body sits on VSS. A first cut with At cut to 20 for noise lost the same share of signal, so the ratio of noise to signal was unchanged, and the first sample at slow would have come within 10% of its limit. At is back at 23.
- The noise bench first read the stage's corner where |VPF/VP| fell to 0.707. With the follower's gain of 0.81 that is well past the corner, and it read 3.5 ms where the stage's time constant was 2.0 ms. The bench now takes the corner against the gain at 0.1 Hz (printed as lowpass_gain). Qg was lengthened from 20 to 34 um to bring the time constant to 3.4 ms on the schematic.
- The drawn core's wiring adds about 15% to VPF, and the time constant reached 4.5 ms at slow on the extracted core, past the 4 ms that leaves the step 88% complete at the next sample. Qg was shortened to 29 um.
- The first drawing matched each tail with 48 diode fingers of 0.3 um, one device each in the extraction, so the column gained 192 transistors (34% more), and the column decks ran past their 30 minute time-out in a sign-off run. The diode now has 16 fingers and Qg is 87 um long, with a well tie along it for the latch-up rule, which leaves 17 devices a core for the tail bias. The column decks' time-out is 45 minutes, as for the wake and spread decks.
- core4's alpha deck seeded its operating point with a 0.1 pS shunt on every node. With the new sizes that left VP a diode drop above VFB, and at slow the seed failed. The deck now starts from the adapted state through bench conductances for the first microsecond, as the receptor deck does.
- With the larger C on VS the reset switch's channel charge splits differently. The model bench reads a pedestal of -12.7, -9.1 and -17.3 mV on VS 5 us after release on the schematic (-3.8, -3.0 and -4.7 fC), against about -0.3 fC before. VPF recovers the kick that comes with it, so the offset at the pad stays small (false motion row), but the compensator no longer cancels the switch.
- Every operating point with the resets held started with ngspice's warning "singular matrix: check node xpix3.vpf" (or another pixel's VPF), because with VS tied to VRST and the nMOS follower near cut-off, VPF's only conductance at the first Newton step was the tail's. Gmin stepping resolved it. With the class-AB stage the column and fall decks no longer print it, and the wake deck at slow prints it once for an inner node of a transistor, which gmin stepping resolves as before.
- With the nMOS follower a fall of light pulled VPF down through the tail alone, at about 7 mV/ms, so large falling steps settled more slowly than the time constant (see A fall of light). The model followed the follower's exponential law, tau dVPF/dt = UT (exp(u) - 1), because its linear form missed the transistors' decay by 0.031 at slow. It now follows the class-AB stage's law, tau dVPF/dt = UT sinh(u).

## A fall of light

The low-pass stage was an nMOS follower on a 3.5 pA tail. The follower pulls VPF up with a current that grows exponentially with VP's rise, but VPF came down through the tail alone, about 7 mV/ms. A 10% fall was therefore still slewing at the next sample, part of it landed in the second sample, and the ratio of successive samples passed 0.80 at slow. After a long power-down at fast the same slew showed as false motion. In 1 s at 70 C the charge held on VFB moves by about 9 fC through junction leakage, so after enable VP comes back 183 mV low at 20 pA. VPF, held on Clp, had drooped about 70 mV through the tail (VBL sits at 73 mV in power-down, not 0) and had to fall the rest through the tail after enable, so the samples of frames 4 and 5 read it. The column deck only steps upwards and the wake deck powers down for 100 ms and reads frame 3, so neither showed it.

Two decks now do. benches/fall.sp runs one extracted core4 with the column's bias, buffer, adapt driver, level shifters, the other twelve mux switches on COL, the pad and the sequencer (benches/core4_rig.inc), and drops pixel 3's light by 10% just after its reset. The extractor reads it against the same-frame mean of the other three pixels and prints the first sample and each ratio of successive samples, second over first and third over second, with their mean and time constants. Each is a row at every corner, at 100 pA and 1 nA. benches/wake_long.sp runs the same rig with its pixels at 20 pA, 100 pA, 1 nA and 20 nA through 1 s of power-down, and the row wake_long holds frames 3 to 8 after enable to 20 mV against each pixel's steady level at fast. On the nMOS follower (the decks of commit 875da21, `signoff sim signoff/megamotioncolumn.toml fall --corner typ,slow,fast` and `wake_long --corner fast`, extracted core):

| Fall deck, 100 pA | typ | slow | fast |
|---|---|---|---|
| first sample | 51.4 mV | 43.0 mV | 63.6 mV |
| second over first | 0.784 | 0.820 | 0.742 |
| third over second | 0.734 | 0.763 | 0.704 |
| the same deck with a 10% rise, second over first | | 0.663 | |

At 1 nA the figures are within 0.001 and 0.3 mV of these. From 20 to 2 us of maximum step the slow ratios moved by 0.0006 at most. The long wake read 20.4 mV in frame 4 at fast (6.9, 20.4, 13.6, 9.0, 5.9 and 3.8 mV in frames 3 to 8). That figure moved between 20.4 and 22.3 mV with the maximum step from 5 to 50 us, because VPF floated in power-down with MIM top plates on it.

The stage is now a class-AB follower (cells/lowpass.spice). Ql (1 by 2 um) pulls VPF up and a pMOS Qd (1 by 2 um) pulls it down, each with a current that grows exponentially with VPF's distance from its rest level. Qd's gate G comes from a translinear replica: an nMOS Qr on VP and a diode-connected pMOS Qpd, each 2.2 by 2 um, carry the tail's 3.5 pA from VDDA to G, so the loop Vgs(Ql) + Vsg(Qd) = Vgs(Qr) + Vsg(Qpd) sets both output devices to 1/2.2 of the tail, about 1.6 pA. At rest R sits on VPF, so the nMOS body effects cancel, and Qd and Qpd share one n-well on VPF. The stage's conductance at rest is 2 Irest/UT, against Itail/UT before, so its time constant and noise bandwidth stay. The stage has no feedback loop, so it has no stability question of its own. VPF's DC level is unchanged, and G sits 0.09 to 0.36 V below it, 0.9 V or more above ground at every corner from 20 pA to 20 nA (DC operating point of one pixel, schematic). In core4 the three new devices and the n-well fit in the existing rows, so the core stays 129 by 120 um; R and G run on two tracks of the lower band, and VPF gains 4.9 fF of wiring a pixel.

A first cut had the replica at 2.3 times the output devices and read 3.42, 3.82 and 3.01 ms of low-pass time constant at typ, slow and fast (noise bench, extracted core), 0.18 ms from the row's 4 ms at slow. The junction of the new n-well on VPF to the substrate is not extracted by Magic nor in the schematic; a hand estimate from the kit's junction parameters, made while drawing and not simulated, gives 10 to 20 fF a pixel, which would add 2 to 4% to the time constant and take about 1% off beta. The replica at 2.2 times centres the time constant: 3.28, 3.66 and 2.89 ms. A rise of many UT is now a little slower than before, because the pull-up carries 1/2.2 of the tail at rest where it carried all of it, so the first sample falls by 0.9 to 1.5 mV and alpha beta rises by 0.005 to 0.011. At 300 Hz frames the same effect on the reset's kick raises the model's alpha beta from 0.743 to 0.788 at typ and to 0.809 at slow (`make sweep-rate`); the rows are at 100 Hz.

In power-down the stage loses its bias, G drifts down and Qd lets VPF follow the collapsed VP, to 0.28 V after 100 ms at fast. After enable VP returns in about 2 ms and Ql brings VPF back with it while every reset is held (scratch copy of the wake deck at fast, probing pixel 0). The plan kept the fall path off in power-down so that VPF would stay held. The only line in core4 that marks power-down, ADAPTB, stays high until tick 96 of the second wake frame, 2.5 ms before the resets open, so a fall path held off by it would leave a long power-down's fall of VPF to those last 2.5 ms. That variant was not drawn or simulated.

The model follows the class-AB law, tau dVPF/dt = UT sinh(u), so a fall mirrors a rise (a test checks that the light divided by 1.1 gives the samples of the light multiplied by 1.1 with their sign changed), and it prints a 10% fall's first sample and decay. The rows on the class-AB stage, `signoff sim signoff/megamotioncolumn.toml BENCH --corner typ,slow,fast` (2026-12-25, the stage and core4 of commit 9080239), extracted core:

| Row | Limit | typ | slow | fast |
|---|---|---|---|---|
| fall: first sample, 100 pA / 1 nA | 40 mV or more | 61.7 / 62.1 mV | 55.0 / 55.4 mV | 71.7 / 72.0 mV |
| fall: second over first, 100 pA / 1 nA | 0.60 to 0.80 | 0.668 / 0.668 | 0.676 / 0.676 | 0.660 / 0.660 |
| fall: third over second, 100 pA / 1 nA | 0.60 to 0.80 | 0.668 / 0.668 | 0.674 / 0.674 | 0.662 / 0.662 |
| long wake, frames 3 to 8 after 1 s of power-down | 20 mV or less | | | 9.45 mV |
| first sample, 10% rise, 100 pA (column deck) | 40 mV or more | 54.5 mV | 48.4 mV | 63.5 mV |
| alpha beta, 100 pA (column deck) | 0.60 to 0.80 | 0.674 | 0.685 | 0.661 |
| false motion, 100 pA (column deck) | 20 mV or less | 6.2 mV | 4.4 mV | 8.7 mV |
| wake, frame 3 after 100 ms of power-down | 20 mV or less | 5.8 mV | 6.9 mV | 7.6 mV |
| low-pass time constant | 2.5 to 4 ms | 3.28 ms | 3.66 ms | 2.89 ms |
| noise, estimate (stretch) | under 1 mV | 0.74 mV | 0.68 mV | 0.84 mV |

The sign-off run below tables every row. The fall's slow ratios move by 0.0003 from 20 to 5 us of maximum step. The long wake reads 9.452, 9.453 and 9.456 mV with 10, 20 and 50 us, so its deck runs at 50 us: VPF no longer floats in power-down. Its worst is frame 4 (3.9, 9.5, 6.9, 5.1, 4.0 and 3.2 mV in frames 3 to 8). The same deck at typ and slow reads 8.7 and 8.5 mV (`make records`). The wake after 100 ms reads 6.9 mV at slow against 4.2 mV before, most likely because VPF now returns from its collapse with the stage's held time constant, about 12 ms at slow by the ratio of the loads, and has a few mV left when the resets open; VPF was not probed at slow. The noise shares hardly move: the stage's five devices give 2.0% of the variance at typ (`make noise-shares`), and the transient check reads 0.670 mV against the estimate's 0.705 mV of receptor noise, a ratio of 0.95 as before (`make noise-transient`, extracted core). The model agrees with one pixel on transistors within 0.0007 at every corner (`model` bench), and within 0.0075 at 30, 100 and 300 Hz at typ (`make sweep-rate-transistors`).

These failed on the way as well:

- A first sizing with the output devices 2.3 um long (replica 2 by 2 um) lost its operating point in the noise bench at slow, with gmin and source stepping both failing (scratch copy of the repository, schematic core4). The sizes built converge at every corner in every bench.
- The long wake deck first checked that VPF was above 0.3 V at enable, as the nMOS follower held it. With the class-AB stage VPF drifts to 0.17 V in 1 s at fast, so the check voided a good run. It now checks the level at enable only for a failed measure, and still checks VPF in frames 3 and 5.
- The wake extractor's frame grouping raised a TypeError, not a MeasureError, when a frame after enable lost a sample. It now drops such a frame, and the long wake refuses frames after enable that are not consecutive (tests/test_measure.py, wake_frame_missing.dat).
- The one-core rig first carried its own copy of the column's 35 drivers and level shifters, the adapt driver, bias, buffer and wire loads, and its own copy of the adapted-start check. Both decks now take them from the column's files: cells/column_blocks.inc, which cells/column_analog.inc includes around its four cores, and benches/adapted_start.inc with the pixel count set by the nets include.

Two faults of the decks showed up on the way, both in ngspice's solution and not in the circuit:

- The spread deck's operating point failed in every mismatch draw at typ and slow (10 of 10 each, `--at frames=0`), with gmin and source stepping and the transient operating point all failing. A nodeset on every node from the nominal operating point brought all 20 through, and so did one on the 35 level shifters' outputs alone, at their logic states (RST and the _B of SEL high, SEL and the _B of RST low, ADAPT, BIAS_EN and BLANK high). A slow draw of `make records` then settled the bias in its state without current (every VP near 0.08 V), which the deck's start check caught, so the hint also puts VAMP, VBP, VBN and the bias core near their levels. With both, the operating points of ten draws at each of typ, slow and fast came through (`--at frames=0`). benches/start_hints.inc gives the hint in the column rigs and the one-core4 rig.
- The spread deck then ran 25 CPU-minutes and more for each draw and timed out at 45 minutes at fast. With KLU, Newton failed at every time step from the first select of a pixel 3 of a core on, 8 to 65 ns apart, at typical and fast, with or without mismatch. No option that was tried helped (chgtol, trtol, abstol, reltol, trapezoidal integration, first order, more iterations per step), nor did removing the wiring capacitors of the extracted core or any one device of pixel 3's low-pass stage. The default solver runs the same draw in 1.7 minutes. It then stopped one draw of ten at typ on 'timestep too small' in the pad's ESD diode at a select edge, the stop met before, and every draw runs through with a 20 us maximum step, each within 0.02 mV of its 10 us figure where both ran. The spread deck therefore runs on the default solver at 20 us, and the column, wake and one-core4 decks keep KLU. The spread at typ, the mean of ten draws, reads 5.39 mV in the sign-off run of 33b3369 and 5.75 mV in that of 2919e49, whose include order of the column's blocks makes each seed draw other mismatch values.

## Supply rejection

The supply bench (benches/supply.sp, `make supply`, run outside CI) finds how much of a steady pixel's sample is ripple on VDDA. It holds core4, the bias, the buffer, the pad and the level shifters twice, once on a VDDA that carries the ripple and once on a clean one. Small-signal runs from VDDA give the ripple on VP with pixel 0's reset released and at the pad with it held. They are combined over the frame with the sample's own timing, which reads one tick before the reset and holds it for half a tick, and the figure is the worst over the phase of the ripple against the frame. One transient with 10 mV at 1.37 kHz checks them, with pixel 0 reset once a frame, and agrees within 8 to 12% over the three corners. The figures are in the datasheet, from doc/figures/supply.csv.

The figure is above a tenth everywhere from 100 Hz to 100 kHz: 0.13 at 100 Hz, 0.23 at 1 kHz, 0.48 at 10 kHz and 1.34 at 100 kHz at typical, with a peak of 1.66 near 76 kHz at slow. Where it enters was found by scratch small-signal runs of the schematic pixel at typical with VDDA split by device group:

- Qfb's drain sits on VDDA, and its drain-induced barrier lowering alone moves VP by 0.166 V/V at 100 Hz and 0.05 V/V at 1 kHz.
- VAMP follows VDDA to 0.9986 at DC, 0.988 at 3 kHz and 0.965 at 10 kHz, because of MN5's output conductance under the diode MP5 and of VAMP's own pole, so Qp's gate-source voltage carries the rest. The two paths partly cancel at 100 Hz (0.108 V/V together). With Qfb on a clean drain and VAMP and VBP ideal, VP carries 0.010 to 0.031 V/V.
- Above about 10 kHz the buffer's pMOS driver passes VDDA to the pad through its Miller capacitor, 0.2 at 10 kHz, 0.63 at 30 kHz and 1.3 at 100 kHz, peaking near 77 kHz. The follower, its bias and the switches carry under 0.01.

The fixes are a cascode between VDDA and Qfb's drain, a cascode on MN5 and a capacitor from VAMP to VDDA (10 pF brought VP's ripple at 1 kHz from 0.17 to 0.09 V/V in a scratch run, 2 pF barely helped), and a buffer whose compensation does not tie its output to a VDDA-referred node (cascode compensation or an nMOS output stage). None is made here. Until then VDDA must come from a quiet regulator: 1 mV of ripple at 1 kHz costs about 0.23 mV in a sample, against 3.2 mV rms of noise.

## Adaptation from the steady state

Before the drive low-pass (below), every deck started with a bench conductance that joined VP to VFB and to VA for the operating point and the first microsecond (forced_start=1). That start is not the state that steady light leaves. In the operating point itself (forced_start=0) VFB's junction leakage has to flow through the element, so Qe1 sat forward-biased, by 244 mV at 100 pA and 270 mV at 1 nA on the extracted core at fast (start_bias_mv). That bias does not move between 5 us and 40 ms on the unstepped pixels. A rising step adds to the forward bias, the element's current grows exponentially with it, and the charge it moves onto VFB pulls VP back within the frames. The rows steady_* run the fall deck with a 10% rise (step=1.1) from the operating point at fast, and a row steady_model_alpha_beta ran the model bench the same way.

| Run at fast, extracted core4 before the drive low-pass | second/first | third/second | mean | tau from the mean |
|---|---|---|---|---|
| forced start (fall deck, rise), 100 pA | 0.646 | 0.644 | 0.645 | 22.8 ms |
| steady state, 100 pA | 0.594 | 0.567 | 0.580 | 18.4 ms |
| steady state, 1 nA | 0.581 | 0.549 | 0.565 | 17.5 ms |

The model bench's one pixel on transistors read 0.532 from the steady state at fast against the model's 0.663, because the model carries no adaptation. At slow its step deck found no operating point without the forced start (gmin and source stepping failed in the bias), so the steady-state model row was judged at fast alone. These runs are `signoff sim signoff/megamotioncolumn.toml fall --corner fast --at step=1.1 --at forced_start=0 --at iph=100p,1n` and `signoff sim signoff/megamotioncolumn.toml model --corner fast --at forced_start=0` on the tree of 96fb828, and its sign-off run gave the same figures. The forced-start row of the table is the same rise from the forced start, run in a scratch copy of 608dc03, whose circuit is the same.

Five variants were run first on the schematic core at fast from the steady state (fall deck, rise, 100 pA, `--schematic`, each in a scratch copy of 608dc03 with the variant in cells/photoreceptor.spice), against 0.632 and 0.605 for the schematic as it then stood:

| Variant of the element | second/first | third/second | VP - VFB at 5 us |
|---|---|---|---|
| two diode pairs in series, through one middle node | sign change, no figure | | 586 mV, 792 mV at 2.4 ms |
| three diode pairs in series | sign change, no figure | | 1013 mV, 1122 mV at 2.4 ms |
| a p+ junction on VFB in a well on VDDA (pMOS 0.3 by 0.4 um with every terminal on VFB) | 0.576 | 0.494 | -282 mV |
| Cp and Cf both twice their area | 0.657 | 0.640 | 244 mV |
| Qe2 as a pMOS in a well on VDDA, diode-connected from VFB to VA | no figure, VP at 0.43 V | | -1112 mV |

Stacking the pairs adds the middle node's own leakage and the upper devices' body effect, so the bias grows to 0.6 to 1.1 V and the operating point is not even a steady state. The p+ junction injects about 18 times what the two n+ junctions leak at fast (table below), so the element is held as far the other way. Doubling Cp and Cf halves the loss, but the pixel has no room for it. The pMOS half of a complementary pair brings its own p+ junctions onto VFB and a threshold raised by 2 V of body bias, so the element has to be reverse-biased by 1.1 V to carry the injection, and VP falls out of range. None of the five is drawn.

The loss depends on the direction of the step. The schematic core at fast, 100 pA, reads 0.685 and 0.680 (second over first, third over second) for a rise from the forced start, 0.632 and 0.605 for a rise from the steady state, and 0.705 and 0.706 for a 10% fall from the steady state. A fall takes forward bias off the element, so its current can fall by no more than the leakage it carried, while a rise multiplies it. An element held near zero bias, or a larger Cp + Cf at the same At, shrinks both; holding it reverse-biased would only move the exponential to the fall.

### Where the leakage comes from, and a second round of mends

The currents into VFB's terminals at the operating point were read with 0 V sources in series with each terminal (schematic core4 with the column's bias cell, 100 pA, cells of 4fa3cba, a scratch deck). At fast, Qe2's drain junction takes 1.17 fA and Qe1 supplies 1.88 fA; the rest goes to the deck's gshunt of 1e-16 S, which adds 0.14 fA on VFB and again on each probe node. With gshunt at 1e-20 S, Qe2's drain takes 1.04 fA. In the step deck below, gshunt at 1e-20 S in place of 1e-16 S moves VP - VFB from 250 to 244 mV at fast but from 494 to 185 mV at slow, and the part of the step kept at typical from 0.973 to 0.998: at typical and slow most of the element's bias in the decks comes from gshunt, at fast from the junction.

The junctions on their own (a scratch DC deck with the kit's hv MOS corner library: operating points of one device, every terminal on one node at 1.2 V, the n-well on 3.6 V, gmin 1e-20 S):

| Corner, temperature | two n+ diffusions (nMOS 0.3 by 2 um, bulk on VSS) | p+ into the node (pMOS 0.3 by 0.4 um) |
|---|---|---|
| tt, 27 C | 0.37 fA | 0.45 fA |
| tt, 70 C | 2.31 fA | 35.8 fA |
| ff, 27 C | 0.35 fA | 0.47 fA |
| ff, 70 C | 2.14 fA | 38.1 fA |
| ss, 27 C | 0.41 fA | 0.45 fA |
| ss, 70 C | 2.54 fA | 33.9 fA |

The p+ junction grows 80 times from 27 to 70 C and the n+ junction 6 times, so no p+ junction in a well on VDDA tracks VFB's leakage over temperature, and the smallest one carries 18 times too much at fast.

Six more variants were run in a scratch deck: one schematic core4 with the column's bias cell and the supplies and lines of the receptor bench, no readout, the operating point under steady light (no bench conductance), and a 10% step of pixel 0's light at 1 ms. It reads VP of pixel 0 less VP of its unstepped twin, and gives the part of the step at 3 ms that is kept at 31 ms. The cells are those of 4fa3cba with the variant in the photoreceptor, and the options those of the decks (gshunt 1e-16 S).

| Element | fast, 100 pA | fast, 1 nA | fast, 10% fall | typ | slow | VP - VFB at fast |
|---|---|---|---|---|---|---|
| as drawn | 0.846 | 0.836 | 0.980 | 0.973 | 1.000 | 250 mV |
| Qe1 and Qe2 sharing one diffusion on VFB | 0.910 | | | | | 228 mV |
| a second nMOS pair between the adapt switch and the first, 100 fF from the middle node to VSS | 0.990 | 0.990 | 1.002 | VP at 3.29 V, no figure | VP at 2.98 V, no figure | 610 mV |
| the second pair as pMOS 0.3 by 10 um in an n-well on the switch side, 100 fF to VSS | 0.974 | 0.973 | 0.985 | 0.9997 with operating-point hints | 1.001 with hints | 255 mV |
| the same, with the 128 fF from the middle node to VFB | 0.464 | 0.432 | 0.429 | 0.948 | | |
| a p+ junction on VFB in an n-well on VA (pMOS 0.3 by 0.4 um, every terminal on VFB) | 0.980 with hints | 0.980 with hints | 0.973 with hints | 0.969 | 0.996 | 74 mV |
| the same with the shared diffusion | 0.980 | 0.980 | 0.967 | 0.986 | 0.999 | 51 mV |

A second pair with a capacitor on its middle node low-passes the element's drive, so the first pair sees little of the step within the frames. In nMOS its body effect adds 0.36 V at fast and more at typical and slow, where the amplifier then runs into VDDA. In pMOS in its own well it adds only millivolts, but at fast, 70 C it conducts enough for the middle node to follow part of the step within the frames, so 2.6% is still lost; the capacitor must go to VSS, because from the middle node to VFB it carries the drive's charge onto VFB. The operating point of that chain is not unique at typical and slow: without .nodeset the solver settles with VP at the rail. The p+ junction in a well on VA carries VFB's leakage from VA at 50 to 75 mV of reverse bias, where a junction's current grows little with more reverse bias, so a rise adds little; a fall takes it into forward bias, and 2.7 to 3.3% is lost.

None of these is drawn, for three reasons found in these runs:

- Power-down. The n-well of either pMOS variant floats in power-down, on VA or on the switch side, and its junction to the substrate is in neither the kit's MOS models nor the extraction. The kit's deep n-well diode, 3 by 3 um at 1.5 V, as an estimate of such a well, leaks 1.3 fA at 27 C and 162 fA at 70 C (ff, DC operating point). Unless the adapt switch injects more than that, the well falls below VFB and its p+ junction drains VFB, where the budget is 1.6 fC in 100 ms.
- Area. The two pMOS of 0.3 by 10 um need about 26 um of a pixel's width; core4 is drawn at 15,480 um2, 1.20 of 0.0129 mm2, and the plan allows 1.3, about 11 um a pixel.
- The steady state in power-down. The present element from the operating point at fast (a scratch copy of the pd_charge deck with the bench conductances taken out and its start check widened, `--schematic`): while VP collapses, VA stays at 1.58 to 1.62 V, about 0.3 V above VFB, and VFB of pixel 0 (20 pA) gains about 1.0 fC from 25 to 125 ms, against 0.89 fC from the forced start in the same deck. The deck's calibration pass then lost its operating point, so the bench gives no figure from the steady state yet.

A mend therefore needs the leakage gone from VFB, or a low-pass in the element's drive that fits about 11 um a pixel and holds in power-down, and every deck needs a start that reaches the steady state without the solver's choice of operating point.

These failed on the way in this round:

- The first reading of VFB's currents showed 0.28 fA into the gates of Qfb and Qe2 at fast and about 0.4 fA at slow. Cause: each 0 V probe source makes a node of its own, and the deck's gshunt of 1e-16 S hangs on it. Fix: the same reading with gshunt at 1e-20 S shows no gate current, and the text above gives the junction's share from that run.
- The earlier text said that the p+ junction injects about three times what the n+ junctions leak. Cause: that was read back from the element's bias, not measured. Fix: the junctions were measured one device at a time (table above), 18 times at fast, and the text now says so.
- The p+ junction in a well on VA read 0.052 of its step kept at fast. Cause: its operating point failed (gmin and source stepping), and ngspice went on from a transient start with VA below VFB. Fix: a .nodeset on VP, VA and VFB, which gives the 0.980 in the table; the variants marked "with hints" were run that way.
- The pd_charge deck from the steady state stopped in its calibration pass (VP did not stay collapsed). Cause: not found; the pass's operating point with the planted current differs from the plain pass's. Not fixed, so the bench gives no figure from the steady state.

### The drive low-pass

The mend leaves the diode pair and Cp as they were and slows what drives them. The adapt switch Qa now drives a node VB, one pMOS Qu (0.3 by 9 um, in an n-well of its own on VB) is diode-connected from VB to VA, and Ca (cap_cmim 14 by 5.7 um, about 120 fF) holds VA. In steady light Qu carries VA's leakage and the pair's, a few fA at fast, and with Ca it answers a step on VP with a time constant of seconds, so the pair sees little of the step within the frames. Qu has no body effect, so it carries that current at a few mV at fast and under 0.15 V at slow, where VP stays in range.

The variants of this round were run in the scratch step deck of the second round (schematic core4 with the bias cell, the operating point under steady light, a 10% step on pixel 0 at 1 ms, the part of the step at 3 ms kept at 31 ms), and each was then left 300 s in steady light from the joined start with gshunt at 1e-20 S to find its steady state at typ and slow:

| Drive of the diode pair | fast, 100 pA | fast, 1 nA | fast, 20 nA | fast, 10% fall | VP after 300 s at typ / slow |
|---|---|---|---|---|---|
| VP through the switch (before) | 0.846 | 0.836 | 0.808 | 0.980 | 2.09 / 2.26 V |
| an nMOS pair, 1 by 0.5 um, and Ca 100 fF | 0.990 | 0.989 | | 1.001 | 2.49 / 2.71 V |
| the same with Ca 50 fF | 0.980 | 0.977 | | | 2.51 / 2.78 V |
| a pMOS pair, 0.3 by 10 um in a well on VB, and Ca 100 fF | 0.976 | 0.978 | | 0.984 | 2.14 / 2.39 V |
| a pMOS pair, 0.3 by 9 um, and Ca 62 fF | 0.956 | 0.953 | | 0.981 | |
| a pMOS pair, 0.3 by 4.5 um, and Ca 120 fF | 0.953 | 0.950 | 0.940 | | |
| a pMOS pair, 0.3 by 9 um, and Ca 120 fF | 0.978 | 0.976 | 0.972 | 0.985 | 2.13 / 2.38 V |
| one pMOS, 0.3 by 9 um, gate on VB, and Ca 62 fF | 0.996 | 0.996 | | 0.983 | 2.92 / 2.95 V, at the rail |
| one pMOS, 0.3 by 9 um, gate on VA, and Ca 120 fF (drawn) | 0.982 | 0.983 | 0.976 | 0.992 | 2.14 / 2.39 V |

The nMOS pair keeps the most, because it carries the leakage forward-biased, where its conductance is the least that the current allows, but its body effect at VA's 2.2 V puts VP within 0.3 V of VDDA at slow. A pMOS with its gate on VB conducts only its off current towards VA, which cannot carry VA's leakage at 27 C and below, so VP runs into the rail there. With its gate on VA it is a diode from VB, which carries the leakage at every corner. One such device keeps more than a pair, because the pair's second device adds its off current on a rise and conducts as a diode on a fall. Sharing one diffusion between Qe1 and Qe2 on VFB would keep 0.990 with the pMOS pair and Ca 120 fF (as and ps halved in the schematic), but it needs a custom two-gate device and was not drawn. The 9 um of Qu are the most that stands on end in the row of pMOS, and Ca's 14 by 5.7 um are what the capacitor column holds over Cf and Cvp once Cvp gives up 2.85 um of its height (0.24 pF, from 0.30 pF).

core4 is now drawn at 136 by 120 um (16,320 um2, 1.265 times 0.0129 mm2, against 1.3 in the plan). Qu stands on end in its own well between the adapt switch, now the last device of the VDDA well, and the follower's well, with VB joined on Metal2 from the switch to Qu's source and the well tie above it. Ca sits at the top of the column over Cvp, its bottom plate reaching VA's track on a Metal4 strap under Cvp and its top plate reaching VSS's track on a second strap beside the column, with a Metal4 shield on VSS under the plate against Qp's gate (see The long wake). The extraction (sign-off run of 338da86) puts 2.0 fF from VP and 2.2 fF from VB onto VA's 143 fF (Ca and 23 fF of wiring), so VA takes 3% of a step at once, but the extracted core keeps about what the schematic keeps: 0.985 against 0.986 from 10 to 30 ms after a rise at fast on the adapt bench below. No switching line couples onto VA in the extraction.

The fall deck's rise from the steady state at fast now reads, on the extracted core (`signoff sim signoff/megamotioncolumn.toml fall --corner fast --at step=1.1 --at forced_start=0 --at iph=100p,1n` on the tree of this work before its sign-off run):

| Run at fast, extracted core4 | second/first | third/second | mean | tau from the mean, second, third |
|---|---|---|---|---|
| 100 pA | 0.640 | 0.633 | 0.637 | 22.1, 22.4, 21.8 ms |
| 1 nA | 0.639 | 0.629 | 0.634 | 22.0, 22.3, 21.6 ms |

### The start of the decks

The decks still start with VP joined to VFB and VA for the operating point and the first microsecond (forced_start=1), and the steady_ rows start from the operating point at fast, where their pixels at 100 pA and 1 nA pass the settled-start check. Starting every deck from its operating point was tried and given up for three reasons found in these runs:

- At 0 C, and at 27 C with 1 nA, the decks could not compute that operating point. With the element's currents at a few fA and less, gmin stepping, source stepping and the transient operating point all failed with a singular matrix at VFB (the fall deck at slow and typ, extracted core). A homotopy in a bench conductance from VP to VFB and VA, each operating point starting from the last, converged down to 0.3 pS with VP - VFB at 3 mV of the 324 to 347 mV that the element settles to at slow, and failed at 0.1 pS. Nodesets near the steady levels, gmin at 1e-18 S, abstol at 1e-18 A, more gmin and source steps, the sparse solver in place of KLU and gshunt at 1e-18 S all failed the same way, and gshunt at 1e-14 S converged with VP at the rail, because 20 fA on each node then stands in for the leakage (a copy of the slow fall deck of this work, 100 pA).
- The short decks (receptor, range, settle, pd_charge and core4's own bench) with their joins taken out found no operating point at typ and slow on the drawn core either. reltol at 1e-3 converged, but put the four identical pixels at slow up to 8 mV apart in VP. With the decks' gshunt of 1e-16 S the operating point at slow puts VP at VFB + 0.68 to 0.74 V, 2.84 V at 1 nA and 2.95 V at 20 nA, because 0.1 fA on each node then stands in for a junction leakage that is far smaller at 0 C; the adapt bench, with 1e-20 S, finds 324 to 347 mV. The pd_charge deck's calibration pass from the operating point failed because its planted 16 fA, a DC source, had to flow from VFB back through the pair and Qu against Qu's direction of conduction, for which there is no operating point; a plant switched on at power-down passed at fast (1.015 fC), but the deck keeps the joined start, so that change is not kept.
- At fast the operating point converged, but not always to a steady state. In the long wake deck the 20 pA pixel started 2.9 mV high on VFB, and VP then fell by 77 mV within 0.3 ms of the start, so the settled-start check failed. A separate `op` with abstol at 1e-18 A lands 3.3 mV higher on VP, but with abstol at 1e-15 A or 1e-16 A for the whole run VP still fell by 74 to 77 mV, and at 1e-17 A the transient did not finish 0.3 ms in a minute. A 0 V probe in series with one of the pixel's devices changes the outcome: with it on Qa or Qp the pixel started settled, on Qn VP then moved by 2 mV and on Qu by 55 mV. The converged point thus depends on the solver's path, not only on the circuit (copies of the long wake deck cut to 0.3 ms, extracted core, fast). A steady start that solved the operating point again at 1e-18 A in a separate `op` and held VP, VFB, VA, VB and PD of each pixel there by 1 nS for the transient's own operating point and first microsecond started the 20 pA pixel settled, 302 mV forward as on the schematic, in a copy cut to 1.2 ms; holding VP, VFB, VA and VB without PD had left it moving by 0.37 mV, from 16 uV on PD times At. In the decks themselves the 1e-18 A `op` then failed (gmin and source stepping, then a transient operating point that had not finished after a minute) in the long wake deck and in the fall deck at 1 nA, so that start was dropped.
- The joined start is well conditioned at every corner, and with the drive low-pass it no longer hides the fault in the rows it serves. The fall deck's rise at fast reads 0.643 (joined) against 0.634 to 0.636 (steady state) for alpha beta, and the column deck at fast 0.659 against 0.649 to 0.650 for alpha beta, 24.0 against 23.1 to 23.2 ms for tau, 64.3 to 64.6 against 65.0 to 65.3 mV for the first sample and 8.9 against 7.8 mV for false motion (`signoff sim signoff/megamotioncolumn.toml column --corner fast` and the fall deck's rise on the extracted core of this work, once with the join and once from the operating point). Every row holds from either start.

The runs of this work from the operating point at fast, on the extracted core: the column deck (first sample 65.0 / 65.3 mV, alpha beta 0.649 / 0.650, tau 23.1 / 23.2 ms, false motion 7.8 mV, power 5.86 uW), the wake deck (7.1 mV, power-down current 17.75 nA), the spread deck (5.85 mV, mean of ten draws, every draw settled), the power-down bench from every supply (17.73 nA, no line off its level) and the fall deck's rise (table above). They are not part of CI.

The joined start is not the steady state, so the adapt bench shows where the steady state lies and what it does to a step. It runs one extracted core with the bias and buffer from the joined start through 300 s of steady light, with gshunt at 1e-20 S, because at 0 C 1e-16 S would draw more from each node than the junctions leak, and then steps pixel 0's light by 10%. The element settles within that time at every corner (VP - VFB moves by 0.14 mV or less over the last 100 s), and the part of the step kept from 10 to 30 ms after it is 1.001 at typ and slow, against 0.985 at fast:

| adapt bench, extracted core | VP - VFB after 300 s, 100 pA / 1 nA | kept from 10 to 30 ms |
|---|---|---|
| typ | 361 / 387 mV | 1.0010 / 1.0010 |
| slow | 324 / 347 mV | 1.0013 / 1.0009 |
| fast | 249 / 269 mV | 0.9855 / 0.9854 |

These runs are `signoff sim signoff/megamotioncolumn.toml adapt --corner typ,slow,fast` on the tree of this work before its sign-off run. The rows adapt_kept (0.97 or more) and adapt_settled (5 mV or less) hold them at every corner. At typ and slow the element keeps the whole step from its steady state, so the joined start costs nothing there. At fast the steady_ rows carry the steady state, and the joined start of the other decks reads about 0.01 high on alpha beta.

### Power-down with a well on VB

In power-down Qa opens and VB floats with Qu's n-well. The kit's models carry no junction from an n-well to the substrate, so that well's leakage is in neither the schematic nor the extraction. Qa's drain, a p+ junction in the VDDA well, pulls VB up by its reverse current, and the well pulls it down. If the well wins by more than Qa's junction supplies, VB falls until Qu's p+ drain on VA conducts, and Ca then discharges at the difference: 50 fA would take 42 mV from VA in 100 ms of power-down. The pair's forward current falls with VA, so VFB then loses at most its own leakage, about 1 fA, 0.1 fC in 100 ms at fast against the 1.6 fC allowed. This is an estimate, not a simulation.

### The long wake

The long wake row (frames 3 to 8 after 1 s of power-down at fast, one extracted core from the joined start) reads 20.35 mV with the drive low-pass, against 20 mV allowed and 9.2 mV before it, and it stands open in signoff/pending. The same deck reads 13.7 mV on the schematic from the joined start and 16.7 mV on the schematic from the operating point (`signoff sim signoff/megamotioncolumn.toml wake_long --corner fast`, with `--schematic` and with `--at forced_start=0`), so the figure moves by several mV with the start and the extraction. In every version the 20 pA pixel's VP moves by 32 mV within its first millisecond from the joined start, which the forced-start check, 10 mV at 5 us, does not see. These were tried, each run on the extracted core at fast:

| Attempt | long wake |
|---|---|
| the drive low-pass as drawn first, joined start | 20.36 mV |
| the extracted coupling from VAMP onto VA (1.0 fF a pixel, Ca's bottom plate over Qp's gate) taken out of the netlist, a diagnosis only | 7.2 mV |
| every extracted coupling onto VA and VB taken out, a diagnosis only | 7.4 mV |
| the couplings from ADAPTB onto VA and VB taken out, a diagnosis only | 50.5 mV |
| a Metal4 shield on VSS under Ca, which cuts the coupling from VAMP onto VA to 0.42 fF (kept) | 20.35 mV |
| VA joined to VP for 2 ms rather than 1 us, so that Ca follows the receptor's settling from the joined start (not kept) | 20.25 mV |
| the operating point as the start (forced_start=0) | no figure: the 20 pA pixel's VP moves by 70 mV in its first millisecond |
| the held steady start above | no figure: its `op` at 1e-18 A did not converge |

The cause is not found. The figure is not linear in the coupling from VAMP, and it depends on the start, so the run is read as sensitive to the 20 pA pixel's state when power-down begins rather than to one coupling.

The range deck (a stretch row) found no operating point at slow with 20 nA in the sign-off run of 338da86: every pixel collapsed, with VP at 0.10 V, from the joined start, where it read 1.22 dB before the drive low-pass. That was not investigated in this work, and the row is open in signoff/pending.

These failed on the way in this round:

- The nMOS pair in the drive held VP at 2.78 V at slow after 300 s, 0.22 V under VDDA. Cause: its body effect at VA's 2.2 V. Fix: a pMOS in a well on VB.
- One pMOS with its gate on VB ran VP into the rail at typ and slow. Cause: its off current, the most that it passes towards VA, is below VA's leakage there. Fix: its gate on VA.
- The first drawing shorted VA to VSS. Cause: VA's Metal4 strap ran through the tab that joins Cf's shield to the VSS track. Fix: the strap moved 1.5 um to the right; LVS then matched.
- The first drawing of Qu failed DRC on Metal1 and Via1 spacing at its contacts and the switch's source. Cause: a Via1 and a Metal1 strap drawn over the contacts of the kit's device cell, which carry their own. Fix: Metal2 straight from the cell's contacts, with Metal1 only where Metal1's minimum area needs it.
- The adapt bench first read the part kept from 2 to 31 ms after the step, 0.944 at slow. Cause: the receptor's step response at slow overshoots by 5% and settles within about 8 ms, which that window took for adaptation. Fix: the window runs from 10 to 30 ms, the first and third samples' frames.
- The long wake row missed by 0.35 mV, see The long wake. Cause: not found. Fix: none kept; the row is open in signoff/pending.
- The adapt bench's drift figure read 0 when its measures found nothing, because each measure starts at -1 and the drift is their difference. Cause: no check that the steady state and the step were read. Fix: the bench now quits with an error when VP - VFB at 200 s or 300 s is not positive or the step on pixel 0 is under 10 mV.
- The adapt switch drawn 0.6 um wide started the long wake's 20 pA pixel settled in one extraction but not in the next. Cause: the start of that pixel depends on the solver's path (The start of the decks), not on the switch. Fix: the switch is back at 0.3 um.
- The range deck found no operating point at slow with 20 nA in the sign-off run. Cause: not found. Fix: none yet; the stretch row is open in signoff/pending.
- Every deck from its operating point failed at typ (1 nA) and at slow, and in the long wake deck at fast, see above. Fix: none that holds; the decks keep the joined start, with the steady_ rows and the adapt bench beside it, and the item stays open in signoff/pending.

## VRST's source

All 16 resets open together at the end of a wake, and each draws its sampling node's charge from VRST. The column decks drive VRST through 1 kohm with 10 pF on the pin. The wake deck at fast with the capacitor taken out (a copy of the deck of 029b10f, `signoff sim signoff/megamotioncolumn.toml wake --corner fast`, extracted core4) read 22.4 mV against the row's 20 mV, where the sign-off run of 2919e49 reads 7.6 mV with it. The datasheet therefore asks for 10 pF or more on VRST. The column after power-up from zero was not simulated here, so the datasheet gives no figure for it.

## Cost of the sign-off run

Almost all of the sign-off run's CPU goes to the column, wake and spread decks, and in them to the evaluation of about 560 PSP transistors at every Newton iteration. ngspice's own accounting of the column deck at typical, cut to 10.2 ms, gave 227 s of device evaluation in 271 s of transient analysis, with 46,286 iterations for 14,190 accepted and 1,941 rejected time points (`rusage all` in a copy of the generated deck of ff3e2d4). The time points gather at the logic edges. Each edge of SEL, RST, VALID or PIX costs 50 to 77 accepted points, most of them under 1 ns apart while the kit buffers and level shifters switch, and a slot has six such edges. The scan clock's own edges cost about 13 points each, and the maximum step sets the rest.

This machine ran the decks about 1.8 times slower in this work than in the earlier CI runs (the 10.2 ms column deck above took 284 CPU-s against 153 CPU-s recorded before). Every comparison below is therefore made between runs started side by side, with the same load.

| Attempt | Change | Measured side by side | Outcome |
|---|---|---|---|
| 1 | Scan clock made on the digital side: a gated d_osc straight into the sequencer's clock input, with no analog clock edges | column deck, 10.2 ms at typical: 284 CPU-s to 198 CPU-s (with attempt 2), 14,190 to 7,036 accepted points; wake deck at typical: 2,343 to 1,361 CPU-s | taken back, see below |
| 2 | Maximum step 20 us in the column and wake decks (was 5 us), 10 us in the spread deck (was 2 us) | column deck with the analog clock: no change (240 against 166 CPU-s with attempt 1, the same ratio as without it), because the clock's edges set the points; spread draw: 678 to 586 CPU-s, 36,055 to 20,519 points; wake deck: fewer points in power-down | kept |
| 3 | Newton limit per time point (itl4) 30 in place of 10 | column deck, 10.2 ms: the same 31,844 iterations and 1,993 rejected points, so the rejections come from the truncation error, not from failed Newton loops | not kept |
| 4 | Wake reference bounded from the third and fourth frames of scanning (see Wake at the steady level), so the deck scans four frames before power-down, not six | wake deck at typical: 133,528 accepted points on ff3e2d4 against 85,555 in the CI run below | kept |

The digital-side clock ran the column and wake decks at typical with the same figures (first sample 63.31 and 63.12 mV, alpha beta 0.6939 and 0.6928, power 3.929 uW, wake 7.68 mV), but at slow the wake deck failed with 'time reversal' in the Icarus bridge at 0.66 ms. The clock's edges fell inside long analog steps. When the sequencer answered an edge with new outputs, d_cosim cut the step back to that edge, the shorter step failed at the reset's falling edge, and ngspice cut it again to before the time that the co-simulation had already reached, which Icarus cannot undo. The analog clock puts a breakpoint at each edge, so the co-simulation never runs ahead of an accepted time point. A source with breakpoints alone at the clock's edges kept the two in step too, but cost 22 more points an edge (2 ms of the wake deck at slow, scratch copies: 3,726 points against 1,455), which is more than the analog clock. The clock is back on the analog side.

Figures at typical before and after the kept changes, from the recorded sign-off runs of 479885e (before, the decks of ff3e2d4) and 8966301 (after):

| Row, typical | Before | After |
|---|---|---|
| first sample, 100 pA / 1 nA | 63.26 / 63.19 mV | 63.29 / 63.21 mV |
| alpha beta, 100 pA / 1 nA | 0.6946 / 0.6923 | 0.6942 / 0.6925 |
| tau, 100 pA / 1 nA | 27.44 / 27.19 ms | 27.40 / 27.21 ms |
| false motion, 100 pA / 1 nA | 5.49 / 5.50 mV | 5.45 / 5.51 mV |
| active power | 3.929 uW | 3.929 uW |
| spread, mean of 10 draws | 5.60 mV | 5.62 mV |
| wake | 7.70 mV | 9.03 mV, with the stricter reference |
| temporal noise, estimate | 3.76 mV | 3.15 mV, with the corrected weight (see Noise of a sample) |

Every other row's deck is unchanged and reads the same. The shifts of the column and spread rows are within the time-step study of Decay ratio and the time step. The wake row grows because its reference now lies at the far end of the build-up, and on the same six-frame data of ff3e2d4 the new reference reads 9.04 mV against 7.70 mV.

The sign-off run of 8966301 (`.ci/run` on a clean clone in /work/ci12 with ../shared beside it, an empty HOME and nothing else running) passed both configurations and took 49.4 minutes and 354 CPU-minutes (user plus system) on 8 cores, about 177 minutes on 2. Its decks, each on one thread with eight side by side (the time from a run's deck to the end of its log):

| Deck | Runs | Each | All | On 2 cores |
|---|---|---|---|---|
| column | 6 | 23.3 to 25.7 min (65,548 to 67,742 points) | 147.8 min | 73.9 min |
| spread | 10 | 8.6 to 11.0 min (20,502 to 20,579 points) | 98.3 min | 49.2 min |
| wake | 3 | 29.1 to 29.9 min (84,380 to 86,591 points) | 88.3 min | 44.2 min |
| level_shift | 10 | 0.4 to 0.6 min | 5.6 min | 2.8 min |
| startup_mc | 30 | 0.1 min | 3.6 min | 1.8 min |
| settle, startup, noise, pd_charge, range, receptor, buffer_ac, core4's alpha | 25 | under 1 min | 2.6 min | 1.3 min |
| model, flow, sequencer, faults, tests and the rest | | | about 7 min | about 4 min |

A second `.ci/run`, on a clean clone of 3215ce9 (the record above with its documents, laid out the same way), passed with the same figures and took 49.6 minutes and 355 CPU-minutes (user plus system) on 8 cores, the last full CI run.

From the side-by-side ratios, the decks of ff3e2d4 would have taken about 405 CPU-minutes on this machine as it ran here, so the kept changes save about 13%. The run misses the 150 CPU-minutes and the 30 minutes after four recorded attempts, and both stay in signoff/pending with these figures. The digital-side clock would save about another 30% of the column and wake decks once the co-simulation can be kept in step with SPICE at every edge without a breakpoint.

The whole column will be extracted later, so one column deck was run on a flat netlist as a scratch run: the extracted core4 and every schematic block (bias, buffer, level shifters, adapt driver, the 41 kit buffers) flattened into 1,938 top-level cards, with core4's 1,332 extracted capacitors and inner nets named as a flat extraction names them (xcore0_xpix0_vp), and the sequencer in d_cosim as before. At slow, 100 pA, 50.2 ms, it made the same 3,690 equations, 224,961 iterations and 77,727 time points as the hierarchical deck, and byte-identical waveforms and figures, in 21.8 CPU-minutes against 20.5 to 25.4 for three hierarchical runs under the same load. ngspice flattens the hierarchy itself, so what a whole extraction adds is capacitance on nets that exist already. A rough stand-in, 0.3 fF between the terminals of every schematic transistor and 1 fF to VSS on 221 nets, raised the matrix's non-zeros by 2.4% and changed the CPU by under 1% (scratch runs of 2026-12-23 on the column deck of ff3e2d4, with its 5 us step). A column deck on a flat capacitance extraction should therefore cost about what it costs now. RC extraction, which adds nodes, was not tried.

The low-pass stage made the run dearer. Its 32 transistors and the tail diode's 16 fingers per column (a first drawing had 48 fingers a core, see Low-pass stage and a quieter receptor) raise the devices that every column, wake and spread deck evaluates. The sign-off run of e2bd7be (`.ci/run` on a clean clone in /work/ci15 with ../shared beside it, an empty HOME and nothing else running) passed both configurations and took 64.5 minutes and 454 CPU-minutes (user plus system) on 8 cores, about 227 minutes on 2. Its column decks took 30 to 33 minutes each, the wake decks 38, and the spread draws 10 to 14. The figures of that run match those of the `make signoff` run of 672b3bf in every row both measured. The 150 CPU-minutes and the 30 minutes stay open in signoff/pending, and the deck time-outs of the column and wake rows are now 60 minutes so that a loaded machine does not stop them.

The run of 338da86, with the drive low-pass and the adapt bench, side by side: `.ci/run` on a clean clone (../shared beside it, an empty HOME, nothing else running) took 25.6 minutes and 159.5 CPU-minutes (9485.0 s user, 83.4 s system), passed core4, ended SIGNOFF OPEN on the long wake row alone with 41 of 42 rows, with 134 tests and 13087 sequencer checks with none failed, and caught all six planted faults. Right after it on the same machine, a clean clone of a1b9df5 took 28.9 minutes and 194.9 CPU-minutes (11641.7 s user, 54.4 s system) and ended SIGNOFF FAIL on the lock alone. That is 0.82 of a1b9df5's CPU. The adapt bench's six runs take seconds each; the standalone operating points of this work's trials are not in it.

The last full run: `.ci/run` on a clean clone of 6644a60 (338da86's circuits, the adapt bench's checks on its own readings, documents; ../shared beside it, an empty HOME, nothing else running) took 25.1 minutes and 156.7 CPU-minutes (9323.3 s user, 79.7 s system), passed core4 and ended SIGNOFF OPEN on the long wake row alone, 41 of 42 rows, with all six planted faults caught. Against the run of a1b9df5 on the same machine about an hour before (194.9 CPU-minutes, above) that is 0.80, against the 0.45 asked for, and 25.1 minutes against the 20 asked for on 8 cores: both are missed, and the cost stays open in signoff/pending.

### The run at 0.45 of a1b9df5's

Machines here differ in speed by 2.5 times, so the budget is a ratio. `.ci/run` on a clean clone of a1b9df5 (/work/base, ../shared beside it, an empty HOME, nothing else simulating) took 25.0 minutes and 172.0 CPU-minutes (user plus system) on this machine's 8 cores and passed both configurations. The budget is therefore 77.4 CPU-minutes here, and 20 minutes on 8 cores. Each later step of the plan books its own CPU against the 0.45 as a line of the budget table below.

Three changes cut the run, and each was checked against the figures that it could move.

**Scan at 8 ticks a slot.** The sequencer scans 128 ticks a frame, so CLK runs at 12.8 kHz for 100 Hz frames and the clock's edges, which cost about 13 time points each, are halved. SEL[k] is high on ticks 1 to 7 of slot k, VALID on ticks 3 to 5 and RST[k] in the first half of tick 7. The sample comes 391 us after select, twice the 200 us of the settle row, and a whole tick before the reset, which the sequencer testbench checks in every slot (design review D4). The reset is 39 us long. Fewer ticks a slot were not tried: 4 leave no whole tick between VALID and the reset, and 5 to 7 need a slot counter that is not a power of two.

**A stand-in for the logic buffers.** The 41 kit buffers (sg13g2_buf_1, 164 PSP transistors) between the sequencer and the level shifters and on the logic outputs are replaced in the column, wake and spread decks by benches/logic_buffer_standin.inc: 1.4 kohm from the logic level, which the sequencer's bridges set with 0.1 ns edges. In the spread deck, whose bench sources play the sequencer, each source reaches its line through a unity voltage copy. The product netlist (cells/column.spice) keeps the kit buffer in cells/logic_buffer.spice. The logic buffer bench (benches/logic_buffer.sp, `signoff sim signoff/records/records.toml logic_buffer --corner typ,slow,fast` inside `make records` on f2bc60a, 2026-12-24, schematic) drives one level shifter with its line load from each at every corner:

| Logic buffer bench | typ | slow | fast |
|---|---|---|---|
| kit buffer, pull-down / pull-up resistance 50 mV from the rail | 1.02 / 1.78 kohm | 1.33 / 2.39 kohm | 0.95 / 1.33 kohm |
| rise / fall, 10 to 90%: kit | 81 / 55 ps | 105 / 73 ps | 66 / 50 ps |
| rise / fall, 10 to 90%: stand-in | 90 / 87 ps | 87 / 84 ps | 93 / 91 ps |
| level shifter's delay up / down: kit | 4.27 / 1.82 ns | 7.12 / 4.68 ns | 3.34 / 1.17 ns |
| level shifter's delay up / down: stand-in | 4.17 / 1.90 ns | 6.94 / 4.73 ns | 3.29 / 1.22 ns |
| charge from VDDD a cycle: kit / stand-in | 38.7 / 0.06 fC | 28.8 / 0.04 fC | 170.7 / 0.05 fC |

The reset lines are the case of design review D3, because the level shifter's XMn2 pulls RST down through the driver. The column deck now prints each pixel's pedestal, VS against VRST 5 us after its reset opens in frame 2, and the column and wake decks were run with the kit buffers (benches/column_kit_buffers.sp and wake_kit_buffers.sp, `make records`) beside the same decks with the stand-in, at 100 pA:

| Column deck, 100 pA | typ: kit / stand-in | slow: kit / stand-in | fast: kit / stand-in |
|---|---|---|---|
| pedestal, mean of 16 pixels | -2.551 / -2.355 mV | -1.319 / -1.311 mV | -4.219 / -3.958 mV |
| largest difference of one pixel's pedestal | 0.196 mV | 0.009 mV | 0.262 mV |
| first sample | 55.682 / 55.676 mV | 49.864 / 49.867 mV | 64.418 / 64.413 mV |
| alpha beta | 0.66531 / 0.66527 | 0.67389 / 0.67381 | 0.65596 / 0.65592 |
| false motion | 6.35 / 6.48 mV | 4.58 / 4.60 mV | 8.63 / 8.82 mV |
| power | 4.133 / 4.128 uW | 3.083 / 3.083 uW | 6.050 / 5.859 uW |

Every pixel's pedestal agrees within 0.5 mV at every corner, the first sample within 0.01 mV and alpha beta within 0.0001, inside the time-step study's 0.07 mV and 0.0006 (Decay ratio and the time step), so the reset lines take the stand-in too. False motion moves by up to 0.19 mV, which the time-step study does not cover. Scratch copies of the generated column deck, cut to 0.6 or 3 ms and run with `rusage`, gave the iteration counts quoted below; they are not kept. The stand-in draws its lines' charge from the logic level, not from VDDD, so the power row leaves out the buffers' own VDDD current: 4.1 nA at typical (0.005 uW, 0.1% of the row) and 145 nA of leakage at fast, where the row is not judged. The sequencer's own power comes from the flow (below). The stand-in runs in this table were `signoff sim signoff/megamotioncolumn.toml column --corner typ,slow,fast --at iph=100p` with the stand-in of 07e6374, and the sign-off run below, with the operating-point hint of the spread deck in every deck, reads within 0.01 mV and 0.0003 of them; the kit runs are the records of `make records`, and the wake's stand-in side is the sign-off run.

| Wake deck | typ: kit / stand-in | slow: kit / stand-in | fast: kit / stand-in |
|---|---|---|---|
| largest change in frame 3 | 6.21 / 6.34 mV | 4.16 / 4.17 mV | 8.17 / 8.30 mV |
| power-down current | 18.51 / 18.49 nA | 18.11 / 18.11 nA | 20.91 / 20.94 nA |

Both sides were run again with the class-AB low-pass stage (the circuit of 9080239, the kit side by `make records` and the stand-in side by `signoff sim signoff/megamotioncolumn.toml column --corner typ,slow,fast --at iph=100p` and `wake --corner typ,slow,fast`, 2026-12-25):

| Class-AB stage, 100 pA | typ: kit / stand-in | slow: kit / stand-in | fast: kit / stand-in |
|---|---|---|---|
| pedestal, mean of 16 pixels | -2.554 / -2.360 mV | -1.324 / -1.315 mV | -4.217 / -3.957 mV |
| largest difference of one pixel's pedestal | 0.194 mV | 0.009 mV | 0.260 mV |
| first sample | 54.511 / 54.492 mV | 48.445 / 48.447 mV | 63.523 / 63.519 mV |
| alpha beta | 0.67381 / 0.67378 | 0.68527 / 0.68527 | 0.66122 / 0.66114 |
| false motion | 6.22 / 6.19 mV | 4.43 / 4.45 mV | 8.53 / 8.74 mV |
| wake, largest change in frame 3 | 5.88 / 5.76 mV | 6.87 / 6.86 mV | 7.48 / 7.63 mV |

The stand-in still agrees with the kit buffers within 0.26 mV on every pixel's pedestal, 0.02 mV on the first sample and 0.0001 on alpha beta.

**Decks cut to the frames they read.** Each cut was first tried on the recorded waveforms of the baseline run of a1b9df5 on this machine, by reading the figures from fewer frames of the same runs:

| Cut | Figure, full / cut (a1b9df5's waveforms) |
|---|---|
| column deck, five frames to four (three ratios to two) | alpha beta 0.6674 / 0.6679 at typ, largest move 0.0011 at slow; first sample unchanged; false motion up by 0.1 mV at most |
| spread deck, four frames to three | mean of the ten draws 5.440 / 5.468 mV |
| wake deck, four scanned frames before power-down to three (reference from frames 2 and 3 in place of 3 and 4) | 5.95 / 6.08, 3.95 / 3.99 and 7.71 / 7.87 mV at typ, slow and fast; the bound on the remaining build-up grows from 0.5 to 0.8 mV to 0.8 to 1.2 mV |

The wake figures with the earlier reference are a proxy, because a run with one scanned frame fewer enters power-down with less of the build-up, but the reference grows stricter, never looser. The column's alpha beta moves by up to 0.0011 where the time-step study moved it by 0.0006, because the estimate drops the ratio of frames 3 to 4. The decay is converged to 0.005 (Decay ratio and the time step), and the two-ratio estimate is used from here on.

**Figures against a1b9df5's record.** Every row of the specification is met at every corner in the run below. The rows move from the record of a1b9df5 (doc/figures of that commit) by the new sampling instant and reset width. The model, rerun on the same block figures with one change at a time, gives alpha beta 0.0022 lower from the reset of 39 us (the share of the kick that VPF recovers while VS is held does not reach VS) and 0.0002 higher from the earlier sample. The first sample comes 78 us earlier after the step, so VPF has settled a little less (0.04 to 0.08 mV lower). The power row reads 0.005 uW lower at typical without the buffers' VDDD current. The spread's mean of ten draws reads 5.85 mV against 5.44 mV: the stand-in removed 164 transistors from the deck, so each seed now draws other mismatch values for the devices that remain, and ten draws scatter by about that much.

These designs failed on the way:

- The first stand-in was two behavioural conductances, from VDDD and to VSS, switched by the logic level, so that VDDD kept supplying each line's charge. Its edges and delays matched the kit buffer, but ngspice's convergence test on a behavioural current (against an absolute tolerance of 1 pA) took 5 to 8 times the Newton iterations of the kit buffers, and a 0.6 ms copy of the column deck ran 4 times slower. Smooth weights (tanh) and weights flat at the rails did not help.
- A resistor straight from the logic level works behind the sequencer's bridges, but not on the spread deck's bench pulse sources when SEL and RST both carry it: a 0.5 ms copy took 4,578 Newton iterations against 924 to 1,192 with the stand-in on SEL alone or on RST alone, and about 1,000 with a voltage copy between source and resistor, which the spread deck now has. A first commit (f2bc60a) put that voltage copy inside the stand-in for every deck. Its column and wake runs at fast then took 19 to 20 minutes or more against 7 to 8 at typ and slow, where the resistor from the bridges had taken 7.4 minutes at fast, so the copy stays in the spread deck alone; the CI run of f2bc60a was stopped for this and its figures are not used.
- A first try at switching the decks between the stand-in and the kit buffers used ngspice's .if around two .include lines. ngspice kept the first definition whatever the parameter, so a spread draw meant to test the stand-in ran the kit buffers. The kit decks are now separate files that include the same rig and measures.
- With the reset held twice as long, a model test at 1 Hz frames (test_decay_with_fast_stages_is_alpha_beta_less_the_held_part) missed its 1e-6 relative tolerance by 1.5e-6. The residue scales with the test's step, because the follower's law is exponential, so the test's small step is now 0.1 uV (was 1 uV), which keeps the linear case that the test is about, at the same tolerance.
- With the new netlist each seed draws other mismatch values, and two of the ten spread draws at typical (07e6374) and two of three at slow (`make records`, f2bc60a) lost their operating point in the pad's ESD diode (diodevdd_2kv, 'timestep too small' at the initial time point after gmin and source stepping failed), the same diode as the earlier stop at 14.4 ms. A nodeset on COL and AOUT at the no-motion level (2.0 V) brought both typical draws through in a scratch run and all ten in the sign-off run; it moved alpha beta by up to 0.0003 and the first sample by under 0.01 mV. The slow draws were not rerun with it, so the item stays in signoff/pending.

**The run.** `.ci/run` on a clean clone of 83e70a4 (/work/ci, ../shared beside it, an empty HOME, nothing else running) passed both configurations and took 14.7 minutes and 103.5 CPU-minutes (user plus system) on 8 cores, 0.60 of a1b9df5's CPU and within the 20 minutes. Its decks, each on one thread with eight side by side (the time from a run's deck to the end of its log), against the run of a1b9df5 on the same machine:

| Deck | Runs | a1b9df5, each | a1b9df5, all | 83e70a4, each | 83e70a4, all |
|---|---|---|---|---|---|
| column | 6 | 11.6 to 11.9 min (66,040 to 68,394 points, five frames) | 70.6 min | 5.6 to 6.1 min (35,071 to 36,063 points, four frames) | 34.7 min |
| spread | 10 | 4.3 to 5.3 min (20,978 to 21,142 points, four frames) | 48.5 min | 2.9 to 3.4 min (13,941 to 14,026 points, three frames) | 31.0 min |
| wake | 3 | 13.9 to 14.5 min (84,952 to 87,219 points) | 42.5 min | 7.2 to 7.7 min (48,338 to 49,322 points) | 22.4 min |
| level_shift | 10 | 0.20 to 0.23 min | 2.1 min | 0.25 to 0.38 min | 3.3 min |
| startup_mc | 30 | 0.05 to 0.07 min | 1.7 min | 0.06 to 0.11 min | 2.3 min |
| settle, startup, noise, pd_charge, range, receptor, buffer_ac, core4's alpha | 25 | under 0.5 min | 1.5 min | under 0.7 min | 2.0 min |
| model, flow, sequencer, faults, tests and the rest | | | about 5 min | | about 8 min |
| whole `.ci/run` | | 25.0 min wall | 172.0 CPU-min | 14.7 min wall | 103.5 CPU-min |

The long decks fell to about half, but the short decks, whose netlists did not change (level_shift, startup_mc, settle, noise), took 1.4 to 1.5 times longer than in the run of a1b9df5, so the machine ran slower during this work than when it ran a1b9df5. A copy of a1b9df5's column deck at typ, run beside the new one, had used 13.4 CPU-minutes when it was stopped against 11.7 minutes in its own run, and the new deck 8.3. With the short decks' factor the run would sit near 0.44 of a1b9df5's, but that is not a side-by-side figure, so the budget stays open in signoff/pending with the measured ratio. The next levers are the wake deck's two wake frames, whose clock costs as much as a scanned frame's, and the spread deck's maximum step of 10 us, which the ESD diode's stops set (Spread deck).

| CPU budget against a1b9df5 on one machine | CPU-minutes | Share |
|---|---|---|
| a1b9df5's `.ci/run` | 172.0 | 1.00 |
| budget | 77.4 | 0.45 |
| this run (scan at 8 ticks, stand-in, cut decks) | 103.5 | 0.60 |
| the same decks again, `.ci/run` on a clean clone of db4533a (documents only changed), the last full CI run | 100.2 (14.0 min wall) | 0.58 |
| a fall as fast as a rise: the fall deck (6 runs) and the long wake (1 run), on the run of 33b3369 below | 15.3 | |
| power-down from every supply: the pd_supplies bench and its planted fault (the flow and one run each), a keeper in each of the 35 level shifters in every deck, on the run of 608dc03 below | 11.8 more than 2919e49's | |
| the analog column drawn whole | not built | |
| wake on motion | not built | |

The class-AB stage's run was measured side by side with a1b9df5 on 2026-12-25: `.ci/run` on a clean clone of a1b9df5 (/work/ci_base, ../shared beside it, an empty HOME, nothing else running) took 17.8 minutes and 126.2 CPU-minutes (user plus system) and ended SIGNOFF FAIL on the lock alone, because the locked limits changed after that commit; right after it, `.ci/run` on a clean clone of 33b3369 took 12.3 minutes and 72.4 CPU-minutes and passed both configurations. That is 0.57 of a1b9df5's CPU on the same machine, within the 20 minutes. Its decks, each on one thread, eight side by side (from a run's deck to the end of its log):

| Deck | Runs | a1b9df5, each | a1b9df5, all | 33b3369, each | 33b3369, all |
|---|---|---|---|---|---|
| column | 6 | 8.3 to 8.9 min | 51.6 min | 3.2 to 3.3 min | 19.4 min |
| wake | 3 | 10.2 to 11.0 min | 31.3 min | 4.1 to 4.3 min | 12.5 min |
| spread | 10 | 3.2 to 4.0 min | 35.8 min | 1.7 to 1.8 min (default solver, 20 us) | 17.5 min |
| fall | 6 | | | 1.7 to 1.8 min | 10.5 min |
| wake_long | 1 | | | 4.8 min | 4.8 min |
| whole `.ci/run` | | 17.8 min wall | 126.2 CPU-min | 12.3 min wall | 72.4 CPU-min |

The last full run, `.ci/run` on a clean clone of 2919e49 (the same decks, the one-core rig sharing cells/column_blocks.inc; ../shared beside it, an empty HOME, nothing else running) later the same day, took 12.7 minutes and 74.4 CPU-minutes (4443.8 s user, 17.8 s system) and passed both configurations, with 31 of 31 rows, 117 tests and 13087 sequencer checks with none failed: 0.59 of a1b9df5's 126.2 CPU-minutes above. A second run of a1b9df5 begun right after it was cut off by a restart of the machine and gave no figure.

With VDDD removed in power-down, the pd_supplies bench and a keeper in every level shifter, `.ci/run` on a clean clone of 608dc03 (the same way, the same day) took 14.6 minutes and 86.2 CPU-minutes (5145.4 s user, 26.0 s system), passed both configurations with 33 of 33 rows, and is 0.68 of a1b9df5's. The pd_supplies bench took 138 s at fast. Summed over their runs, the column decks took 14%, the wake decks 20% and the spread draws 16% longer than in 2919e49's run, while the fall and long wake decks took about as long as before (from each run's deck to the end of its log). With two keepers a shifter, the run of c40a484 had taken 17.1 minutes and 98.1 CPU-minutes.

The run of 96fb828, which adds the two fall runs and the model run from the steady state at fast, took 14.3 minutes and 86.2 CPU-minutes (5144.1 s user, 26.6 s system) the same way, 0.68 of a1b9df5's, and ended SIGNOFF OPEN on the seven steady_ rows alone.

On a later machine of the same kind, on 2026-12-25 and side by side: `.ci/run` on a clean clone of 4fa3cba (the shifters sharing one latch; ../shared beside it, an empty HOME) took 28.5 minutes and 171.2 CPU-minutes (10177.4 s user, 95.9 s system), with about one CPU-minute of short single-thread simulations of this work alongside, and ended SIGNOFF OPEN on the seven steady_ rows alone; right after it, with nothing else running, a clean clone of a1b9df5 took 41.5 minutes and 286.0 CPU-minutes (17083.2 s user, 78.5 s system) and ended SIGNOFF FAIL on the lock alone. That is 0.60 of a1b9df5's CPU. This machine ran a1b9df5 2.3 times slower than the machine of the 126.2 CPU-minutes above, and the run of 4fa3cba misses the 20 minutes on it. After them, with nothing else running, a clean clone of 4d7441b (4fa3cba's circuits and decks, documents changed) took 34.4 minutes and 205.9 CPU-minutes (12236.7 s user, 115.2 s system) on the same machine, with the same verdicts and the same 33 of 40 rows: 0.72 of a1b9df5's run there. The same decks thus took a fifth more CPU within the hour, so a ratio taken from runs an hour apart carries that much doubt.

The last full run, side by side: `.ci/run` on a clean clone of 15fa33b (4fa3cba's circuits and decks, documents changed; ../shared beside it, an empty HOME, nothing else running) took 30.3 minutes and 184.6 CPU-minutes (10977.0 s user, 101.1 s system), passed core4, ended SIGNOFF OPEN on the seven steady_ rows alone with 33 of 40 rows, 134 tests and 13087 sequencer checks with none failed, and caught all six planted faults. Right after it on the same machine, a clean clone of a1b9df5 took 33.1 minutes and 232.0 CPU-minutes (13857.0 s user, 62.1 s system) and ended SIGNOFF FAIL on the lock alone. That is 0.80 of a1b9df5's CPU against the 0.45 asked for, and 30.3 minutes against the 20 asked for on 8 cores: both are missed, and the cost stays open in signoff/pending. Across the three side-by-side pairs of this day the ratio ran from 0.60 to 0.80 on this machine for decks whose content did not change, so the run's true ratio is known to no better than that.

Design review
=============

The plan of the column was reviewed before design work by reviewers who had no part
in it, working by hand from the requirements, the plan and the kit's model files.
A second review of the plan followed. Each fault they showed is listed here with the
case that fails, how serious it is, what was changed, and the bench or test that
covers it now. "Not run yet" means that no simulation covers the case so far.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - An nMOS follower with its bulk on VSS has a gain of 0.70 to 0.79 and the
       amplifier's finite gain costs At/(kappa A0). At ss, 3.0 V, 0 C the pad sees
       38 to 42 mV for a 40 mV limit.
     - blocks first_sample
     - pMOS follower in its own n-well tied to its source; amplifier gain of 600 or
       more; At of 23 (C3 below); budget carried to the pad.
     - column bench at every corner, both photocurrents
   * - R2
     - An nMOS adapt switch leaks 1 to 24 pA at ff, 70 C while VP is collapsed, and
       drains VFB through the element far beyond 0.4 fC in 100 ms.
     - blocks wake at fast
     - pMOS adapt switch, n-well on VDDA, gate at VDDA in power-down.
     - Superseded by C1: the pMOS switch's gate-induced drain leakage at VDDA gate
       bias was still 30 fC in 100 ms; pd_charge and wake benches at every corner
   * - R3
     - Resets held through frame 1 load VP with C while it recovers from 0 V, so
       VP is still short when the resets open.
     - blocks wake
     - Superseded by S1: resets are now held through two wake frames and the
       receptor is fast enough to settle with C as its load.
     - wake bench at every corner; sequencer testbench (wake sequence)
   * - R4
     - Power-down waited for clock edges, so a stopped CLK could leave the bias on,
       and a short EN-low pulse could leave it off with EN high.
     - blocks pd_current
     - Power-down asserted asynchronously by EN low, released through a two-flop
       synchroniser.
     - sequencer testbench (CLK stopped one edge after EN falls, EN-low pulses of
       1 to 3 ticks); wake bench with CLK stopped
   * - R5
     - An nMOS-only reset at ss, 3.0 V, 0 C with VRST at 1.8 to 2.0 V leaves up to
       32% of each sample on VS.
     - costs margin
     - VRST is 1.2 V (1.0 to 1.4 V), where the nMOS keeps 0.6 V of overdrive. The
       transmission gate of the plan was dropped again because its pMOS leaks into
       VS at fast (design notes).
     - column bench at slow with VRST at 1.0 and 1.4 V (`make records`, design
       notes)
   * - R6
     - The reset's charge injection leaves a pedestal that the rebound builds up by
       1/(1 - alpha beta), which moves the measured ratio.
     - costs margin
     - The stepped pixel is measured against the same-frame mean of the unstepped
       pixels, and the pedestal is cancelled at its source (C2). The model is to
       carry the rest.
     - extractor test with a synthetic pedestal; spread bench (pedestal part);
       model: not built yet
   * - R7
     - VALID fell on the edge that starts RST, and the quoted instant was VALID's
       rise.
     - minor
     - VALID on ticks 7 to 13 of 16, sample at its fall, RST[k] in the first half
       of tick 15. With 8 ticks a slot VALID is on ticks 3 to 5 and RST[k] in the
       first half of tick 7 (D4).
     - sequencer testbench; extractor test of the sampling edge
   * - R8
     - A deselected follower's source floats and kicks VS at select; 2.7 mV still
       reaches AOUT after 200 us.
     - blocks settle
     - Superseded by S2: every follower keeps its own constant 40 nA.
     - settle bench with real pixels at slow (1.38 mV)
   * - R9
     - CI time did not close for 6-frame column runs.
     - blocks the CI budget
     - CLK stopped in the wake bench's power-down, spread over 3 frames, run times
       measured.
     - run times in the design notes
   * - R10
     - The MIM Miller capacitor drops to 0.9 times at the fast corner, costing
       about 2.4 degrees of phase margin.
     - costs margin
     - Aim for 64 degrees at typical.
     - buffer_ac at every corner
   * - R11
     - Power-down current at ff, 70 C with 1 nA on every pixel is 20 to 45 nA.
     - costs margin
     - Budget of 35 nA; long-channel level shifter pull-downs; the level shifter
       draws nothing from VDDD.
     - wake bench at fast
   * - R12
     - alpha beta holds only while the element leaks 4 to 15 fA or less at ff, 70 C.
     - costs margin
     - Long narrow nMOS element devices, with their bulk on VSS.
     - column bench at fast; pd_charge bench (element leakage in power-down). The
       receptor bench no longer prints the element current, because it probes
       nets only (C6).
   * - S1
     - At wake, VS was held at VRST while VP collapsed, then released. VP's 1.1 V
       recovery lifts VS by about 1 V, and one reset removes only alpha beta of it
       a frame: samples 0.70 V high in frame 2 and 0.49 V high in frame 3.
     - blocks wake
     - Every RST is held, BLANK on and VALID low through two wake frames; ADAPT
       closes at tick 96 of 128 of the second; the resets open together at its end and
       scanning starts in frame 3.
     - sequencer testbench (wake sequence); wake bench at every corner (typical
       6.6 mV; fast misses, see R2)
   * - S2
     - With a 5 nA keeper and a 100 nA column source, selection raises a
       follower's current 21 times, so its source steps by about 95 mV and kicks
       VS by about 19 mV, of which 7 to 9 mV drifts back within the settling window.
     - blocks settle
     - No column current source. Each follower, the blank reference's too, has
       its own constant 40 nA.
     - settle bench with real pixels at slow (1.38 mV)

Review of the first cut
-----------------------

The first cut of the column was then read as at a design review: its netlists,
benches, waveforms and sign-off results, with further hand checks of the repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The pMOS adapt switch, gate at VDDA in power-down, leaks about 0.3 pA into
       VA at ff, 70 C, mostly gate-induced drain leakage. VFB gains 30 fC in
       100 ms and the wake bench reads 260 mV in frame 3 at fast.
     - blocks wake at fast
     - An adapt line driver holds the switch's gate at 4/7 of VDDA in power-down,
       and the switch is 0.3 um wide. VFB gains 0.15 to 0.25 fC on the extracted
       core at the three corners and 0.13 to 0.26 fC at the crossings, against
       1.6 fC (the 1.95 fC once read at slow_bcs was the rounding error of L2).
     - pd_charge bench at every corner, which calibrates itself with a planted
       16 fA; wake bench at every corner, and once at 100 pA at fast (0.45 mV,
       schematic)
   * - C2
     - The wake deck's reference frame and its frame 3 both follow a held reset, and
       the spread deck read frame 3, so neither saw the reset pedestal's build-up
       to p'/(1 - alpha beta), about 13 mV.
     - hides a binding miss
     - An nMOS with its gate on VS and source and drain on RSTB returns the
       switch's charge, and the switch is 2.55 um wide so that the two balance
       on the drawn core with the level shifters' edges (pedestal 1.4, 1.8 and
       -1.0 mV at typical, slow and fast, see L3). The wake bench takes its
       reference in the sixth frame of scanning, within 0.8 mV of the steady
       level, and the spread deck reads its fourth frame, where the pixels'
       differences have settled.
     - wake bench at every corner; spread deck with its parts; the frame table
       in the design notes
   * - C3
     - At is 42 against the specification's "near 20", answering the kit antenna
       diode's soft-breakdown current, and doubles the receptor's noise.
     - departs from the specification
     - At = 23.2 (Cf 39.8 fF, Cp 882 fF), C = 125 fF; the bench photodiode is a
       current source with 74 fF. One record run keeps the kit diode.
     - column bench at every corner, both photocurrents; column_kit_diode record
   * - C4
     - alpha beta reads 0.756, 0.721 and 0.744 with a 1, 5 and 20 us step.
     - makes model_alpha_beta meaningless
     - The cause was the MIM model's rounding on the floating nodes (L2). With
       the top plates on the driven nets the ratio moves by 0.0006 at most from
       a 20 us to a 1 us step, on the schematic and on the extracted core.
     - convergence table in the design notes
   * - C5
     - CI took 146 CPU-minutes and 26.9 minutes; a 2-core machine must still finish
       within 120 minutes, and the steady level and the extracted core add work.
     - can stop every landing
     - The spread deck runs without the sequencer and reads its fourth frame, and
       the wake bench's clock no longer places breakpoints in power-down. The last CI
       run took 158 CPU-minutes and 30.1 minutes; the wall time is listed in
       signoff/pending.
     - CI run times in the design notes
   * - C6
     - receptor.sp and range.sp probe devices inside core4, and the column decks
       reach its inner nets through the column subcircuit; on the extracted core
       these probes are void or silently float.
     - breaks the extracted sign-off
     - Nets only, core4 at every deck's top level, and every deck quits when a
       pixel is not at its adapted level 5 us in.
     - every deck on the extracted core
   * - C7
     - spread reads 13.8 mV against 15 mV in frame 3.
     - costs margin
     - Taken where the pixels' differences have settled (fourth frame, with a
       printed bound of 0.5 to 1.3 mV on what more frames would add), with its
       parts: 5.6 mV, the mean of 10 draws on the extracted core (3.0 to 8.2 mV).
       The follower part is 3.0 to 7.9 mV and the change of VS over the frame
       0.3 to 0.5 mV, since the MIM repair (L2) removed the rounding error on VS.
     - spread deck
   * - X1
     - Decks run at the corners that the specification's ranges allow beyond the
       locked three: ff at 3.0 V and 70 C, and passives against transistors.
     - finds hidden misses
     - Run once for bias, level shifter and buffer (design notes); the receptor,
       settle, pd_charge and column runs of `make records` are listed where not run.
     - `make records`
   * - X2
     - Matching of the bias start-up and of the level shifters.
     - finds hidden misses
     - Rows of the project's own: startup_mismatch at every corner and
       level_shifter_flip at the slow corner, 10 draws each.
     - startup_mc and level_shift benches
   * - L1
     - The first drawn core4 routed COL across the VAMP spine; a select step kicked
       every receptor (1.83 mV settling error at slow, extracted).
     - blocks settle once drawn
     - VAMP spine moved to the left edge, where no switching line crosses it
       (0.21 mV).
     - settle bench on the extracted core
   * - L2
     - On the extracted core the receptor bench read an overshoot of 20 to 39%
       (1.0% on the schematic), and the figure changed with the solver's options.
       The kit's MIM model has 55 mohm in series with its top plate, which was on
       VFB and VS, so the charge on those floating nodes was resolved only to a
       few femtoamps.
     - voids the extracted sign-off
     - Top plates on the driven nets and bottom plates on VFB and VS, with a
       Metal4 shield on VSS under Cp and Cf. The receptor bench reads 0% on the
       extracted core at every corner and crossing.
     - receptor bench at every corner; the decay convergence table
   * - L3
     - With the level shifters' edges and the drawn core's 0.30 fF from RSTB to
       VS, each release left +22.6 mV on VS, and the column mean built up by
       15 mV after a held reset.
     - costs wake and spread margin
     - Reset switch widened from 0.84 to 2.55 um: 1.4, 1.8 and -1.0 mV at
       typical, slow and fast.
     - pedestal table in the design notes; wake and spread benches
   * - L4
     - The drawn core's wiring lowered alpha beta from 0.736 to 0.632 at typical
       and tau to 21.7 ms, against a lower limit of 20 ms.
     - costs tau margin
     - C raised from 125 to 164 fF: alpha beta 0.69 and tau 27 ms at typical on
       the extracted core.
     - column bench at every corner
   * - M1
     - In the model's node deck the operating point hung on femtoamps through
       10 Tohm stand-ins for the diode pairs, and two identical AC runs gave
       node capacitances 8% apart.
     - voids the model's capacitances
     - 1 Gohm stand-ins for the capacitances, 10 Tohm only for the noise; the
       deck repeats one AC run and stops if the two differ.
     - model bench at every corner
   * - M2
     - With every pixel deselected at the start, the decay deck's operating point
       fell into a collapsed receptor at slow and the deck carried on, because an
       unsaved vector turned its start check into a warning.
     - voids the transistor decay
     - Pixel 0 selected while the resets are held; the start check reads VFB
       against VP; the bench fails on any error or checkvalid line in a log.
     - model bench at every corner
   * - M3
     - A twin pixel read half a frame after the stepped one carried its first
       release into its baseline, and the transistors' alpha beta read 0.730
       against 0.698.
     - voids model_alpha_beta
     - The twin is reset and read at the same instants and never selected.
     - model bench; design notes, Model of the pixel
   * - M4
     - With the reset lines driven by bench sources, the pedestal read -13 to
       -15 mV and the model's error 0.013 to 0.022, against 0.005 to 0.007 with
       the column's level shifters.
     - costs model margin
     - The model's decks drive the reset lines through the level shifters.
     - model bench at every corner
   * - M5
     - The sequencer's testbench did not release RST_N during power-down, start
       asleep from unknown flops, drop EN inside a wake frame, or count unknown
       outputs apart; a stray $finish read as a pass.
     - hides logic faults
     - Scenarios added, unknown outputs counted, every state must be reached,
       an early end fails.
     - sequencer bench (logic_bench) and its planted fault
   * - M6
     - The ready latch's gate is RST_N, so the timer leaves the paths from the
       latch to the mode registers, ADAPT and BIAS_EN unclocked.
     - untimed paths
     - None needed for the registers: the latch changes only while EN or RST_N
       holds every register cleared. The paths to ADAPT and BIAS_EN are
       asynchronous by design and stay without a bound.
     - flow bench (logic_slack_slow, logic_slack_fast); the constraints' comment

Review of the plan beyond the specification
-------------------------------------------

Each finding of the review of the plan's steps beyond the specification is
covered by the run named here, or waits for the step that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - The noise budget left out Qfb's channel noise, set the amplifier's noise
       by its bias rather than by the load on VP, and weighted the frame
       difference by 2 where the reset's feedback makes it 2/(1 + alpha beta).
       A transient check over 30 frames scatters by about 13%.
     - the noise row cannot be met as planned
     - The noise bench and the model weight VPF's noise by the frame weight of
       the reset's feedback, with the share r of the kick that the low-pass
       stage leaves after a frame, integrated in closed form. The low-pass
       stage sets the bandwidth after the gain, the amplifier runs at 4 nA,
       and Qn, Qs and Qfb have larger gates against flicker noise. The sample
       noise is 0.73, 0.67 and 0.84 mV at typical, slow and fast on the
       extracted core (CI run of e2bd7be). The transient check over 210
       frames is in the design notes.
     - noise bench at every corner; `make noise-shares`; model tests of the
       weight; `make noise-transient`
   * - B2
     - A window comparator against the blank reference fires on static offsets
       of about 6% of the pixels.
     - blocks wake on motion
     - Correlated double sampling of each pixel's own reset level, in the plan.
     - not run yet (wake on motion)
   * - B3
     - A slower receptor loop fails the wake row at slow, because C loads VP
       while the resets are held.
     - blocks wake at slow
     - A low-pass stage between VP and C (a source follower into Clp). The
       receptor's own loop stays fast (0.2 to 0.4 ms) and C no longer loads
       it. In power-down the stage loses its bias and VPF follows VP down,
       and after enable it comes back with VP while the resets are held.
     - the wake deck at every corner, which prints VP's and VPF's return at
       the start of the first scanned frame; the lowpass_tau row and its
       planted fault
   * - B4
     - 150 CPU-minutes does not close by the scan clock alone, and a flat
       extraction may make every deck slower.
     - the CI budget stays open
     - Four attempts, recorded in the design notes: the clock on the digital
       side (30% less CPU, but the co-simulation fell behind SPICE time at slow,
       so it was taken back), a longer maximum step, a larger Newton limit (no
       gain), and a wake reference bounded from two frames, which removes two
       scanned frames. A flat netlist of the column costs the same as today's.
     - the deck table and the flat run in the design notes; signoff/pending
   * - B5
     - Four core4 at 1.5 times and the stock flow's sequencer die already fill
       the macro's area budget.
     - blocks the macro area
     - A budget of 0.10 mm2 by block, in the plan. core4 with the low-pass
       stage measures 129 by 120 um, 1.20 times before, so four take
       0.062 mm2 of the 0.067 mm2 budgeted.
     - core4's sign-off (DRC, LVS); the rest not run yet (macro drawn)
   * - D1
     - A filter on VAMP that cuts its noise needs a time constant of 16 to 30 ms,
       against under 1 ms for the bias to settle at wake; at frame 3 the
       amplifier current would still be 1% short.
     - blocks wake
     - In the plan: the filter is shorted from enable until the ADAPT tick, or
       VAMP is made quieter with larger devices and a cascode on MN5.
     - not run yet (the quieter bias is built with the analog column)
   * - D2
     - Cascode compensation at the pair's 25 nA puts its zero on the
       unity-gain frequency and leaves the inner pole pair barely damped.
     - blocks buffer_phase_margin, settle
     - In the plan: the cascode gets its own current, about ten times the
       pair's.
     - not run yet (the buffer that rejects the supply is built with the
       analog column)
   * - D3
     - The level shifter's XMn2 pulls the reset line down through the logic
       buffer, so a stand-in for the buffer could move the reset pedestal, which
       builds up to about three times its size after a held reset.
     - could pass wake and model_alpha_beta on a driver the chip does not have
     - The stand-in (a copy of the logic level behind 1.4 kohm, the kit
       buffer's output resistance at typical) was compared with the kit buffer
       on every one of the 41 lines. The pedestal on VS 5 us after release
       agrees within 0.26 mV for every pixel at every corner, the first sample
       within 0.01 mV and alpha beta within 0.0001, so the reset lines use it
       too.
     - column deck at every corner with the kit buffers and with the stand-in
       (`--at kit_buffers=1`), the wake deck likewise, and the logic buffer
       bench (benches/logic_buffer.sp); design notes, Cost of the sign-off run
   * - D4
     - With 8 ticks a slot, VALID on ticks 4 to 6 would fall on the edge that
       raises RST, and a pad-side sampler a fraction of a microsecond late
       would read the reset.
     - blocks first_sample as the user reads it
     - VALID on ticks 3 to 5: the sample comes 391 us after select and a whole
       tick before the reset.
     - sequencer testbench, which checks in every slot that RST[k] rises one
       tick after VALID falls (it fails 316 times with VALID on ticks 4 to 6)
   * - D5
     - The two cheaper scans alone leave the run near 0.46 of its cost before,
       because the short decks, the model, the flow and the tests gain nothing.
     - the budget stays open
     - The decks simulate only the frames that their figures read: the column
       deck four frames, the spread deck three, the wake deck three before
       power-down. Each cut was checked on the recorded waveforms of the run
       before it.
     - the deck table against a1b9df5, side by side on one machine, in the
       design notes
   * - D6
     - A 10% fall slews VPF through the 3.5 pA tail: second/first 0.820 at
       slow. After 1 s of power-down, fast, frame 4 reads 20.4 mV.
     - blocks alpha_beta, wake
     - Class-AB follower with a translinear replica.
     - fall and wake_long decks
   * - D7
     - VRST through 1 kohm with no capacitor reads 22.4 mV at fast after a
       wake. Power-up was not described.
     - blocks wake for some users
     - Datasheet asks for 10 pF on VRST and describes power-up.
     - wake deck at fast without the capacitor
   * - D8
     - VDDD stays on in power-down, and the sequencer's cells and the 41 kit
       buffers leak 1.3 uA at fast against 50 nA.
     - blocks pd_current
     - VDDD is removed in power-down; keepers hold the level shifters.
     - pd_supplies and wake decks
   * - D9
     - Steady light leaves the element forward-biased at 70 C; from that state
       alpha beta reads 0.565 to 0.580 at fast.
     - blocks alpha_beta, tau, model_alpha_beta
     - A pMOS in its own well and 120 fF low-pass the element's drive.
     - steady_* rows at fast; adapt bench at every corner

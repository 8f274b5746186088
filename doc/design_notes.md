# Design notes

Failures met while designing the column, with their cause and fix. All figures are from the schematic (no layout exists yet). Figures called single-pixel, DC sweep or DC probe come from short scratch decks run with the kit models while designing; those decks are not kept in the project. The others come from the sign-off run of 2026-12-23.

## Adapt switch cut off at low VP

With Qn's source on VSS, PD sat at 0.32 to 0.45 V and VP (equal to VFB at rest) at 0.7 to 1.0 V. The pMOS adapt switch, whose n-well is on VDDA, then has 0.7 to 1.0 V of gate drive against a threshold raised by 2 to 3 V of body bias, and passed under 1e-16 A at 50 mV (single-device DC sweep, slow and fast). The element was cut off and the operating point failed at fast.
Fix: a diode-connected nMOS (Qs) under Qn lifts PD and VP by one gate-source voltage. VFB now sits at 1.1 to 1.8 V over the corners. Qn was lengthened to L = 8 um to win back the gain that the degeneration costs.

## Photodiode's own reverse current

The kit's model of the 10 by 10 um n+ diode carries 30 pA (slow), 70 pA (typical) and 230 pA (fast) of reverse current at 0.9 V (DC sweep of the bench photodiode). A 10% step of a 100 pA photocurrent is then only a 3% step of the current through Qfb at the fast corner. With At = 21 the single-pixel bench gave 36 mV on VP at typical.
Fix: At raised to 42 (Cf = 20 fF, Cp = 820 fF), Qp widened to 2 um for 200 pA so the receptor keeps its speed, and C reduced to 120 fF so that alpha beta stays near 0.75 with the lighter VP side. Single-pixel bench afterwards: 65 mV (typical), 74 mV (slow) and 45 mV (fast) on VS for the first sample, alpha beta 0.74 to 0.77.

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
Fix: C = 90 fF. The sign-off run then read 0.72 to 0.74 at every corner, with the first sample still 44.8 mV or more.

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

The column deck still misses the 8 minutes asked for at slow, and the item stays open.

## Wake at the fast corner (open)

The wake bench at fast (signoff run of 2026-12-23, schematic) reads 260 mV in frame 3 after enable against 20 mV, while typical reads 6.6 mV. VFB gains 30 fC during the 100 ms of power-down against the 0.4 fC budget. The cause is the pMOS adapt switch: in power-down its gate sits at VDDA, 2.5 V above VA, and at ff, 70 C it passes about 0.3 pA of gate-induced drain leakage and junction current from its n-well into VA (the same mechanism measured at 0.23 pA on the reset pMOS). VA rises until the element conducts it into VFB. After enable VP sits 1.5 V away from its adapted level and the element only reconnects at tick 192 of the second wake frame, so the pixels are still re-adapting in frame 3.
Not fixed yet. Candidates are a gate level for the switch well below VDDA in power-down, a minimum-width switch, or a clamp that returns VA's leakage to VP rather than VFB; each needs the wake bench at fast (about 15 minutes of CPU) to confirm.

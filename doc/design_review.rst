Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete cases
through it by hand and with cycle-level loop arithmetic, and ran no circuit simulation. Each finding
below was fixed in the plan. The last column names the test or run that covers the finding, or says
plainly that its test comes with a later part.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 28 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - The proportional gain had been taken as the closed-loop bandwidth. With the filter zero at
       125 kHz the -3 dB point was 620 kHz, and 678 kHz with the half-cycle update, so the bandwidth
       row failed at every corner even with perfect normalisation.
     - Gains a = 0.059 and b = 0.00087, zero at 94 kHz, giving 497 kHz with 1.3 dB peaking and 73°
       margin.
     - Not covered yet. The model bench, which reports the bandwidth row at every corner, comes with
       the model. The gains are the reset values of KP and KI in the logic.
   * - 2
     - high
     - With code 4 as zero error the lock point was a dead band one step wide. The noiseless loop
       drifted across it, giving 12 to 23 ps of deterministic jitter against 6.
     - Zero error lies on the boundary of codes 3 and 4 (e = 2 × code − 7 half steps), and the lock
       window is codes 3 and 4.
     - Logic test ``error mapping`` (no code gives zero, codes 3 and 4 give −1 and +1, and a patch
       that swaps the sign makes the bench fail). The model bench's dj row comes later.
   * - 3
     - high
     - The deterministic-jitter budget left out the 40 MHz deviation that the spur allowance permits
       and took the sigma-delta at the typical LSB, coming to 6.5 to 7.2 ps at slow.
     - One allocation of −58 dBc for every reference-periodic source in both budgets, and the
       sigma-delta at the 90 kHz maximum LSB.
     - Not covered yet. The model bench's dj and spur rows come with the model and the spur benches.
   * - 4
     - high
     - The duty budget added typical delay differences, which scale with gate delay, so at slow the
       sum was about 63 ps (3.8%).
     - A picosecond budget at slow with 3σ mismatch, an output buffer of identically ratioed stages,
       and the /3 input loading the /2 in the bench.
     - Not covered yet. The duty bench with 20 mismatch samples at every corner comes later. The
       output buffer is built as an even chain of equal stages.
   * - 5
     - high
     - Nothing could start the logic in tracking, so a ten-cycle run fell inside START and the
       whole-loop runs needed 11 to 14 µs.
     - A PRESET bit with writable BAND, FINE and NORM that enters TRACK at once.
     - Logic test ``preset path``, and the loop bench, which starts in preset mode.
   * - 6
     - high
     - Normalisation sweeps at 1 ± δ LSB with a frozen frequency error δ gave N0/(1 − δ²) and a
       bandwidth of up to 932 kHz.
     - Average the reciprocal counts of each pair, and run the last 64 ACQUIRE cycles at tracking
       gains before freezing.
     - Not covered yet. Normalisation and its logic-bench case come with the sequencer.
   * - 7
     - medium
     - ACQUIRE started from a random divider phase, so 64% of cold starts overran, and the fine word
       overflowed while pinned at a rail.
     - fb_rst aligns the /5 on entry, a 40 µs timeout, and the fine word held at 0 and 127 with the
       integrator stopped there.
     - Logic test ``rails`` for the held word and the stopped integrator. The alignment and the
       timeout come with the sequencer.
   * - 8
     - medium
     - Counting fb40 over 512 cycles gave 2.34 MHz a count, ties picked a band 1.4 steps off, and
       the search took 10 windows.
     - Count clk200 (0.94 MHz a count at 256 cycles), the search's own result wins a tie, and 10
       windows are budgeted.
     - Not covered yet. The band search and its logic-bench cases come with the sequencer.
   * - 9
     - medium
     - The agreement rows measured settling to 10% of steps of two codes, inside one TDC code, so
       they passed or failed by chance.
     - Compare the integrator word and the DCO frequency averaged over each reference cycle, and
       settle to within one TDC step of the final mean.
     - Not covered yet. The comparison comes with the model.
   * - 10
     - medium
     - The whole-loop deck held 980 to 1450 MOS for 5 to 9 µs, 50 to 110 minutes a corner.
     - Loads as one instance with m, a TDC of at most 300 MOS, a deck of at most 750 MOS over about
       4 µs.
     - The loop bench prints its MOS count and CPU time at each corner, recorded in the README.
   * - 11
     - medium
     - Trapezoidal integration at 50 steps a cycle slows the LC by 1.3 × 10⁻³ (23 fine LSBs), so
       preset codes fitted on another bench left the TDC range at once.
     - One integration method and step limit in every bench that feeds the model, and preset fine
       codes from a free-running pass of the same deck.
     - The loop bench's free-running pass, which prints the frequency, the fine LSB and the preset
       code it found.
   * - 12
     - medium
     - A 4 mA tail into 226 Ω swings 0.58 V single-ended and the drains peak near 1.8 V.
     - A tail of 2.5 to 3 mA, and the worst terminal-to-terminal peak stated at the fast corner.
     - The DCO bench prints swing_v and peak_v.
   * - 13
     - medium
     - A +100 ppm reference step peaks past the TDC's short side at the fast corner, so loss of lock
       fired mid-run.
     - A 50 ppm step, auto relock off in the benches, and a range of −3.5 to +4.5 steps.
     - Not covered yet. The step bench comes with the model's agreement rows.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 36 28 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 14
     - high
     - In lock the code is only 3 or 4, so the detector acts as a one-bit detector whose mean gain
       about zero is the step over 2.5σ of the detector jitter. At the slow corner this raises the
       loop gain by about 4, and the unity-gain frequency from 376 kHz to about 1.6 MHz. A bandwidth
       taken from the linear gains or from a stimulus of several steps would still read 500 kHz.
     - The bandwidth row is to be measured in lock, with modelled noise and a stimulus well below
       one step, and the correction for codes 3 and 4 scaled so that this figure meets the row.
     - Not covered yet, because the model is not built. The rule is part of the model bench's
       description in the pending list.
   * - 15
     - high
     - The deterministic-jitter budget has no term for the supply ripple that the logic's current
       bursts at each reference edge put on vddd, which the DCO buffer, /2 and output buffer share.
       About 20 mV at each reference edge shifts a 200 ps path by some 3 ps. The loop deck cannot
       show it, because logic in d_cosim draws no supply current.
     - A transistor bench that applies the logic's switching current to vddd and measures the
       clk600 edge displacement at the serializer load over a reference cycle, whose peak-to-peak
       value is added to the dj figure.
     - Not covered yet, because the spur and dj benches are not built. Listed in the pending list.

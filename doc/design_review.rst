Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked concrete
cases through it by hand and with cycle-level loop arithmetic, and ran no circuit simulation. Each
finding of the first two tables was fixed in the plan. The last column names the test or run that
covers the finding, or says plainly that its test comes with a later part. The numbers of findings 1
to 46 are those of the plan's review (Design review of the architecture). The project's own reviews
of the build number theirs B1 to B19 and C1 and C2.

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
     - The model bench's bandwidth_khz at every corner, at the budget's detector noise and at half
       and twice it, each judged by the bandwidth row. The gains are the reset values of KP and KI
       (207 and 195 for a 10 ps step and a 70 kHz LSB), which the logic bench's ``registers`` case
       reads back.
   * - 2
     - high
     - With code 4 as zero error the lock point was a dead band one step wide. The noiseless loop
       drifted across it, giving 12 to 23 ps of deterministic jitter against 6.
     - Zero error lies on the boundary of codes 3 and 4 (e = 2 × code − 7 half steps), and the lock
       window is codes 3 and 4.
     - Logic test ``error mapping`` (no code gives zero, codes 3 and 4 give −1 and +1, and a patch
       that swaps the sign makes the bench fail). The model bench's dj_ps at every corner (dj row),
       and the cycles bench's ``correct`` figure (ten_cycles row).
   * - 3
     - high
     - The deterministic-jitter budget left out the 40 MHz deviation that the spur allowance permits
       and took the sigma-delta at the typical LSB, coming to 6.5 to 7.2 ps at slow.
     - One allocation of −58 dBc for every reference-periodic source in both budgets, and the
       sigma-delta at the 90 kHz maximum LSB.
     - The model bench's dj_ps and spur_dbc at every corner (dj and spur rows). The spur bench
       toggles the fine code across the segment boundary between codes 63 and 64, which switches
       eight lines, and dj_ps adds the supply bench's clk600 displacement (dj_supply_ps) to the
       model's own figure (dj_model_ps). Findings B1 and B17 concern how these are taken.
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
     - Logic test ``preset path`` and the logic bench's ``preset`` case, and the loop, step, settle
       and cycles benches, which start in preset mode.
   * - 6
     - high
     - Normalisation sweeps at 1 ± δ LSB with a frozen frequency error δ gave N0/(1 − δ²) and a
       bandwidth of up to 932 kHz.
     - Average the reciprocal counts of each pair, and run the last 64 ACQUIRE cycles at tracking
       gains before freezing.
     - Logic bench cases ``normalisation with a frozen offset`` of 0, +0.45 and −0.45 LSB, each
       giving NORM within 5% of its expected value, and the NORM check of every ``cold start``
       case. The model bench's bandwidth row from cold starts at eight reference phases. Finding B11
       concerns the sweep's time-out at the slow corner.
   * - 7
     - medium
     - ACQUIRE started from a random divider phase, so 64% of cold starts overran, and the fine word
       overflowed while pinned at a rail.
     - fb_rst aligns the /5 on entry, a 40 µs timeout, and the fine word held at 0 and 127 with the
       integrator stopped there.
     - Logic test ``rails`` for the held word and the stopped integrator. The ``cold start`` cases
       at reference shifts of 0, 7.3, 13.9 and 19.1 ns lock within 200 µs after the /5 is aligned,
       and the case ``acquisition that cannot succeed, fine bank reversed`` checks three attempts
       and then HALT with the acquisition error in STATUS bit 7. The model bench's lock_time_us
       (lock_time row). Findings B12 and B18 concern the phases and the time-out's length.
   * - 8
     - medium
     - Counting fb40 over 512 cycles gave 2.34 MHz a count, ties picked a band 1.4 steps off, and
       the search took 10 windows.
     - Count clk200 (0.94 MHz a count at 256 cycles), the search's own result wins a tie, and 10
       windows are budgeted.
     - Logic bench cases ``band-search tie``, ``no band`` with every band too fast and with every
       band too slow, the two cases just inside the margin, and the nearest-band check of every
       ``cold start``. The fault ``band_search_slip`` is caught by the logic_bench row and by
       ``test_band_search_slip_fails``. The model bench's lock_time_us includes the search.
   * - 9
     - medium
     - The agreement rows measured settling to 10% of steps of two codes, inside one TDC code, so
       they passed or failed by chance.
     - Compare the integrator word and the DCO frequency averaged over each reference cycle, and
       settle to within one TDC step of the final mean.
     - The agreement comparison of the loop bench (phase_step_pct, agree_phase row) and of the step
       bench (frequency_step_pct, agree_frequency row). Its tests on synthetic responses include
       ``test_a_swapped_sign_is_200_percent`` and ``test_settling_takes_the_last_excursion``.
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
     - The dco_bands bench prints swing_v and peak_v at every corner, as the DCO bench does at
       coarse 64.
   * - 13
     - medium
     - A +100 ppm reference step peaks past the TDC's short side at the fast corner, so loss of lock
       fired mid-run.
     - A 50 ppm step, auto relock off in the benches, and a range of −3.5 to +4.5 steps.
     - The step bench at every corner, whose preset write leaves auto relock off (CTRL 0x11). It
       prints peak_lag_ps and the codes before the step, and its frequency_step_pct is the
       agree_frequency row.

Cases of the second review
--------------------------

The first closed loop on transistors at the typical corner was read as a designer reads netlists and
waveforms, together with two cases from a second reading of the plan. The revised plan was then
worked through by arithmetic once more. Findings 14 to 21 come from the first loop and the second
reading, and 22 to 26 from the revised plan. Where a figure at the corners is not yet in, the cell
names the bench and row that will show it.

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
     - The loop deck took 59 CPU minutes at the typical corner against 30. The kit's PSP evaluation
       is 90% of the time, about 46 µs a device and time point, and the 128-unit fine bank was 256
       of the deck's 638 MOS.
     - The fine bank is segmented into 15 segments of 8 LSB and 7 single units (44 varactors on 22
       lines). The deck holds at most 430 MOS, and every bench has a CPU budget and prints its CPU
       minutes.
     - The loop, step and cycles benches refuse a deck of more than 430 MOS and print mos_count,
       whose count is tested by ``test_mos_count_follows_the_hierarchy``. Every bench prints
       cpu_minutes at every corner, and the README's results table records them. The model bench
       fits the segmented bank's line weights, and the fault ``fine_polarity`` (the bank's control
       reversed) is caught by its lock_time row.
   * - 15
     - high
     - The typical run held code 3 for its last 45 cycles while the feedback lag drifted by 8 ps,
       and was judged locked.
     - Lock needs the lock flag, codes 3 and 4 both present in the last 24 cycles, the edge time
       within one TDC step of its mean, and the means of the window's halves within 1.5 ps.
     - The lock judgement that the loop and settle benches share, and its tests on synthetic cycles
       ``test_the_first_loops_drifting_run_is_not_locked``,
       ``test_one_turn_of_a_slow_drift_is_not_a_limit_cycle``,
       ``test_four_changes_hold_and_three_do_not``,
       ``test_drift_between_the_halves_in_both_directions`` and
       ``test_the_models_limit_cycle_is_locked``. The loop bench's locked figure is the
       lock_typical and lock_every_corner rows.
   * - 16
     - high
     - In lock the code is only 3 or 4, so the detector acts as a one-bit detector whose mean gain
       about zero is the step over 2.5σ of the detector jitter. At the slow corner this raises the
       loop gain by about 4, and the unity-gain frequency from 376 kHz to about 1.6 MHz. A bandwidth
       taken from the linear gains or from a stimulus of several steps would still read 500 kHz.
     - The bandwidth row is to be measured in lock, with modelled noise and a stimulus well below
       one step, and the correction for codes 3 and 4 scaled so that this figure meets the row.
     - The model bench's bandwidth_khz at every corner. Each of its eight cold starts a noise level
       is measured in lock with the lock gain adapting and a reference phase modulation of half the
       detector's rms noise, and the −3 dB point comes from a PI loop fitted to the eight transfers.
       Logic bench case ``lock gain``. The figures at the three corners are in the README's results
       (finding B10).
   * - 17
     - high
     - The deterministic-jitter budget has no term for the supply ripple that the logic's current
       bursts at each reference edge put on vddd, which the DCO buffer, /2 and output buffer share.
       About 20 mV at each reference edge shifts a 200 ps path by some 3 ps. The loop deck cannot
       show it, because logic in d_cosim draws no supply current.
     - A transistor bench that applies the logic's switching current to vddd and measures the
       clk600 edge displacement at the serializer load over a reference cycle, whose peak-to-peak
       value is added to the dj figure.
     - The supply bench, run inside the model bench, whose peak-to-peak clk600 displacement
       (dj_supply_ps) is added to dj_ps at every corner. The logic has since moved to a supply and
       ground of its own and the detector side to a filtered branch of vddd (third section). The
       supply bench as it stands still runs the detector, /3, /5 and 200 MHz side from vddd itself
       (finding B1).
   * - 18
     - medium
     - The core's small-signal loop gain was 1.90 at the slow corner at coarse 64 and 1.49 at
       coarse 127, against the plan's 3.
     - A complementary pair, with the start-up gain printed at every corner in the
       highest-capacitance band.
     - The dco_bands bench's startup_gain at coarse 127 and fine 0, printed at every corner. No row
       gates it (finding B15).
   * - 19
     - medium
     - The loop bench aimed its phase error from a typical-corner constant of the TDC bench and
       started at 19.8 ps, not 25.
     - The lock point and the step are measured at the corner inside the same command bench.
     - The loop, step, settle and cycles benches characterise the TDC at their own corner and print
       the lock point and mean step they found (tdc_lock_point_ps and tdc_step_ps, or lock_point_ps
       in the settle bench). The loop bench prints start_error_ps and initial_error_ps, and the
       settle bench aimed_error_ps and initial_error_ps.
   * - 20
     - medium
     - The TDC's stages ran from 9 to 21 ps around a 12.75 ps mean, and the lock point moved a few
       ps between the TDC bench and the loop.
     - Equal tap loads and dummy stages, with inner steps within ±10% of the mean.
     - The TDC characterisation inside the loop, model and settle benches prints the mean and
       largest steps at the corner, and the model bench prints tdc_largest_step_ps. The tdc bench
       prints every inner step, the mean step and the lock point, with 10 mismatch samples at every
       corner in the tdc_step row (schematic) and in the tdc configuration's step row (extracted
       layout). The inner steps are not yet within ±10% (finding B16).
   * - 21
     - medium
     - At the slow and fast corners band 64 lay 15 to 17 coarse steps from 1.2 GHz, so no preset
       lock run could be made there.
     - The loop bench finds its band and fine code by its own free-running passes at the corner.
     - The free-running passes of the loop, step and cycles benches, which print band,
       free_running_ghz, fine_lsb_khz and preset_fine and fail a pass that drifts by more than one
       fine code (``test_band_choice_takes_the_band_with_the_target_nearest_mid_range``,
       ``test_free_passes_fail_on_a_drifting_oscillator``). The complementary core also brought
       1.2 GHz near band 63 or 64 at every corner.
   * - 22
     - high
     - Read as the largest inner step, the TDC row read 21 ps at tt and about 28 ps at slow with the
       first TDC, and a TDC at ±25% still gave 20.3 ps at slow.
     - A mean step of 10 ps, inner steps within ±10%, dummies at the line ends, and the largest
       inner step budgeted at slow, extracted, with 3σ mismatch at 16.6 ps.
     - The tdc_step row and the tdc configuration's step row: the largest inner step with 10
       mismatch samples at every corner, on the schematic and on the extracted layout. The model
       bench also prints the schematic's tdc_largest_step_ps at each corner.
   * - 23
     - high
     - A lock gain switched in by the code made acquisition overshoot to −11 ps and crawl for 180 to
       310 cycles, and the lock test still passed such runs at cycle 69 to 76.
     - The lock gain engages only once the lock flag is up and drops out at the first code outside 3
       and 4, and the drift test is 1.5 ps.
     - Logic bench case ``lock gain`` (unscaled gains before the flag, scaled once it is up,
       unscaled again at the first code outside 3 and 4 while the flag holds, and no dither there),
       and ``loss of lock and relock``. The model bench's lock_time_us and the loop bench's
       judgement. The flag itself drops later than the plan says (third section, finding B14).
   * - 24
     - high
     - One lock gain for every corner gave 656 kHz at slow and 370 kHz at fast, and 968 or 283 kHz
       with σ halved or doubled, because normalisation corrects only the linear path.
     - The lock gain adapts in lock by a sign-sign correlation of a small known dither with the code
       decisions.
     - The model bench's bandwidth at half and twice the budget's detector noise
       (bandwidth_half_sigma_khz and bandwidth_twice_sigma_khz), each printed again as
       bandwidth_khz and judged by the bandwidth row at every corner. The first ``cold start`` case
       of the logic bench checks that the lock gain adapts to 0.25 to 0.38 at 1 ps of noise on the
       nominal set. The figures at the three corners are in the README's results (finding C2).
   * - 25
     - medium
     - With 10 fractional bits the integral step in lock at the scaled gains (0.47 to 0.81 of 2⁻¹⁰
       LSB) rounds to zero, and the lock flag chatters at fast.
     - An integrator with at least 16 fractional bits, the top 10 to the sigma-delta. The logic
       carries 22.
     - Logic bench case ``fast-corner NORM with the lock gain at its start``. It checks a scaled
       integral step above zero and below 2⁻¹⁰ LSB, the lock flag held through a 0.1 LSB frequency
       step, and the integrator taking up between half and one and a half of that step.
   * - 26
     - high
     - Deck and CI budgets did not close. With a lock count of 64 and the lock gain engaged the loop
       deck needed 2.5 to 9 µs and the step deck 4.6 µs, up to 160 CPU minutes.
     - The transistor decks write LOCK_COUNT 16 and a lock gain of 1.0 with adaptation off, and the
       model repeats them under the same settings, for about 1.5 µs and 27 minutes a deck.
     - The decks' preset writes and the model's repeat of them (``test_preset_and_switch_writes``,
       ``test_preset_writes_follow_the_register_map``), and logic bench case ``preset``, which
       checks a lock gain of exactly 1.0 and no dither under those settings. The cpu_minutes of
       every bench at every corner and CI's wall time, recorded in the README. The loop deck's
       length now follows the model's lock (third section), so its CPU time at each corner is still
       to be read against the 27 minutes.

Changes made while building against the plan
---------------------------------------------

The built design departs from the plan or adds to it in the places below. Each change was read in
the circuits, the logic, the benches, the model and the tests, and its numbers were checked by
arithmetic where they allow it (the KP and KI reset values, the filter corners, the capacitor sizes
and the lock gain's bounds). No simulation was run for this review. Figures quoted here name the
run that made them, and come from schematic benches unless said otherwise. The corner runs of the
loop, step, settle, cycles and model benches on the present tree came after this section was
written, and findings C1 and C2 below record what they showed.

.. list-table::
   :header-rows: 1
   :widths: 18 22 40 20

   * - Change
     - Cause
     - Review
     - Covered by
   * - Complementary oscillator core. An NMOS pair of 960 µm and a PMOS pair of 1440 µm on a 448 µm
       tail at 2.8 mA, with the coil's centre tap left open.
     - Finding 18. The NMOS pair needed about 2.2 times the current for a gain of 3, which would
       swing about 0.7 V in the top bands.
     - The plan's block table allows a complementary pair, and the start-up gain is 3.36 at slow at
       coarse 127 with a swing of 0.434 V in the dco_bands bench. The specification describes a
       cross-coupled NMOS pair, so the datasheet must state the departure (finding B8). The tank
       now runs partly voltage-limited, so its frequency follows the tail current (−38 kHz/µA) and
       vdda (−105 MHz/V at tt, against +0.2 MHz/V before). This made the bias cell's flicker the
       largest noise source (next row), and it makes vdda noise a jitter source that no budget
       carries (finding B4). The added capacitance also lowered the fine LSB to about 57 kHz at tt
       and 52 kHz at slow, which NORM absorbs, and the fine span with it (finding B13).
     - dco_bands at every corner (dco_low, dco_high and dco_overlap rows, with startup_gain and
       swing_v printed). The phase-noise estimate in the model bench (jitter row).
   * - Filtered tail bias with a start-up bypass. The tail's gate is filtered by 500 kΩ of rhigh
       and 48 pF of cap_cmim (6.6 kHz). A one-shot from en's rising edge (6 pF and 1 MΩ) holds a
       24 µm bypass across the resistor for about 2 µs.
     - The complementary core turned the bias cell's flicker into frequency noise, 7.3 ps of
       integrated jitter at slow in the phase-noise estimate (Design failures, Oscillator).
     - The corner lies far below the loop's 500 kHz, so the loop does not see the filter, and the
       estimate falls to 1.27 ps at slow. The bypass needs en to rise after vdda with an edge well
       under a microsecond (the bias cell's own comment). Otherwise the tail settles with the
       filter's 24 µs time constant and stays more than 10 µA short, over 380 kHz off, for 170 to
       220 µs, through the whole band search (finding B5). The one-shot's length follows rhigh's
       spread at the corners. A deck that starts from its operating point begins with the one-shot
       released, so the tank's start kicks the filtered gate and the frequency relaxes over 24 µs.
       The loop decks hold the one-shot's node at the supply, so the bypass stays on as in the IP's
       first microseconds, and they fail a free-running pass that drifts by more than one fine code.
       The model's cold start assumes a settled oscillator from its first edge.
     - The phase-noise estimate in the model bench (jitter row). The dco_bands bench presets the
       one-shot. No bench in CI runs the start-up from en.
   * - Coarse plates biased at mid-supply. Every bottom plate has 50 kΩ of rppd to vdda and 50 kΩ to
       vss, and two small pull-downs gated with its bit.
     - With the plates at 0 V the complementary tank's swing turned the off switches partly on, the
       MSB carry shrank to 1.05 MHz and the top band lost Q (Design failures, Oscillator).
     - The change is sound. An off switch's terminals sit at half the supply, so a 0.45 V swing
       neither opens it nor forward-biases a junction, and a bias from the centre tap was rightly
       rejected because it moved the common mode with the code. The cost is about 0.2 mW of static
       current, the resistors' noise on the plates (counted in the estimate with the banks' white
       noise), and a path from vdda into the tank, because the off plates follow half of any vdda
       ripple. A designer would ask for the plates' share of the −105 MHz/V pushing.
     - dco_bands at every corner, and the fault ``coarse_msb_gap`` caught by the dco_overlap row.
   * - The logic on a supply and ground pads of its own. Its supply and ground each reach the board
       through their own package, and the two grounds meet on the board. The plan puts the logic on
       vddd.
     - Finding 17. The logic's charge of 37 pC a reference cycle (a Yosys count of 588 flops and
       8744 cells at an activity of 0.1) drooped vddd by about 100 mV and moved clk600 by 47 to
       56 ps, and a shared ground package still moved it by 84 ps (Design failures, Supplies).
     - The split holds up, and it is the only remedy short of about 30 nF of decoupling. It moves
       the problem to the logic's own rail, which with its own cells as decoupling droops by about
       180 mV (15%) each cycle in the supply bench's runs, beyond the ±5% that the logic's timing
       will be closed against, and the bank lines' high level follows it (finding B6). The split is
       not part of the IP's netlist, so the pads and the ground join on the board are a requirement
       on the chip that the datasheet must carry (finding B8). Substrate coupling is not modelled.
     - The supply bench with separate grounds, which is the design's case, inside the model bench's
       dj and spur rows.
   * - Filtered vddd branch. The reference buffer, the clock inverter, the TDC, the /3, the /5 and
       the clk200 buffer run from vdd_filtered, behind 100 Ω of rppd with 40 pF of cap_cmim (163 µm
       square, 0.027 mm²). The DCO buffer, the /2 and the clk600 buffer stay on vddd.
     - With the logic gone, the TDC's conversion current and the /3, /5 and clk200 side still moved
       clk600 by about 1.9 ps at tt.
     - The sizes give 99 Ω and 39.9 pF, a corner at 40 MHz, so the branch mainly keeps the
       conversion's fast edges off vddd. The branch sits about 10 mV low and ripples by the same
       pattern every cycle. That drop moves the TDC's lock point by about −1.6 ps, which the TDC
       characterisation sees only through its own copy of the branch (finding B3). The /3 at
       600 MHz on the lowered branch at slow is shown only by the whole-loop decks. The supply bench
       now models the branch (finding B1) and gives 0.72 ps at tt, 1.03 ps at slow and 0.65 ps at
       fast inside the model bench.
     - The loop, step and cycles decks, which include the IP's netlist, and the supply bench, which
       copies the branch from it. The TDC characterisation and the settle deck carry copies.
   * - The /3 clocked from the /2's complement (q600_b).
     - The /3's state-dependent clock load on q600 moved one clk600 edge in three by about 3 ps,
       which no decoupling removed (Design failures, Supplies).
     - The change is sound, because it keeps the /3's pattern off the clk600 path. q600_b comes from
       a 1.2/0.6 µm inverter after q600, so the /3 now sees slower clock edges one inverter later,
       on the lowered branch, which at slow only the whole-loop decks show. The /2's comments still
       describe the old loads (finding B19). The duty bench to come must load q600_b, not q600, with
       the /3. The timing deck that fits the model still clocks the /3 from q600 (finding B3).
     - The loop, step and cycles decks. The supply bench reads the /3's clock from the IP's
       netlist.
   * - The TDC's arbiters. Each StrongARM compares slow tap k+1 with a fixed reference at three
       quarters of the supply (an rppd divider of 30 µA with 290 fF), with a PMOS equaliser across
       its inner nodes while its fast tap is low. The slow line and the hold latches were resized
       and an end load added on the fast line, 234 MOS in all.
     - The first arbiters compared tap k+1 with the complement one inverter later. Inside that
       window both inputs were high and the charge of the previous decision set the result, which
       gave 19 to 42 ps of hysteresis across the corners and the first loop's crawl at code 3.
     - The change is sound in principle. The arbiter now samples the slow tap's level against a
       fixed threshold at the fast tap's edge, as a flip-flop arbiter does, and the memory left is
       0.12 to 0.48 ps, under a twentieth of a step. The threshold at three quarters of the supply
       makes the lock point follow the slow tap's slew and the supply (about −0.16 ps per mV), and
       it lies at +0.14 ps at tt, −12.1 ps at slow and +4.3 to +5.6 ps at fast in the TDC
       characterisation, up to 0.9 of a step off the boundary. The inner steps still run from 9.3 to
       12.0 ps at tt (finding B16). The eight arbiters' kickback on one 290 fF node within a
       conversion is not separated from the step figures.
     - The TDC characterisation at every corner inside the loop, model and settle benches, which
       reports the memory as hysteresis and fails on a fall wider than a quarter of the mean step
       (``test_a_fall_within_the_tolerance_is_memory_not_failure``). The tdc bench with mismatch
       comes with the drawn TDC.
   * - Acquisition gains. In ACQUIRE the proportional gain is a × 16 while the code is 0 or 8, and
       a × 4 with b × 16 otherwise. Its last 64 cycles run at tracking gains, after 64 unsaturated
       cycles at acquisition gains.
     - From several nanoseconds of phase error the plan's gains rang for up to 55 µs, beyond the
       40 µs time-out, in a cycle model over steps of 7 to 13.5 ps and LSBs of 60 to 90 kHz.
     - The change is sound and touches ACQUIRE alone. a × 16 brings the worst case to about 16 µs in
       that cycle model, and a × 32 would overstep the range at fast. The cycle model is not in the
       tree, and no bench prints the acquisition time by itself. ACQUIRE now needs 128 unsaturated
       cycles rather than the plan's 64, which the lock-time budget bears.
     - The model bench's lock_time_us, and the logic bench's ``cold start`` cases.
   * - Lock flag. The flag still rises after LOCK_COUNT cycles at code 3 or 4. It drops at once at a
       code outside 2 to 5, and otherwise only after 8 codes in a row outside 3 and 4.
     - With 2 ps of noise at a 7 ps step the flag dropped 113 times in 30,000 cycles, and the
       stretches at unscaled gains raised the measured bandwidth.
     - The gains still leave the lock gain at the first code outside 3 and 4, exactly as the fix of
       finding 23 asks. The flag is looser than the plan, because a phase one step off (codes 2 or
       5) for up to seven cycles keeps it up. The transistor benches judge lock on the codes, so
       their rows are not eased, but the model's lock time reads the flag (finding B14). The
       datasheet must say what the flag promises.
     - Logic bench case ``lock flag``.
   * - HALT state and STATUS bit 7. State 6 is entered on NO_BAND and after the third failed
       acquisition, holds fb_rst high, and is left only by clearing enable. STATUS bit 7 is the
       acquisition error.
     - The plan names an error after two retries but no state or bit for it.
     - The addition is needed. With auto relock set HALT is still not left by itself, so a chip that
       meets NO_BAND at a temperature extreme needs its software to clear and set enable, which the
       datasheet's register table must say.
     - Logic bench cases ``no band`` (HALT with NO_BAND in bit 5) and ``acquisition that cannot
       succeed`` (bit 7).
   * - Reset values. KP resets to 207 and KI to 195, LOCK_GAIN to 20 (0.31), and CTRL to 0x21
       (enable and adaptation).
     - The plan gives KP and KI as nominal and LOCK_GAIN as taken from the budget.
     - KP and KI give a = 0.0590 and b = 0.00087 at a 10 ps step and a 70 kHz LSB, where one LSB for
       one cycle moves the feedback edge by 1.458 ps, so NORM scales them with the step and the LSB
       (about 1.8 at slow). LOCK_GAIN 20 is where the adaptation settles at 1 ps of noise on a
       10 ps step, and it bounds the lock gain to an eighth and eight times itself, 0.039 to 2.5
       (finding C2). CTRL 0x21 is the plan's own value,
       so the sequencer cold-starts at the first edge after reset, and a deck that presets must
       write CTRL within START's 80 cycles, which the time-zero loader does. The transistor decks
       run at a lock gain of 1.0, about three times the product's start, which the model repeats.
     - Logic bench case ``registers``, which reads every reset value, and ``preset``.
   * - Adaptation constants. The dither is 8 times the scaled proportional step, a 10 MHz phase
       square wave of 0.12 steps times the lock gain, and the target excess of agreements T is
       16/64.
     - In a cycle model a dither scale of 12 compressed the detector's gain (388 kHz) and 6 was
       swamped by the sigma-delta (379 kHz). With T = 17/64 the model bench's tt fit gave 511, 610
       and 588 kHz at the budget's noise, half and twice. T = 15/64 gave 472, 402 and 479 kHz at
       tt, so T is 16/64.
     - T is a design constant set to centre the bandwidth, and the row is unchanged. The dither is
       carried in every dj and jitter figure of a run at the product's settings, as the plan asks.
     - The model bench's bandwidth_khz at three noise levels at every corner. With T = 16/64 it
       gives 510, 437 and 497 kHz at tt, 479, 545 and 513 kHz at slow, and 518 and 536 kHz at fast
       at the budget's noise and half; at fast with twice the noise no lock held (finding C2). With
       the wider bounds the model bench on commit 9febc0b gives 490, 532 and 481 kHz at tt, 513, 527
       and 510 kHz at slow, and 513, 543 and 453 kHz at fast.
   * - The loop bench's start 25 ps early. The deck runs until the model under the same settings is
       judged locked, plus 15 cycles, at most 100 cycles after the release. The 25 ps late case is
       left to the settle bench, which runs for up to 240 cycles.
     - In the model the early start locks in about 61 cycles. From the late side the integrator's
       overshoot bleeds off at one half step for about 80 cycles, 109 in all, which on transistors
       would take about 3.3 µs and 51 CPU minutes a corner.
     - The specification asks for a phase error without a sign, so no row is eased, and a
       transistor loop more than 15 cycles slower than the model is judged unlocked. The whole
       transistor loop is shown settling only from the easier side, and the harder side only with
       a behavioural oscillator, /2 and /3 around the transistor /5 and TDC (finding B9). At 76
       cycles the deck runs about 2.2 µs, over the plan's 1.5 µs and 27 minutes.
     - The loop bench (lock_typical, lock_every_corner and agree_phase rows), which prints
       start_error_ps, model_locked_cycles and run_cycles. The settle bench (settle row), which
       prints aimed_error_ps and initial_error_ps.
   * - The lock judgement also needs at least four changes between codes 3 and 4 in its 24-cycle
       window.
     - With the hysteretic TDC a settle run that held code 3 for 8 cycles and then 4 for 16, at a
       turning point of a 65-cycle wander, was judged locked.
     - It tightens the plan's definition and eases nothing, and every bench that judges lock uses
       the same function. A limit cycle of period two changes 23 times in the window, so four
       turns away only runs that are not yet in it.
     - ``test_four_changes_hold_and_three_do_not``,
       ``test_one_turn_of_a_slow_drift_is_not_a_limit_cycle`` and
       ``test_the_models_limit_cycle_is_locked``.
   * - Bank-line drivers of 460 Ω. Every deck drives the bank lines and fb_rst through 460 Ω, the
       pull-up of a sg13g2_buf_4.
     - With stiff line sources the loop deck ran about 1 MHz from dco_bands. A 1 kΩ driver shortens
       a segment to 7.66 units, and the coarse lines' high level moves the frequency by about
       −14 MHz/V.
     - It makes the decks agree with one another, and so makes the oscillator depend on the logic's
       output cells. Nothing in the logic or its flow yet holds those cells to a sg13g2_buf_4, and
       the supply and spur benches drive the lines with a sg13g2_buf_2 (finding B7). The line
       sources in the decks hold ideal levels, while the logic's own rail droops each cycle, which
       only the supply bench shows.
     - The loop, step, cycles and dco_bands benches.
   * - The supply term of dj at 0.97 ps at slow against the plan's allocation of 0.9 ps. Bank-line
       drivers on vdda, which would have brought it to 0.40 ps, were not added.
     - The drivers on vdda put the fine bank's update current on vdda, and the spur worsened to
       −48 dBc at slow (Design failures, Supplies).
     - Rejecting the drivers is right, because −48 dBc is 10 dB over the plan's allocation of
       −58 dBc for every reference-periodic source, which the dj budget shares. In
       the plan's budget the sum comes to 6.07 ps against 6, but the row is judged on the model's
       own dj plus the supply term, and the plan's 4.4 ps limit-cycle term assumed a 20 ps step
       where the slow step is now about 13.5 ps. So the row can hold, and the model bench gives
       2.88 ps at slow with a supply term of 1.03 ps. The bench's figure moves by about 20% with
       where the logic's burst falls (finding B2).
     - The model bench's dj_ps, with dj_model_ps and dj_supply_ps printed, at every corner.

Findings of the review of the build
-----------------------------------

These findings are numbered B1 to B19, apart from the plan's review, whose third table takes the
numbers 27 to 46. The last column says what now covers each finding that was fixed, and what would
cover each that stays open. The open ones stand in
signoff/pending as rows of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 8 52 36

   * - No.
     - Severity
     - Finding
     - What would cover it
   * - B1
     - high
     - The supply bench does not model the filtered branch. benches/supply.sp lines 50 to 72 run the
       /5, the 200 MHz buffer, the reference buffer, the clock inverter and the TDC from vddd,
       benches/supply.py line 370 does the same for the /3, and the decoupling it takes from the
       IP's netlist (lines 165 to 171) keeps only capacitors between vdda, vddd and vss, so the
       branch's 100 Ω and 40 pF are left out. The dj_supply_ps that the model bench adds to dj_ps,
       and the activity part of spur_dbc, are therefore those of the design before the branch (1.65
       ps at slow in the supply bench's runs with the earlier TDC). The 0.68 ps at tt and 0.97 ps at
       slow that Design failures (Supplies) gives for the branch came from a modified copy, with the
       earlier TDC.
     - Fixed. The supply bench now copies the branch's rppd and cap_cmim from the IP's netlist, runs
       the /3, /5, clk200 buffer, reference side and TDC from it, and fails when its wiring differs
       from the IP's supplies (tests/test_supply.py). With the settled TDC it gives 0.685 ps at tt and
       0.965 ps at slow (schematic), and the model bench adds its figure to dj_ps at every corner.
   * - B2
     - medium
     - The supply bench places the logic's current burst and the detector's conversion against the
       clk600 edges at a fixed, open-loop phase. In its runs before the branch, moving both by
       0.42 ns, half a DDR interval, took the typical figure from 1.84 to 2.21 ps. In lock that
       phase is set by the loop's own delays.
     - Place the reference at the locked phase from the model's timing fit, or sweep it over one
       600 MHz period and take the worst.
   * - B3
     - medium
     - Decks that wire the clock side themselves still follow the old design.
       benches/model_timing.sp lines 24 and 25 and benches/divider.sp lines 21 and 22 clock the /3
       from q600 on vddd, so the model's feedback, clk200 and release timing is fitted to the old
       wiring. benches/tdc_sweep.py lines 58 to 69 and benches/settle.sp lines 13 to 19 type in
       copies of the branch, loaded by the TDC, its driver and the /5 but not by the /3 and the 200
       MHz buffer, so the branch sits higher than in the IP and the lock point differs by about 0.16
       ps per mV.
     - Fixed for the timing and divider decks, which now clock the /3 from q600_b and run the
       branch side behind the same rppd and cap_cmim; the timing deck's schedule starts 25 ns later,
       after the branch has settled. Open for the tdc bench and the settle deck, whose branch copies
       still lack the /3's and clk200 buffer's loads.
   * - B4
     - high
     - The complementary core's frequency follows vdda at about −105 MHz/V at tt in the DCO bench,
       against the +0.2 MHz/V that the plan's budgets assumed, and no budget has a term for vdda
       noise and no bench applies any. A tone of 1 mV at 1 MHz on vdda, outside the loop's
       bandwidth, gives 105 kHz of deviation, a phase of 0.105 rad and about 14 ps peak at clk600,
       with sidebands near −26 dBc. A tone of 72 µV at 1 MHz already gives 1 ps peak. The package
       and the 200 pF on vdda do not filter at 1 MHz.
     - A pushing bench at every corner that applies a tone on vdda through the package at 0.1, 1
       and 10 MHz and measures the clk600 displacement, and a vdda noise requirement in the
       datasheet derived from it.
   * - B5
     - medium
     - The bias filter's bypass fires only when en rises after vdda with a fast edge
       (circuits/stave_bias.sp line 25). The loop deck ties en to vdda (benches/loop.sp line 21),
       no bench in CI starts the oscillator from en, and the model's cold start assumes a settled
       oscillator. With the bypass missed, the tail stays more than 10 µA short, over 380 kHz off,
       for 170 to 220 µs, through the band search.
     - A start-up bench at every corner with en rising after vdda and with en tied to vdda, giving
       the frequency over 200 µs, whose drift the model's cold start then carries. en's timing in
       the datasheet.
   * - B6
     - medium
     - With its own cells as decoupling the logic's rail droops by about 180 mV (15%) each
       reference cycle in the supply bench's runs. The logic's timing will be closed at ±5%, and
       the bank lines' high level follows the droop. The 150 pF of cap_cmim in the IP's netlist
       (circuits/stave_pll.sp line 35) sits on vddd, not on the logic's rail.
     - Decoupling on the logic's rail or clock gating of the registers that stand idle in TRACK,
       the droop printed by the supply bench against a stated limit, and the flow's timing derated
       for it.
   * - B7
     - medium
     - The decks and the oscillator's characterisation assume bank-line drivers of 460 Ω (a
       sg13g2_buf_4), but nothing in the logic or its flow fixes the output cells, and the supply
       and spur benches use sg13g2_buf_2 (benches/supply.py line 144). In the DCO bench a 1 kΩ
       driver moved the frequency by about 1 MHz against a stiff source and shortened a segment to
       7.66 units.
     - A fixed output cell of at least sg13g2_buf_4 on coarse[6:0], fine[21:0] and fb_rst in the
       flow, and the same cell in the supply and spur benches.
   * - B8
     - medium
     - Requirements on the chip that the IP now relies on are written only in Design failures and
       in a bench's description. These are the logic's own supply and ground pads with the grounds
       joined on the board, and en rising after vdda. The specification also describes a
       cross-coupled NMOS pair, where the core is complementary.
     - Fixed in the README's supplies and integration section and its block table, which state the
       supplies and pads, en's timing, the drivers, the vdda pushing and the complementary core with
       the failure that it came from.
   * - B9
     - medium
     - The whole loop on transistors is shown settling only from the feedback edge 25 ps early. The
       late side, where the integrator's overshoot takes about 80 cycles to bleed off, runs only in
       the settle bench with a behavioural oscillator, /2 and /3.
     - The late start on the transistor deck once at tt, as a make target outside CI (about 3.3 µs
       and 51 CPU minutes), with its result recorded.
   * - B10
     - medium
     - ADAPT_TARGET 15 rests on figures for 17 scaled by 0.89 (rtl/stave_ctrl.sv lines 119 to 121),
       about 455 kHz at tt at the budget's noise, and no run with 15 is recorded at slow or fast.
       The bench's window of about 7,000 cycles reads one bandwidth to about ±10 to 25 kHz, so
       455 kHz stands two to five of those from the row's 400 kHz.
     - Fixed by the model bench at the three corners with T = 16/64 (Changes, adaptation constants),
       at fast with twice the noise too since finding C2. A longer window, or two runs a modulation
       frequency, would make the figure depend less on the seed.
   * - B11
     - medium
     - NORMALISE gives CAL_FAIL when a sweep passes 255 cycles (rtl/stave_ctrl.sv lines 87 and 342).
       At slow the six codes between thresholds 1 and 7 span 81.4 ps and one LSB moves the edge by
       1.09 ps a cycle at 52 kHz, so a frozen offset of 0.68 LSB, the plan review's worst, takes
       about 234 cycles and one over about 0.70 LSB fails. The logic bench's offset cases run at
       ±0.45 LSB on the nominal set, and the model's log holds neither NORM nor STATUS, so a cold
       start that ends in CAL_FAIL with default gains and still locks passes the model bench
       unseen.
     - Partly fixed. The model's log carries STATUS's error flags, and the model bench counts a cold
       start that raised NO_BAND, CAL_FAIL or ACQUIRE_FAIL as not locked
       (tests/test_model_bench.py). Open is a logic bench case at slow's step and LSB with a
       0.68 LSB offset.
   * - B12
     - medium
     - The model bench's eight reference phases span one oscillator period (model/bench.py line 31),
       and the oscillator's path through the band search is nearly the same in every run. The
       phase at which the /5 is released against clk200 therefore spreads over little more than
       one oscillator period of the six in which it can fall, so the worst lock time of eight may
       miss the worst acquisition.
     - Fixed. The eight phases now step through one reference period.
   * - B13
     - medium
     - The least band overlap at slow is 102.9% in the dco_bands bench, against the plan's target of
       150% (the row's 50% is met). Near 1.2 GHz at slow the DCO bench gives an MSB carry of 3.25
       MHz against a fine span of 6.55 MHz, so the fine half-span is about one coarse step. After a
       band-search error of up to 0.6 step, about 0.4 step is left for drift after calibration, half
       of what the plan allowed.
     - A model case that ramps the oscillator's frequency as temperature would after lock, with the
       drift at which loss of lock and relock occur stated in the datasheet.
   * - B14
     - low
     - The looser lock flag (rtl/stave_ctrl.sv lines 820 to 857) eases the model's lock time, which
       reads the flag held for 24 cycles, because a lock that visits codes 2 or 5 for up to seven
       cycles still counts.
     - The model bench judging its cold starts on the codes, as the transistor benches do.
   * - B15
     - low
     - The start-up gain is printed by dco_bands but gated by no row, so a core change that took it
       under 3 at slow would pass CI.
     - Fixed. The project's startup_gain row in signoff/stave.toml holds the gain to 3 or more at
       every corner, and dco_bands prints it and stops only when it was not measured
       (tests/test_dco_bands.py). ``make crossings`` fails a crossing whose gain is under 3.
   * - B16
     - low
     - In the TDC characterisation the lock point lies at −12.1 ps at slow and +4.3 to +5.6 ps at
       fast, and the inner steps run 9.3 to 12.0 ps at tt and 4.2 to 11.6 ps at fast, outside the
       ±10% of findings 20 and 22. The lock point moves about 0.16 ps per mV of the branch, so
       vddd noise below 500 kHz reaches clk600 by that path, which the jitter budget lacks.
     - The drawn TDC with its mismatch runs, and the lock point's supply sensitivity added to the
       jitter budget. Partly done: the detector is drawn and symmetric, and its tdc bench runs with
       mismatch at every corner, but its inner steps and lock point still miss the plan
       (signoff/pending, tdc_linearity), and the budget has no supply term for the lock point.
   * - B17
     - low
     - dj_model_ps comes from a noiseless run with the adaptation on, where no noise sets the
       one-bit detector's gain, and the run's lock gain is not printed, so whether it sat at a
       bound (0.078 or 1.25) is not shown. The run also settles at whatever fine code it finds,
       not at a segment boundary, where eight lines switch.
     - Fixed with finding 29. dj comes from runs with the lock gain held where the budget's noise
       settles it, one of them across a segment boundary, and the bench prints each run's lock gain,
       dither and fine codes.
   * - B18
     - low
     - No case checks the length of ACQUIRE's time-out. The case ``acquisition that cannot
       succeed`` counts three attempts before HALT within 16,000 cycles, which a time-out of
       another length would also pass.
     - Check that each attempt lasts 1,600 cycles in that case.
   * - B19
     - low
     - Comments claim the old wiring. circuits/stave_div2.sp lines 16 and 17 say q drives the /3
       and lines 18 and 19 call q_b lightly loaded, and circuits/stave_pll.sp line 35 says the
       150 pF keeps the detector's edges off the buffer's supply, though the detector now sits on
       the branch.
     - Fixed. The comments now name the present loads.

Findings of the corner runs
---------------------------

The corner runs of the loop, step, settle, cycles and model benches on the built design came after
the review above, and their figures are in the README's results. Two findings came from them,
numbered C1 and C2.
Since then the detector with StrongARM arbiters, which the review's rows on the arbiters describe,
has been replaced by the symmetric detector with mutex arbiters and drawn (Design failures,
Detector and Layout), and the sweep bench that finding B3 names by the tdc bench.

.. list-table::
   :header-rows: 1
   :widths: 4 8 52 36

   * - No.
     - Severity
     - Finding
     - What would cover it
   * - C1
     - high
     - The transistor decks start the loop 0.13 µs after the oscillator starts, while it still
       moves. In the loop bench the frequency less what the fine word explains lay 20 to 35 kHz
       above the free-running passes' figure at tt and 155 kHz above it at slow from 0.4 µs on. The
       preset was 0.4 and 3 LSB off, the integrator bled that off at one half step an error, and the
       deck was not judged locked at tt (lag −27 to −8 ps at code 3 in 64 cycles) or slow (codes 0
       to 2). The fast deck locked after 59 cycles. The same drift inside the cycles bench's single
       pass gave a fine LSB of about 10 kHz at fast. The agreement rows fail for the same reason.
     - Fixed. The decks hold the bias filter's bypass on, as the IP's one-shot does in its first
       microseconds, and start the loop at 0.53 µs with passes measured after 0.445 µs (Design
       failures, Oscillator still settling when the loop starts). The loop bench judged the loop
       locked at tt, slow and fast after 48, 55 and 45 cycles, and the cycles bench was
       correct at every corner. The agreement rows still fail, on the per-cycle frequency and the
       settling time, and stand in signoff/pending.
   * - C2
     - medium
     - At fast with twice the budget's detector noise, 2.9 ps against a 7.2 ps step, the lock flag
       drops and rises for the whole of a 1 ms model run, so the bandwidth at that noise cannot be
       measured. The lock gain needed there, about 1.1, lies near its upper bound of 1.25.
     - Fixed. The bounds are an eighth and eight times LOCK_GAIN, 0.039 to 2.5 at the reset value
       (logic bench case ``lock gain bounds``). On the model bench on commit 9febc0b at fast with
       twice the noise the lock gain settles at 1.09 to 1.19 and wanders up to 1.39, where four times
       the start had clipped it at 1.25 in five of eight runs. The bandwidth reads 453 kHz against
       457 kHz before, within the fit's scatter. The lock flag holds from about 90 µs in five of the
       eight runs, and in the other three a phase excursion to code 6 drops it once, after which it
       rises again within 140 cycles, the last at 644 µs of the 1 ms run.

What was read and what was not run
----------------------------------

This review read the circuits, the logic, the real-number models, the benches, the tests, the
signoff configuration and its pending list, Design failures, the specification, the plan and the
plan's review. It ran no simulator and no bench, and the figures in its cells come from the runs
they name. The figures in findings C1 and C2 and in the fixed cells come from the corner runs that
followed it.

Findings of the review of the loop at every corner
--------------------------------------------------

The plan's review (third table) read the landed design's netlists, logic and model, ran short
decks, the Icarus model and a pre-layout timing run, and reported findings 27 to 46. Each row below
names the test or run that now covers the finding, or says that it stays open and where it stands.
The model's agreement and its jitter budget are reworked after the decks and the logic that they
measure, so their findings stay open here. The deterministic-jitter run has been reworked (finding
29).

.. list-table::
   :header-rows: 1
   :widths: 4 8 44 44

   * - No.
     - Severity
     - Finding
     - Covered by
   * - 27
     - high
     - The agreement figure mixed whole-cycle times and the per-cycle frequency, which the
       sigma-delta's state sets.
     - The loop and step benches compare the lag of the feedback edge cycle by cycle, on the rms
       difference of the trajectories, the phase gain K, the latency share and the detector's step
       (benches/agreement.py). Its tests on a synthetic loop pass the same response with three other
       sigma-delta states and fail a 30% gain error, a 30% detector step error and half a cycle more
       latency in both orders. The model against itself with only the sigma-delta's state moved
       reads 1.5 to 6.1%, in model runs at the settings of the loop and step decks of the CI
       rehearsal on commit 95ccbd4 at three corners. The rows stay in signoff/pending until a CI
       run gives their figures.
   * - 28
     - high
     - The loop, step and cycles decks held the bias filter's bypass on with an ideal source inside
       the bias.
     - Open. The loop, step and cycles decks still hold the bypass on with a source on the one-shot's
       node (signoff/pending, ideal_source_in_decks). Three versions with en high through 1 kΩ, the
       one-shot's node at 0 V and the slow nodes from initial conditions that their own passes
       measure have run. The third met the drift at every corner, about 0.8 kHz/µs, and locked at
       slow, but held code 4 to the end of its run at tt and fast, because its preset lay 0.15 to
       0.17 LSB under the word that holds the phase (Design failures, Settled start with a jittered
       reference, and Preset below the word that holds the phase).
   * - 29
     - high
     - dj was taken from a noiseless run whose adapted lock gain sat at its floor.
     - Fixed. The model bench takes the mean lock gain of its eight cold starts at the budget's
       noise, writes it to LOCK_GAIN with CTRL bit 6, and runs two noiseless cold starts with the
       dither running, one at 40 MHz and one in the same band with the reference moved so that the
       lock lies across the nearest segment boundary, where eight lines switch. dj is the worse of
       the two plus the supply term (``test_dj_is_the_peak_to_peak_of_the_window``,
       ``test_the_worse_dj_run_stands_in_either_order`` and the other dj tests of the model bench).
       On commit 9febc0b the held gains are 0.375, 0.234 and 0.563 at tt, slow and fast, the dither
       0.75 to 0.91 LSB, and dj 4.40, 4.48 and 5.17 ps against 6, of which the model gives 3.72,
       3.51 and 4.18 ps across the boundary and 3.27, 2.98 and 4.02 ps at the operating code.
   * - 30
     - high
     - The whole filter lay in the half cycle from the code to the fine lines, −5.4 ns at the slow
       library.
     - Fixed. The nine results are computed in the cycle before. ``make flow-timing`` (flow/timing.sh,
       synthesis and OpenSTA at the slow and fast libraries with a 5% derate, the code constrained at
       half a period less 1.5 ns) gives a setup slack of +1.341 ns and a hold slack of +0.041 ns
       before layout, and +1.353 ns from the code to the registers, against −9.209 ns for the old
       logic under the same constraints. ``test_flow_times_the_logic`` runs it. Routed through the
       stock flow, ``make flow-route`` gives +3.124 ns from the code to the registers at slow and a
       worst setup slack of +0.514 ns on commit c2334f6's logic. The flow is not yet a bench in CI
       (logic_setup, logic_hold).
   * - 31
     - high
     - Arbiters against a fixed 0.75 × supply gave 25 to 30 ps at 3σ.
     - Fixed by the symmetric detector with mutex arbiters, drawn. The tdc configuration's step row
       with 10 mismatch samples at every corner on the extracted layout gives 18.3 ps at slow.
   * - 32
     - medium
     - At ss, −40 °C, 1.14 V with wcs passives the constant-gm tail fell to 1.70 mA and the start-up
       gain to 2.86.
     - Open. ``make crossings`` runs dco_bands at both crossings (doc/crossings.rst): at slow_cold
       the tail is 1.41 mA at the operating point and the start-up gain 2.86, and the bench fails
       there. A threshold-referenced bias held the tail within −9% to −4% of tt at ss over
       temperature with a gain of 4.50, and a form mirrored into a diode of twice the tail's length gave
       gains of 3.09 to 5.22 and swings under 0.44 V at the corners and both crossings, but with it
       the loop deck at fast held code 4 to the end of its run and was not judged locked, so neither
       was kept (Design failures, Oscillator; signoff/pending, bias_cold).
   * - 33
     - medium
     - Loss of lock judged from the first TRACK cycle undid a preset with auto relock.
     - Fixed. Logic bench case ``preset with auto relock``, which must stay in TRACK with the loss-of-lock bit clear.
   * - 34
     - medium
     - Logic bench cases that could not fail.
     - Fixed. Cases ``lock gain adapts from LOCK_GAIN 10`` and ``from LOCK_GAIN 40``, and
       ``acquisition one band off``, which checks the acquisition time and the 64 settle cycles, and
       ``acquisition that cannot succeed``, which checks that each attempt lasts 1,600 cycles. The three slips are patches that
       ``test_adaptation_removed_fails``, ``test_saturated_gain_cut_fails`` and
       ``test_settle_skipped_fails`` apply to a copy, and the bench catches each.
   * - 35
     - medium
     - A manual-band write inside a counting window left it open.
     - Fixed. Every exit from BAND closes the window, and logic bench case ``manual band written inside a
       counting window, then a search`` finds the right band.
   * - 36
     - medium
     - The fine bank's weights were fitted while the oscillator still settled.
     - Fixed. The weights run starts at 300 ns, where under 10 kHz of the start-up drift is left, and
       the fit refuses a bank that is not monotonic at any of the 15 segment boundaries
       (``test_line_weights_refuse_a_bank_that_falls_at_a_segment_boundary``). At slow the units now
       read 0.96 to 1.02 LSB and the segments 7.94 to 8.16 (model bench at slow, schematic), where
       the earlier start had read units of 1.08 to 1.36 LSB and sent the model's normalisation into
       CAL_FAIL.
   * - 37
     - medium
     - The jitter budget used the plan's gains, and three factor-of-2 slips passed its tests.
     - Fixed. The model bench's jitter_ps takes the loop gains fitted to the eight cold starts at
       the budget's detector noise and prints each term beside it. In ``signoff sim
       signoff/stave.toml model --corner tt`` with this fix the fitted gains were 0.0580 and 0.000852
       and the estimate 1.37 ps, against 1.35 ps at the plan's gains, from the schematic oscillator's
       simulated noise. The detector noise of those runs still comes from the plan's gains, since
       the gains are fitted to the runs that it drives. The budget tests compare the oscillator,
       quantisation and reference terms and the detector's error with closed forms of the loop of
       damping 1 and with Parseval's theorem on the sampled loop. Each of seven slips of a factor
       of 2 in those terms fails one of them, and so does the high pass in place of the low pass.
       Detector and divider jitter stay estimates, named with their sources in the bench's log.
   * - 38
     - low
     - The spur bench read 40 MHz from one toggle pattern.
     - Fixed. The spur bench reads the tank's 40 MHz term and vddd's ripple over four toggle
       patterns with a cubic trend removed. Its tests read a known tone beside the 20 MHz triangle,
       a settling drift and a fast supply ripple in the bench's own window. In the same run the spur
       read −61.3 dBc on the schematic, against −60.2 dBc over one pattern in the run before the
       fix. One pattern had read 94 µV of vddd ripple at 40 MHz where four read under 1 µV, and the
       tank's own term rose from 0.77 to 0.95 mrad.
   * - 39
     - medium
     - The Python packages installed only through a user-level Python, and numpy was not pinned.
     - Fixed. The Makefile builds a virtual environment under build/ from the system's Python with
       numpy 2 or later, and .ci/run runs with the system's paths first.
   * - 40
     - low
     - The detector's zero was set by an inverter length trimmed at tt.
     - Partly fixed. Both inputs now pass the same buffer, PFD half and line head, but the lock point
       still lies at −11.8 to −1.5 ps at tt with mismatch (signoff/pending, tdc_linearity).
   * - 41
     - medium
     - The core pushed −105 MHz/V on vdda, and no budget or bench covered vdda noise.
     - dco_bands prints the pushing at every corner, −94, −89 and −125 MHz/V at tt, slow and fast,
       with the vdda tone at 1 MHz that moves clk600 by 1 ps peak (80, 85 and 60 µV), and the README
       states the vdda requirement that follows. A core regulator or biases referred to the tank's
       common mode stay later work.
   * - 42
     - high
     - A deck that raises en fires the one-shot and keeps the bypass on for its whole run.
     - Partly covered. The bias bench (``signoff sim signoff/stave.toml bias``) raises en through
       1 kΩ after vdda at every corner and shows the one-shot firing and releasing after 1.7, 1.2 and
       1.9 µs at tt, slow and fast, and a second case with en high from the start and the one-shot's
       node at 0 V, where the filter alone carries raw to vbn. The decks still hold the bypass on
       (finding 28).
   * - 43
     - high
     - A drift of one LSB a run would shift the fitted K by 24 to 38%.
     - Open. The decks in CI hold the bypass on. The third version with the bypass off printed a
       free-running drift of −0.65, −0.81 and −0.85 kHz/µs at tt, slow and fast, about 0.03 LSB over a
       run, but did not lock at tt and fast (finding 28). The agreement fits K with a term linear in
       time, and its test ``test_a_slow_frequency_drift_is_not_read_as_gain`` reads K within 1e-6 of
       the true gain under a drift that moves the codes by more than half a code.
   * - 44
     - high
     - The agreement figure could not see latency or the detector's step.
     - The figure takes the difference of the latency share and of the detector's step fitted from
       the deck's pairs of code and lag (finding 27). The tests
       ``test_half_a_cycle_more_latency_fails_in_both_orders`` and
       ``test_a_thirty_percent_wider_detector_step_fails_in_both_orders`` read 50% and 30%.
   * - 45
     - high
     - No register setting held the lock gain with the dither running.
     - Fixed in the logic. CTRL bit 6 holds the lock gain at LOCK_GAIN with the dither running,
       which logic bench case ``dither with the lock gain held`` checks (gain constant, dither 0.505 LSB).
       The model bench's dj runs use it (finding 29).
   * - 46
     - medium
     - Arming loss of lock only after the lock flag left a preset out of reach at a saturated code
       for ever.
     - Fixed. Loss of lock is also armed after 1,600 cycles in TRACK. Logic bench case ``preset four
       bands off with auto relock`` raises it at cycle 1,602 and returns to BAND. The case also showed
       that the loss-of-lock filter's compare wrapped at 255 (Design failures, Logic and d_cosim).
   * - 47
     - medium
     - The README left out en's shortest pause, what PRESET does, drift after the band search, the
       register map and the reference behind the jitter rows.
     - Stated in Supplies and integration, Logic and Results, and in band_drift's pending row.

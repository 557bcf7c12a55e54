Design failures
===============

Each failure met while building STAVE, with its cause and the fix that was kept. Runs named here
are schematic simulations at the corner given, unless they name the extracted detector.

Oscillator
----------

Loop gain of the core short of 3 at the slow corner
   The NMOS-only core's small-signal loop gain was 1.90 at slow at coarse 64 and 1.49 at coarse 127,
   against the plan's 3. At 1.4 mA a side the pair's transconductance cannot pass about I/(n·UT),
   and the coil's series loss makes the tank's parallel resistance fall with frequency, so the
   lowest band is worst. An NMOS-only core needs about 2.2 times the current for a gain of 3, which
   swings about 0.7 V in the top bands and peaks near 1.8 V. The core is now a complementary pair
   (NMOS 960 µm, PMOS 1440 µm, tail 448 µm at 2.8 mA). Its gain is 3.36 at slow at coarse 127 and its
   swing 0.434 V, in the dco_bands bench.

Tail in triode under the complementary pair at slow
   The old bias needed 0.32 V across the tail, which had only about 0.2 V under the complementary
   pair. The bias diode was widened from 6 µm to 24 µm and the resistor retuned to about 160 µA.

Off coarse switches opening at the larger swing
   With the bottom plates held at 0 V, the complementary tank's swing turned the off switches on in
   part, the MSB carry shrank to 1.05 MHz and the top band lost Q. The plates are now held at half
   the supply by 50 kΩ to each rail. Plates biased from the centre tap moved the common mode with
   the coarse code (band 63 fell 0.55 MHz below band 64), and plates tied to vdda put 1.69 V across
   the switch at fast, so both were rejected.

Bias flicker turned into frequency noise
   The complementary core runs partly voltage-limited, so its frequency follows the tail current
   (−38 kHz/µA) and the supply (−105 MHz/V on vdda). The bias cell's flicker, copied 18.7 times into
   the tail, gave L(1 MHz) = −100 dBc/Hz and 7.3 ps of integrated jitter at slow in the phase-noise
   estimate. The tail's gate is now filtered by 500 kΩ of rhigh and 48 pF of cap_cmim (6.6 kHz),
   which gives −119.5 dBc/Hz and 1.27 ps. A first filter of 200 kΩ and 16 pF looked sufficient only
   because the estimate had dropped the resistor's own noise, which counted properly gave 3.67 ps.

Filter too slow for a cold start
   The filter's time constant would leave the tail 10 µA short for 170 to 220 µs after en rises. A
   one-shot from en's rising edge turns on a 24 µm switch across the resistor for about 2 µs, so the
   bias settles within the sequencer's START state. A first 2 µm switch with a 4 pF one-shot let go
   before the bias had settled at slow and left the frequency 2 MHz off for about 50 µs. The
   dco_bands transients preset the one-shot's node, because the tail drain's step at start-up
   otherwise leaves the filtered gate 0.3 to 0.5 mV high for about 24 µs. The loop decks hold it at
   the supply with a source, for the reasons given under Loop bench.

Coarse plates settling after start-up
   The tank's common mode rises about 75 mV when it starts, and the off bits' plates settle back with
   a 50 ns time constant, so the frequency drifts by about 100 kHz over the first 100 ns. The
   dco_bands transients read their frequency after the first 16 ns and the weights run waits 60 ns,
   and the noise estimate fits this drift under its kicks.

AC resonance off the running frequency
   The tank's small-signal resonance lies up to 8% above the transient frequency in the top bands
   and 1% below it at the bottom. dco_bands corrects every band by a least-squares fit of transient
   frequencies at the major carries, within 0.37 MHz at tt against transients at 12 other codes.

Bank lines driven through a resistance
   A 1 kΩ line driver shortens a segment to 7.66 units, and the coarse lines' high level moves the
   frequency by about −14 MHz/V. Every bench drives the lines through 460 Ω, the pull-up of a kit
   sg13g2_buf_4, so the logic's bank-line cells must be at least that strong.

Coarse step 24 fF and an MSB carry of 1.9 LSB on the first cut
   The 100 kΩ rppd bias resistors put about 10 fF on every bottom plate. They were cut to 50 kΩ
   and each bit's capacitor enlarged by the fixed load, giving a 28.5 fF step and a carry of
   1.07 LSB (3.2 MHz) in the DCO bench at tt.

Start-up hidden by an initial condition
   ``.ic`` of ±20 mV on the tank drove about 17 mA through the coil, which is a DC short, and
   started the tank at full swing. A 0.5 mA current pulse of 150 ps into one side replaced it.

Bias at 260 µA on the first cut
   The PMOS mirror needed 1 V of gate-source voltage and pushed the wide NMOS of the cell into triode.
   The PMOS was widened to 24 µm and the resistor retuned for 150 µA.

Fine LSB of 90.7 kHz at the fast corner
   With 0.28 µm by 0.2 µm varactors the fast-corner LSB exceeded the plan's 90 kHz. The varactors
   were shrunk until the fast LSB was 85.4 kHz. They were resized again when the device model
   changed, below.

Time step too small when a fine line switched in the loop deck
   The varactors used the kit's rf device model (rfmode=1). When the logic switched a control
   line, ngspice stopped with a time step of 2e-23 s at that line, and the same happened through a
   1 kΩ driver resistance. The plain device model switches cleanly and evaluates about four times
   faster, but its capacitance swing is about a third of the rf model's, so the varactors went to
   0.55 µm by 0.27 µm. The LSB is 68.3 kHz at tt and 82.7 kHz at fast in the DCO bench.

Oscillator 250 MHz fast for 150 ns after power-up
   In the loop deck the supplies ramp from zero, which couples the tank's common mode onto the
   coarse bank's bottom plates. Their 50 kΩ bias resistors took about 190 ns to pull the MSB's
   plates back down, and until then the switches stayed off. Each bit now has two small NMOS
   pull-downs gated with its switch, which tie the plates to ground as soon as the bit is on.

Supply ringing at power-up in the loop deck
   A 1 ns supply ramp into 1 nH and the IP's 200 pF rang up to 1.87 V. The loop deck ramps over
   10 ns, about three periods of the package resonance.

Constant-gm tail too low at ss and cold (open)
   A constant-gm current rises with temperature, so at ss, −40 °C and 1.14 V with wcs passives it
   falls to 1.41 mA at the operating point and the start-up gain at coarse 127 to 2.86 (dco_bands at
   that crossing, doc/crossings.rst). A threshold-referenced bias with a cascoded copy of the tail
   setting raw held the tail within −9% to −4% of its tt value at ss, but the copy held the tail's
   squeezed resting current, so once the tank swung the tail carried about 4 mA at slow_cold and
   swung 0.489 V there. With it the loop at fast was seen parked at code 4 in a stopped CI rehearsal.
   A second form mirrored the threshold-referenced current into a plain diode that set raw. At the
   tail's own length of 0.5 µm that diode let the tail's saturated current at ss fall 9% from −40 to
   105 °C, and no level met both the start-up gain at slow and the swing at slow_cold. At 1 µm, twice
   the tail's length, the current rose 11% over that range instead, and dco_bands passed at the three
   corners and both crossings with gains of 3.09 to 5.22 and swings of 0.39 to 0.44 V. Its own
   current, on a copy of the tail with its drain at 0.5 V, stayed within −13.7% to −4.1% of tt at ss,
   but the tail at rest was still 1.82 mA at slow_cold against 2.68 mA at tt. With an ideal source on
   the tail's gate, a start-up gain of 3 at slow needs at least 2.41 mA at rest and a swing of 0.45 V
   at slow_cold allows at most 1.98 mA, so both within 15% of one tt value need the reference at ss
   and 105 °C 7% or more above tt, while every kit resistor is 10 to 25% higher at wcs. A narrower
   reference device, an rhigh reference resistor, diodes of 1.5 and 2 µm and a sum of constant-gm and
   threshold-referenced currents each missed that. In the CI rehearsal on commit c68443b this form
   locked the loop deck at tt after 51 cycles and at slow after 49, but at fast the deck held code 4
   for the last 55 of its 89 cycles and was not judged locked, while the model under the same
   settings locked after 74 (Loop at fast held code 4 past the run's end). The constant-gm bias is
   kept until the loop decks lock at fast with a bias held over temperature (signoff/pending,
   bias_cold), and the mirrored form is in the history at commit c68443b.

Start-up kick that never released
   In the threshold-referenced forms the cell's release device was 0.13 µm long, and its threshold of 0.42 to
   0.52 V lay at or above the cell's threshold node of 0.40 to 0.49 V. The kick node stayed at 0.68
   to 0.97 V, and the start-up device fed 54 nA at tt and 2.9 µA at fast into the reference. In the
   mirrored form it was 4 µm by 0.5 µm, and the kick fell under 50 mV at every corner.

Filter bypass too short at the cold crossing
   In the mirrored threshold-referenced form, with the one-shot's resistor at 1 MΩ and raw at 0.48 V
   at slow_cold, the bypass conducted for
   0.82 µs and vbn never came within 0.1 mV of raw before it released. With 3 MΩ it conducted for
   2.09 µs there and vbn came within 0.1 mV after 1.05 µs (bias bench).

Fine-bank weights fitted while the oscillator settled
   The weights run switched the fine lines one by one from 60 ns, while the tank's common mode and the
   off bits' plates still settled, with a time constant of about 70 ns and 257 kHz still to go at
   slow. The mean of each line's rise and fall cancels a linear drift but not that one, so the units
   read 1.08 to 1.36 LSB, seven units outweighed a segment, and the model's frequency fell at every
   segment boundary. With the lock near code 48 at slow, the normalisation's ±1 LSB sweep then moved
   the frequency by almost nothing, timed out, and every cold start of the model ended in CAL_FAIL.
   The weights run now starts at 300 ns, the units read 0.95 to 1.07 LSB and the segments 7.91 to
   8.22 at the three corners, and the fit refuses a bank that is not monotonic at a segment boundary.

Detector
--------

Code 8 at every offset
   The arbiter's complement input came from the middle node of its own stage, which falls before
   the data rises, so when the clock came first both inputs were low and the late data always won.
   The complement was then taken one inverter after the data. That left the detector a memory,
   described below, and the arbiters now compare their data with a fixed reference.

Fixed offset on the wrong side
   Delaying the feedback side by one fast stage pushed every boundary negative, because the
   arbiter favours its data input by about 30 ps of regeneration. The fixed delay is in the
   reference path instead: arbiter k reads slow tap k+1.

Width barely moved the step
   Stages loaded mostly by their own next stage stay near 60 to 70 ps whatever their width. The
   step is set by the slow line's channel length. On the first line of 0.3 µm devices it was 13 ps
   at 0.14 µm and 17 ps at 0.15 µm, and the present line of 0.7 µm devices at 0.16 µm gives 9.9 ps
   at tt.

First conversion unreliable
   The PFD's keeper latches give an ambiguous DC operating point, so the first code after time
   zero can differ. The TDC bench reads the second conversion, and the loop bench judges only
   cycles long after power-up.

A missing feedback edge held the last code
   A weak long-channel pull-down into 24 fF now starts the fast line about 3 ns after UP rises if
   no feedback edge has come, so a missing edge reads 8.

Counts that depended on the conversion before
   In tdc_sweep at tt (schematic) the same lags read differently in forward and reversed order, and
   the 3/4 boundary lay at +17.4 ps with the lag rising and at −3.1 ps with it falling. The
   hysteresis reached 30 ps at tt, 42 ps at slow and 19 ps at fast. Each arbiter compared slow tap
   k+1 with the complement of tap k+2, which falls about 37 ps later at tt, so a clock in that window
   found both inputs high and the charge left on the inner nodes by the last decision chose the bit.
   Each StrongARM now compares its slow tap with a fixed reference at three quarters of the supply,
   and a PMOS equaliser ties its inner nodes together while its fast tap is low. The mean step is
   now 9.9, 13.5 and 7.1 ps at tt, slow and fast (tdc_sweep, and 1 ps sweeps both ways at fast), and
   the 3/4 boundary met after a count of 8 lies at most 0.48 ps (fast) above the one met after a
   count of 0.

Arbiter reference at half the supply
   With the fixed reference at half the supply the reference side was too weak, a late data edge
   still won about 200 ps after the clock, and every boundary sat near −170 ps. The reference is an
   rppd divider at three quarters of vddd, held by 290 fF against the arbiters' kickback.

Hold latch loading the decision
   The 0.6 µm set and clear devices loaded each regeneration node according to the bit that the
   latch held, which left about 1 ps of memory at fast. Smaller devices against the old keepers
   could not flip the latch before the precharge at slow, which left 2.5 ps of memory, and 0.22 µm
   devices against 0.3 µm keepers left a latch stuck. The set and clear devices are now 0.3 µm, and
   the keepers 0.15 µm wide at 0.6 µm (NMOS) and 0.2 µm (PMOS).

Steps lost to the loads on the taps
   An arbiter's input loads its slow tap more once its clock has come, and the first slow line of
   0.3 µm devices lost 6 ps a stage between lags of −40 and +40 ps. The slow line is now 0.7 µm
   (NMOS) at 0.16 µm, so that this load is a small share of each tap's. The last fast tap drove no
   next stage, and the last step was 18.9 ps at tt and about 26 ps at slow. The fast line now ends
   in a stage that loads its last tap like every other, and the slow line in one full stage.

Count falling between equal lags in the characterisation
   While the detector was redesigned, tdc_sweep failed in 3 of 7 runs on a count that fell between
   two conversions at the same lag, for example from 6 to 5 at 17.30 ps at fast. A coarse point a
   few tenths of a picosecond from a boundary and a fine point on it can disagree through the
   detector's small remaining memory and the error of the measured lag. tdc_sweep now accepts a fall
   between lags no further apart than a quarter of the mean step, reports its width as the
   hysteresis, and still fails a wider one. Boundaries that share a coarse bracket now get distinct
   fine points, where they had got the same three each and left the fast resolution at 3.1 ps.

Detector characterised from an ideal supply
   In the IP the detector runs from the filtered branch of vddd, about 10 mV below the supply, and a
   conversion draws the branch down by about 8 mV at tt. tdc_sweep at tt put the lock point at
   +0.14 ps at 1.2 V and −1.47 ps at 1.19 V, so a sweep from an ideal supply set the loop benches'
   aim about 1.6 ps off the deck's detector. The sweep now powers the detector, its input drivers
   and the /5 from a branch like the IP's, whose level a bench can set to its deck's.

One-sided arbiters and unequal steps
   With StrongARM arbiters against a fixed reference, the model bench's detector characterisation
   (schematic, no mismatch) gave inner steps from 9.3 to 12.0 ps at tt and from 4.2 to 11.6 ps at
   fast, and the lock point at −14.4 ps at slow, because the reference and feedback paths were
   built differently. The detector is now symmetric from pin to line head: both inputs pass through
   the same buffer, PFD half, drive and head, so the lock point is zero by symmetry at every corner.
   Each arbiter is a mutex that sets its bit by which of its two taps rises first, and a slow stage
   differs from a fast one only by a gate load on its middle node. Stages balanced for both edges
   spread by about 1.5 to 1.9 ps a stage with mismatch at tt in single-stage runs, so only the
   rising conversion edge is timed, its devices wide and the release devices small, which brought
   the spread to about 0.4 ps a stage.

Reset that set a state again
   A reset that ended while an input was still high let a state whose keeper input had not yet
   fallen set itself again. The reset's pull-down is now gated by ref_drive and fb_drive, so the
   reset ends only once both head drives have risen again, and LVS was run on the changed netlist.

Time step too small in a schematic sample
   One of 10 mismatch samples of the schematic detector at tt stopped at 102.9 ns with "timestep too
   small" on the filtered branch, during a conversion. With the truncation tolerance trtol at 1
   instead of ngspice's 7 the same sample ran to its end, as it did with gear integration. The tdc
   bench keeps trapezoidal integration at the loop's step limit and sets trtol to 1.

Loop deck over its MOS budget
   The symmetric detector was built to the plan's 240 MOS, but with the other blocks' 195 the loop
   deck held 435 against its 430. The hold latch's weak pmos, which kept a set bit high, is gone
   from all eight arbiters, so both sides of the latch now hold by charge between conversions and
   the detector has 232 MOS. Magic extracts every finger as a device of its own, so the extracted
   detector holds 339 devices and a loop deck with it 534, and the whole-loop decks therefore
   simulate the detector's schematic (signoff/pending).

Lags that would not land inside a bracket
   In the loop bench's characterisation at tt (schematic) five conversions aimed at 6.3 ps, the
   middle of the bracket from 5.5 to 7.0 ps, all landed at 7.0 to 7.2 ps, and the search ran out of
   rounds, and at fast (schematic, one mismatch sample) lags from 3.5 to 6.7 ps could not be placed
   at all. A bracket up to 5 ps wide, four times the search's width, now closes once three
   conversions aimed inside it have landed outside it, and the printed resolution shows its width.

Conversion paired with a /5 edge of the start
   In the tdc bench on the extracted detector at tt, one mismatch sample read count 0 at −8.9 ps. At
   power-up its /5 gave edges at 4.8 and 7.8 ns, so the first reference edge at 10.1 ns paired with
   the second, and the /5 edge at 12.7 ns had no reference edge of its own. It set the feedback
   state and ran the feedback lines alone, and the next reference edge found every arbiter already
   decided. The bench now judges a conversion only when its /5 edge follows the one before at once.
   In a schematic sample at fast the /5's start edges were spaced so that this rule kept the first
   conversion of the search, which read 0 at −7.0 ps, so the first of the search is never judged.

Search that never closed
   The same bench failed in 3 of 4 samples at tt by running out of rounds. The branch level that a
   conversion's margin is measured from was the median of the last 8 conversions, and the round
   that meets each boundary with the count before it on either side jumps to the ends of the span,
   which flips every hold latch and draws the branch 2 to 4 mV down. Every conversion then carried
   a margin wider than the bracket, and the round asked for the same conversions again. The level
   is now the median of the last 24, the spread left without margin is 1 mV, and that round counts
   a conversion with a finite margin as having met its history. Bisecting each history of a count
   that fell within the quarter step cost up to 19 rounds and was dropped. Together these took the
   bench from about 3.7 to about 1.9 CPU minutes a sample.

/5 edge just before the first reference edge
   At slow one mismatch sample's /5 rose at 9.9 ns, just before the first reference source edge at
   10 ns, and the next edge came after the first pause at 14 ns, so the bench found no /5 edge to
   place the search on. The first pause now comes a whole conversion after the first source edge.

Layout
------

Implant and Metal1 rules around the stage rows
   The first rows broke pSD.j and pSD.b, where the substrate tap's implant came within 0.3 µm of the
   gates and left notches between cells. The nmos active now lies 0.52 µm from the rail centre and
   each band's pSD runs across all its cells. Short Metal1 strips broke the area rule and M1.b
   notches appeared where a strip landed beside its joint, so landings are at least 0.44 µm and a
   joint is as tall as its landing.

Metal2 ends on the rails
   A via at the rail's edge left a Metal2 end without its endcap. The via now sits 50 nm inside the
   rail. Poly pads and Metal2 ends on neighbouring tracks keep their spacing at a track pitch of
   0.5 µm, and a via stack's landing is 0.4 µm for the Metal2 to Metal4 area rule.

PCell gates under 0.3 µm wide
   The kit's PCell moves the gate of a device narrower than 0.3 µm, so the script's contacts missed
   it. Such devices are placed from the PCell's own gate position.

Coupling between matching taps
   Where the fb tap's exit ran beside a stage's middle node, the extracted coupling between the
   reference and feedback sides was 2.78 fF. A lead of 1 µm before each stage's first inverter keeps
   that node off the exit, and the coupling is now 0.21 fF. The timeout path from the end of the ref
   slow line runs back on Metal4 over the top rail, away from the taps, so that it loads no tap.

Unequal drives after extraction
   The drives cross to the other head, and the first drawing gave the fb drive the longer route, so
   fb_drive and ref_drive saw different loads. Both now cross by the same riser from their PFD half
   to the other head, and the PFD halves and heads are placed so that their exits line up.

Dividers
--------

Dividers over their transistor allocation
   The /2, /3 and /5 came to 68 MOS against an allocation of 60. A counter built only of inverting
   TSPC stages cannot start by itself, because its all-zero state goes to all-ones and back, so the
   /3 and the /5 each need a static inverter. The smallest self-starting chain found was 64 MOS, and
   the reset and the /2's complementary output add four. The allocation was raised to 68 within the
   deck's 750.

600 MHz duty cycle of 53% on the first cut
   The /2's output rose one stage later than it fell, and the output buffer and load took about a
   further 1%. The /2's output devices and its pull-down pair were resized by a sweep of the pair's
   width (48.2% at 0.6 µm to 51.7% at 1.2 µm), giving 50.1% at tt, 49.8% at slow and 50.2% at fast
   in the divider bench.

No DC operating point for the divider bench
   A TSPC node held only by charge has no defined DC value, and after a resize the operating point
   came out as NaN. The bench now ramps its supply from zero in 1 ns, which also makes every run a
   power-up start test of the /3 and /5.

Supplies
--------

The logic's current on vddd
   With the logic's switching charge (37 pC a reference cycle, from a Yosys count of 588 flops and
   8744 cells at an activity of 0.1) on vddd, which the clock path shares, vddd drooped about
   100 mV every cycle and the clk600 edges at the serializer load moved by 47 to 56 ps peak to peak.
   The DCO buffer's self-biased input alone moves 0.38 ps per mV. About 30 nF of decoupling would
   have been needed. The logic now has a supply and ground pads of its own.

A shared ground package undid the split
   With the logic's ground returning through the same 1 nH and 0.5 Ω as the IP's, vss bounced
   77 mV and clk600 moved 84 ps. The logic's ground returns separately and meets the IP's on the
   board.

The /3's input load on the clk600 path
   The /3's clock input is a load that depends on its state, and on q600 it moved one clk600 edge in
   three by about 3 ps, which no decoupling removed. The /3 is clocked from the /2's q600_b.

Detector and dividers on the clock path's supply
   The TDC's conversion current and the /3, /5 and clk200 side still moved clk600 by about 1.9 ps at
   tt. They now run from a branch of vddd behind 100 Ω and 40 pF, which gave 0.68 ps at tt and
   0.97 ps at slow in the supply bench. Bank-line drivers on vdda would have taken the logic's share
   lower, but they put the fine bank's update current on vdda and the spur worsened to −48 dBc at
   slow, so they were not added.

Timing deck inside the branch's settling
   Once the timing deck fed its /3, /5 and reference side from the filtered branch, the branch was
   at 0.75 V at 5 ns and 1.09 V at 12 ns, where the deck's first reference edge and first /5
   release lay. At tt the mean reference delay read 77 ps against 61 ps, and the first release
   counted 18 cycles instead of 6. The deck's schedule now starts 25 ns later.

Divider bench current counted the branch's charge
   With the branch in the divider bench, the supply current averaged over the whole run read
   808 µA at tt, because it counted the 40 pF's charge. It is now averaged over the last reference
   cycle, 387 µA.

Logic and d_cosim
-----------------

Logic outputs wider than 32 bits came out garbled
   ngspice's Icarus shim keeps each port's value in one 32-bit word, so a 137-bit output port lost
   its upper bits. The d_cosim wrapper cuts the outputs into ports of at most 32 bits, declared in
   the order of the single vector.

The register loader's file came out empty
   ``shell printf ... > writes.hex`` in a deck's control block wrote nothing, because ngspice takes
   ``>`` as its own redirection. The loop bench writes the file from its script before ngspice
   starts.

The fine word stopped just below the upper rail
   With the integrator held, the word was the integrator plus the proportional term and sat
   3/1024 LSB under 127 + 1023/1024. The word is now the clamped sum of integrator, increment and
   proportional term.

Acquisition too slow at the plan's gains
   With a × 4 and b × 16 a phase error of several nanoseconds rang for up to 55 µs, beyond the
   40 µs time-out, at TDC steps of 7 to 13.5 ps and LSBs of 60 to 90 kHz in a cycle model. The
   proportional gain is a × 16 while the code is 0 or 8, which brings the worst case to about 16 µs.
   a × 32 oversteps the detector's range at the fast corner.

Dither through the sigma-delta
   A small fractional dither came out of the sigma-delta as whole-LSB excursions, and at 0.5 ps of
   noise with a 90 kHz LSB the bandwidth fell to 380 kHz. A larger dither compressed the detector's
   gain at 2 ps of noise with a 7 ps step. The dither is 8 times the scaled proportional step.

Lock flag chatter
   With 2 ps of noise at a 7 ps step the flag dropped 113 times in 30,000 cycles, and the stretches
   at unscaled gains raised the measured bandwidth. The flag now drops at once at a code outside 2
   to 5, and otherwise after 8 codes in a row outside 3 and 4. The gains still fall back at the first
   code outside 3 and 4.

Band table changed without retuning the oscillator model
   The model's oscillator kept its old frequency when the band changed, so the band search's first
   trial counted the wrong band. The band switch now retunes the model.

Icarus limits in the models
   Icarus miscompiles a case statement on strings, reads $isunknown of a concatenation of port nets
   as 1 at time zero, and spends about 12 µs on a fork for every oscillator edge. The models read
   their files with if-chains, test each net on its own, and disable a named wait when a bank line
   switches.

Filter in the half cycle
   The whole filter (popcount, multiply, 32-bit adds, clamps, sigma-delta and decode) lay between
   the code and the fine register. Its setup slack at the kit's slow library was −9.2 ns with the
   code constrained at half a period less 1.5 ns of conversion and a 5% derate (flow/timing.sh). The
   nine results, one for each code, are now computed from registered state in the cycle before, and
   the code only selects among them. The slack became +1.35 ns at slow, with the fine word
   bit-identical to the old logic's over 800,000 cycles of random lockstep and in a closed-loop
   model run. The logic grew from 8,653 to 11,054 cells.

Loss-of-lock filter that wrapped
   The test of the saturated-cycle count against LOL_COUNT was taken in 8 bits. Once the count
   saturated at 255 the sum wrapped to 0, and loss of lock could never rise. It went unseen while
   the flag was armed from the first cycle, but arming after 1,600 cycles in TRACK showed it: a
   preset out of reach stayed in TRACK for ever. The compare is now 9 bits wide, and the logic bench's
   out-of-reach preset case covers it.

Logic flow
----------

Buffers from the flow's default synthesis
   The stock flow's synthesis maps with abc's speed script, which buffers as it maps. It gave 19,102
   cells with 2,166 sg13g2_buf_1 and 208,776 µm², against 11,054 cells from ``make flow-timing``.
   The flow now sets ABC_AREA = 1, which gave 14,877 cells and 160,000 µm² after synthesis. The
   flow's repair after the clock trees found no setup violation at either library.

Slow detailed routing at 45% utilisation
   At a core utilisation of 45% and a placement density of 0.60, the detailed router's first pass
   left 5,081 violations, mostly Metal2 shorts and spacing beside the pins, and took 5.8 minutes on
   two threads, and its second pass was no faster. That run was stopped. The flow now uses 40% and
   0.55 with one site of padding beside every cell. The first pass then left 4,486 violations in
   4.0 minutes, the fifth pass none, and detailed routing took 13 minutes in all with the antenna
   repair's second pass.

Parasitics that named a missing cell
   The flow's final netlist leaves out physical-only cells, and among them the antenna diode that
   its antenna repair had placed. The extracted parasitics still named the diode's pin, so OpenSTA
   warned on reading them and left one net partly unannotated. The script now writes the netlist
   from the final database with every cell, and fails on any net without parasitics other than the
   outputs of the clock tree's dummy loads, which drive nothing.

Loop bench
----------

Behavioural loop held a constant phase with a nonzero error
   The first behavioural dividers took the oscillator's clock through an adc_bridge, which passes an
   edge at the next analog time point. Their edges fell on a grid tied to the reference's
   breakpoints, so the feedback lag sat at one value for tens of cycles while the error said
   otherwise, and the loop did not lock. The behavioural dividers now count the behavioural
   oscillator's digital clock through global nodes, and the loop locks with them.

Preset fine code thrown off by a drifting oscillator
   The free-running pass first ramped vdda with vddd. The common-mode step left the coarse bank's
   off plates high for hundreds of ns, and the oscillator drifted by about 1 MHz through the
   measuring windows, so the fine LSB came out negative. vdda now starts at its operating point,
   and the bench fails a free-running pass whose first and last whole reference cycles differ by
   more than one fine code.

Preset extrapolated far beyond the passes
   In the step bench at tt the two free-running passes were 8 codes apart and the preset lay 11
   codes beyond them. It came out about a code low, so the lag rose through codes 3 to 7 before and
   after the step. The second pass now runs at the code that the first pass and the oscillator's
   characterised LSB point to, which puts the preset within about a code of it.

Bank lines driven by ideal bridges
   The loop deck first drove the bank lines and fb_rst straight from d_cosim's dac_bridge outputs,
   which are stiff. Its passes at tt then put 1.2 GHz on band 64 at fine 68.5, where the dco_bands
   table put it at 51.9, about 1 MHz apart. Every line is now driven through 460 Ω, the pull-up of a
   sg13g2_buf_4, as in dco_bands and the DCO bench. The model that the bench compares is preset
   where its own oscillator runs at 1.2 GHz, found as the deck finds its own.

Bias cell settling after the tank's start
   The loop decks first preset the bias filter's one-shot by an initial condition, so the bypass
   hung the 48 pF on the constant-gm cell, which then settled with a time constant of about 50 ns
   once the tank started. In a 400 ns free-running pass of the loop deck at tt the frequency rose by
   about 350 kHz (5 to 6 LSB) over the first 200 ns, while the passes end at 105 ns, so the preset
   was 2 to 5 LSB off and the codes stayed at 0 for 66 cycles after a −25 ps start. The decks now
   set no initial condition, so the operating point has the one-shot released, the bypass off and
   the capacitor behind its 500 kΩ from the start. In the same 400 ns pass at tt without it, the
   frequency over whole reference cycles stays between 1199.62 and 1199.64 MHz from 58 ns on, under
   half an LSB.

A 25 ps late start too slow for the transistor deck
   The real-number model under the deck's settings (tt fit, detector without memory or noise) was
   first judged locked 109 cycles after a start with the feedback edge 25 ps late, and 61 cycles
   after one 25 ps early. The proportional path removes the late error in about 20 cycles but
   leaves the integrator about 0.19 LSB high, which a phase error of −1 bleeds off at 0.0045 LSB a
   cycle while the loop creeps at code 3 for about 80 cycles. On transistors that would take about
   3.3 µs and 51 CPU minutes a corner, so the loop bench starts 25 ps early and the settle bench
   takes the late start. Each runs until the model under the same settings is judged locked and
   15 cycles more, at most 80 cycles after the release in the loop bench and 240 after the step in
   the settle bench.

Late feedback edges logged as missing by the model
   The model reads 8 and logs no feedback edge when the edge comes more than 3 ns after the
   reference, as the detector's time-out does, even when it comes within the cycle. With the tt
   fit's divider release of 6 cycles every preset cycle was like that, so a bench that probed the
   model's lag found no edge. The loop and settle benches now move the model's reference by whole
   nanoseconds until the probed cycle shows a feedback edge.

Lock judgement passed a slow drift
   With the detector's hysteresis, the settle bench's run at tt (schematic detector) wandered
   between lags of about 8 and 28 ps with a period of about 65 cycles, and its code changed between
   3 and 4 only at the turning points. A window that straddled one, code 3 for 8 cycles then 4 for
   16, passed the judgement with the flag up, a spread of 2.8 ps against a 13.7 ps step and halves
   1.1 ps apart. The judgement now also needs the code to change between 3 and 4 at least four times
   in its 24-cycle window, and its tests judge that run unlocked. Every bench that judges lock uses
   the same function.

Free-running pass measured on the dividers' settling
   With no initial condition on the bias one-shot the /5 started in another state, its first
   feedback edge came at 13.5 ns instead of 8.6 ns at every corner, and only two feedback edges
   fell after 45 ns in a 105 ns pass, so the loop and step benches stopped. Measuring from 30 ns
   instead gave a drift of 2.3 fine codes at tt and 3.3 at slow and fast, because the dividers'
   delay on the filtered branch still fell by 3 ps between the first two cycles while the oscillator
   itself moved by 0.9 ps. A pass now runs to 130 ns, measures its last three feedback edges after
   45 ns, and takes their periods between the oscillator edges that launch them.

Oscillator still settling when the loop starts
   With the bias one-shot released at the operating point, the deck's oscillator still moves for a
   few hundred ns after the tank starts. In the loop bench's runs the frequency over each
   reference cycle, less what the fine word explains, lay 20 to 35 kHz above the free-running
   passes' figure at tt and rose from 83 to 155 kHz above it within the first 0.4 µs at slow, where
   it then held. The preset is then 0.4 LSB off at tt and 3 LSB off at slow, and the loop crawls at
   codes 3 and 1 with the integrator bleeding off at one half step an error. At tt the lag rose
   from −27 to −8 ps in 64 cycles and held code 3, so it was not judged locked, and at slow it
   sat at codes 0 and 1 for 57 cycles. In the cycles bench at fast the drift within a pass
   turned the fine LSB into about 10 kHz, so the preset came out at code 230.

   A first fix switched the preset at clk edge 13 and released the loop at 0.33 µs, with the
   passes run to 0.33 µs and measured after 0.245 µs. The cycles bench was then correct at every
   corner and the loop locked at tt after 58 cycles, but not at slow or fast. Over the runs'
   2 µs the same difference still grew, from 18 to 42 kHz at slow and from 5 to 20 kHz at tt,
   about as fast as the integrator moves at one step of error a cycle. The tank's start, coupled
   through the tail's overlap capacitance, leaves the filtered gate a fraction of a mV off, and it
   relaxes with the filter's 24 µs. In the IP the one-shot holds the bypass through the tank's
   start and the filter has settled long before lock. The decks now hold the one-shot's node at
   the supply with a source, so the bypass stays on. With that and the same start the difference
   at tt stayed within 0 to 15 kHz, and the loop locked at tt after 52 cycles and at fast after 47,
   but at slow it held code 3 for all 62 cycles of its run, 36 to 42 kHz above the passes. A
   static transient of the oscillator alone at slow, band 63, with the bypass on, still rose by
   7 kHz from 275 to 325 ns and by 4.5 kHz in the next 50 ns, a time constant of about 110 ns.
   The decks therefore switch the preset at clk edge 21 and release the loop at 0.53 µs, with the
   passes run to 0.53 µs and measured after 0.445 µs.
   The loop was then judged locked at tt after 48 cycles, at slow after 55 and at fast after
   45, and the cycles bench was correct at every corner (loop, step and cycles runs of
   the committed code at the three corners).

Decks started from initial conditions drifted
   A version of the loop, step and cycles decks held en high through 1 kΩ, started the one-shot's
   node at 0 V, so that the bias filter stays unbypassed, and started the tail gate, the coarse
   plates and the tank from initial conditions that three short frozen passes measure at the corner.
   Three causes of drift came to light. The logic drives its reset band on the coarse lines until its
   first clk edge, about 8 ns in, so every other band switched bits and settled for 100 to 300 ns,
   by up to 130 kHz at slow. The plates follow their side of the tank through their capacitors and
   started 31 mV off their charge. The tank's start couples 0.4 to 0.5 mV into the filtered tail
   gate, which then returns with the filter's 24 µs. The passes now measure the plates' share of the
   swing and the tail gate's rate from settled plates, but the coarse lines needed 10 nF against the
   reset pulse, whose 2 mV dip recovers over microseconds, and at tt the free-running oscillator
   still fell by about 0.6 LSB over a run. The loop then parked at code 4 and was not judged
   locked, so the decks keep the bypass source until the register loader brings the preset onto the
   banks before the first clk edge (signoff/pending, ideal_source_in_decks).

Loop at fast held code 4 past the run's end
   In the whole CI run on commit 930a61b the loop deck at fast was not judged locked. A rerun of the
   loop bench at fast on the same commit showed why. After the early start the lag came to code 4
   and stayed there for about 30 cycles with the lock flag up, while the integrator crept up by
   0.0026 LSB a cycle, so the last 24 cycles of the 80-cycle run held only two changes of code
   against the four that the judgement asks. The model under the same settings did the same and was
   judged locked after 81 cycles, one past the cap, and the model with the logic of commit ce31d23
   gave the same per-cycle log. The run on ce31d23 had locked at fast after 47 cycles from another
   preset. The cap is now 100 cycles, so the deck runs the model's 81 and the 15 cycles after them.
   A rerun of the loop bench at fast with that cap, still on the constant-gm bias, ran 96 cycles and
   was judged locked after 86, in 47.6 CPU minutes.
   The CI rehearsal on commit 95ccbd4 gave the same, locked after 86 cycles at fast.
   With the threshold-referenced bias the loop at fast had also parked at code 4, in a stopped CI
   rehearsal, which was then put down to that bias's drift. Whether it was this dwell was not checked.
   With the mirrored threshold-referenced bias, in the CI rehearsal on commit c68443b and in a rerun
   of the loop bench at fast with the drift read over halves, the model locked after 74 cycles, but
   the deck held code 4 for the last 55 of its 89 cycles and was not judged locked. The proportional
   step at codes 3 and 4 moves the phase by about 0.23 ps a cycle against a step of 7.6 ps at fast,
   so crossing a code takes about 30 cycles, and where the lag comes to rest inside code 4 only the
   integrator's creep of 0.0026 LSB a cycle brings it out. How long the deck dwells there depends on
   where its start leaves the integrator, which no bench yet controls (signoff/pending,
   fast_code_dwell).

Settled start with a jittered reference
   A third version of the loop, step and cycles decks held en high through 1 kΩ, started the
   one-shot's node at 0 V and the tank, the coarse plates, vdda and vbn from initial conditions that
   three frozen passes of each bench measure at its corner. A first pass gives the tank's sides, the
   plates and vdda where the voltage across the tank falls through 70 mV, two passes side by side
   with vbn 0.1 mV apart give by a secant step the vbn from which it stays, and the register loader
   gives one more edge of its own clock after the writes of cycle 0, so that the preset reaches the
   banks at about 0.1 ns. Because devices are silent in a transient, the reference's edges after the
   release carried 1 ps rms of white time error with a fixed seed, and the start lay in the middle of
   code 1, 2.5 mean steps before the lock point, as the plan asks. The free-running drift read −0.65,
   −0.81 and −0.85 kHz/µs at tt, slow and fast, 0.03 LSB over a run, vbn less raw 123, 226 and −5 µV,
   and the one-shot's node stayed under 0.11 mV. The cycles bench at tt was correct. The loop locked
   at slow after 50 cycles, but at tt and fast the phase crossed into code 4 after 26 and 27 cycles
   and held it with the flag up to the ends of runs of 63 and 77 cycles, 4 to 5 ps above the lock
   point, while the models under the same settings locked after 48 and 62. Each loop run took 50 to
   59 CPU minutes on a loaded machine (loop, step and cycles benches of that version at one corner
   each). The decks keep the bypass source (signoff/pending, ideal_source_in_decks).

Preset below the word that holds the phase
   In those runs the locked deck held its phase still at a fine word 0.15 LSB above the preset at tt
   (62.3 against 62.15), 0.17 above it at fast (48.9 against 48.73) and 0.11 above it at slow, so the
   oscillator runs 5 to 10 kHz slower in lock than in the frozen pass that sets the preset. Two frozen
   passes at fast, at code 49 from the same start, read 15.5 kHz over 40 MHz with the reference at 40
   MHz, where the detector saturates, and 10.1 kHz with the reference placed to follow the feedback
   edge at the lock point, where it converts at codes 3 and 4. The detector's activity thus pulls the
   tank by about 5 kHz more at the codes of lock than at a saturated code. While the phase approaches
   from code 1 the integrator falls by another 0.14 to 0.2 LSB, so the frequency that the integrator
   lacks when the phase reaches the 3/4 boundary is 0.3 to 0.35 LSB. Where that exceeds the
   proportional step of one half step, 0.265 LSB at tt and 0.18 at fast, the phase crosses into code 4
   still moving later, and only the integrator's 0.004 LSB a cycle brings it back, which takes 80 to
   150 cycles. At slow the proportional step is 0.4 LSB and the phase stopped at the boundary. The
   reference's 1 ps of jitter does not reach the boundary from 4 ps inside the code. A preset from a
   pass whose reference follows the feedback at the lock point removes the pull's share, but the
   integrator's share alone comes within 0.05 to 0.1 LSB of the step at tt and fast, so the lock from
   the plan's start stays marginal on transistors until the loop's proportional step at the lock
   boundary clears the integrator's fall during the approach (signoff/pending, fast_code_dwell).

Free-running pass read an edge's interpolation as drift
   In the CI rehearsal on commit c68443b the loop and step benches at fast stopped on a drift of 1.42
   fine codes within a free-running pass. The pass compared the last two whole reference cycles, and
   one launching oscillator edge in between lay about 0.9 ps off the others, within the interpolation
   error of an edge read at the step limit, while the frequency over the cycles from 300 ns held
   within 10 kHz. The drift is now the frequency over the later half of the whole cycles after 300 ns
   less that over the earlier half, four cycles each, which reads that pass as 0.04 codes, and its
   tests include a ramp of known size and one displaced edge.

Agreement read the sigma-delta's state
   The model's agreement compared the peak, time to peak and settling of the integrator word and of
   the per-cycle frequency, which the sigma-delta's state sets. The same model against itself with
   only that state moved read 40 to 500%. The comparison now works on the lag of the feedback edge
   behind the reference, cycle by cycle, as the plan's Verification section asks, and the same case
   reads 1.5 to 6.1%.

Feedback lag noise in the decks
   The deck's fb40 edge lags the oscillator edge that launches it by a delay that moves 0.22, 0.32
   and 0.43 ps rms from cycle to cycle at tt, slow and fast in the loop decks, and 0.23, 0.46 and
   0.55 ps in the step decks. It does not follow the codes, and a cubic crossing interpolation does
   not reduce it. Fitted on the lag, K then carries a standard error of 9 to 33% of K and δ one of
   0.04 to 0.14 of a cycle. The fit runs over every cycle from the first that the loop acts on, and
   the bench prints K's standard error beside K.

Frequency step read as gain
   The 50 ppm step moves the lag by 1.25 ps a cycle, which a fit with a constant and a time term
   cannot absorb, and on the synthetic loop a 30% gain error read 46%. The comparison adds the
   reference edges' known offsets from a uniform grid to the lag of both runs before the fit, so the
   fit sees the oscillator's own phase, and the model's reference takes the same offsets.

Offset table cleared at time zero
   The reference model's offset table was first cleared in an initial block, which could run after
   the stimulus reader had filled it at time zero, since the order of initial blocks is not defined.
   The table now relies on a real's default value of zero.

Step deck shorter than its response window
   The step deck ran 40 cycles after the step, 39 rows after it, too few for the plan's 60-cycle
   window. It now runs the window and two cycles more, about 8 CPU minutes a corner.

Settle bench
------------

Two Icarus instances in one ngspice
   ngspice's Icarus shim cannot hold two d_cosim instances. The second stopped with "This VVP
   simulation has already run", and ngspice then crashed with a segmentation fault. One Icarus
   instance holds the logic, the real-number oscillator and the real-number dividers, so the
   logic's clk200 stays inside Icarus.

Detector counts wrong at long time steps
   With steps of 0.5 ns the detector's counts on transistors were wrong by up to 3. Corners of a
   waveform would hold the step down only through breakpoints, after each of which ngspice cuts the
   step tenfold, at four times the cost. A step governor, a 10 GHz sine and cosine connected to
   nothing else, is switched on from 0.3 ns before to 1.2 ns after each reference edge and holds the
   step near 12 ps there, under the loop's 16.7 ps.

Time step too small at a fb40 edge
   With 2 ns steps between conversions, a falling fb40 edge stopped the transient with "timestep too
   small" on the filtered supply branch. Once the transistor /5 drove the detector, 0.5 ns steps let
   its edge wander by 1.8 ps from cycle to cycle, and 0.2 ns stopped a run in the same way. Steps
   between conversions are now at most 0.1 ns, which holds the edge to 0.2 ps. The schedule pass
   leaves the detector out, with resistors holding the code low, because its conversions of edges
   far from any window stopped a slow run in the same way.

Detector's feedback edge from a buffer
   The settle deck first passed the model's feedback edge to the detector through a buffer, and with
   the settled detector its run at tt locked 7.8 ps above the lock point from tdc_sweep. In a copy of
   the tdc_sweep deck, a kit buffer in place of the /5 (17 ps edges) moved every boundary by about
   +10 ps, and a 50 ps ramp through 50 Ω by about +5 ps. The settle deck now drives the detector from
   the transistor /5, clocked by the model's clk200 through a kit inverter as in tdc_sweep. The /5
   is held in reset until 25 ns, so that its phase does not depend on the pass.

Time step too small with the symmetric detector
   In the whole CI run on commit 08aa6ee the settle deck at tt stopped at 813.5 ns with "timestep too
   small" once the symmetric detector's schematic was in it. The deck had held the bridges'
   truncation tolerance at ngspice's default of 7 to match the detector's characterisation. That
   characterisation now runs at trtol 1, and so does the settle deck, which then locked at tt, slow
   and fast in single runs for 9.2 to 11.2 CPU minutes.

Model bench and noise estimate
------------------------------

Bandwidth read high with a large stimulus
   A reference phase modulation equal to the detector's noise drew the lock gain's adaptation after
   it and read the bandwidth about 10% high. The modulation is half the run's noise, and never less
   than half the budget's, and the −3 dB point comes from a PI loop fitted to eight transfers rather
   than from two neighbouring points, one set of which had read 359 kHz. A modulation of a quarter
   of the budget's noise, in the runs at half of it, drowned in the loop's own tones and scattered
   the transfers.

Bandwidth at the top of its range
   The lock gain's adaptation settles where the dither's agreements outnumber its disagreements by
   ADAPT_TARGET/64, and the loop gain follows that ratio. With 17/64 the model bench at tt printed
   511, 610 and 588 kHz at the budget's detector noise, half and twice, so the half-noise figure lay
   over the 600 kHz limit. ADAPT_TARGET is now 15, which lowers the bandwidth by about 11% at every
   noise level in long model runs.

The /5's release counted twice over
   The number of oscillator cycles from fb_rst's release to the first fb40 edge read 12 instead of 6
   when the release fell 0.4 ns before a 200 MHz edge. The model bench releases the /5 twice, half a
   200 MHz cycle apart, and keeps the release clear of the divider's setup window.

Filtered noise dropped from the estimate
   The phase-noise estimate counted white sources only at the carrier, so a resistor behind a
   low-pass, which is quiet there, was left out. Its excess at low offsets now counts with the
   flicker, which added 1.5 dB to the first core's figure.

Impulse kicks spaced for the wrong frequency
   Kicks spaced for 1.2 GHz on a band running 4 MHz lower covered 60% of the cycle, and the fast
   corner's estimate came out at 66 ps. The bench measures the band's frequency before it places the
   kicks and fails when they leave more than 3/24 of the cycle unsampled.

Raw files of single-frequency noise runs
   A .noise run at one frequency writes one plot instead of two, which shifted ngspice's plot
   numbering, and the kit's resistor model puts spaces in noise source names. Every run sweeps at
   least two frequencies and the reader splits on tabs.

Edges too coarse for spur and jitter
   CMOS edges read at 50 steps a cycle carry about 0.8 ps of interpolation error, a floor of −50 dBc.
   The spur is read at the tank's zero crossings and the supply bench runs at 200 steps a cycle.

Reversed fine bank caught as a crash
   Once the weights fit refused a bank that is not monotonic, the fine_polarity fault made the model
   bench exit at tt and at fast, where the reversed bank's segments fell short of the seven units at
   2 and 9 of the 15 boundaries, and signoff counts an exit as a crash and not as a catch. At slow
   the fit kept the reversed bank and the model did not lock within 500 µs. The fault now runs the
   oscillator bench at tt as its own test, which passes on a clean copy and prints the refusal on
   the faulty one, and it no longer reruns the model bench at three corners.

Coarse bank's fault stopped by the start-up gain
   In the CI rehearsal on commit c68443b the coarse_msb_gap fault, whose larger MSB capacitors also
   load the highest-capacitance band, took the start-up gain at slow to 2.99 with the new bias.
   dco_bands then exited at slow, which signoff counts as a crash, so the least overlap, which the
   fault had made fail at tt and fast, did not count as a catch. The start-up gain is now a row of
   the project's own, startup_gain, and the bench prints it and exits only when it was not measured.

dj read at the lock gain's floor
   The dj run was a noiseless cold start with the adaptation on. With no noise the one-bit
   detector's gain is large, the adaptation drove the lock gain to its floor of 0.078 to 0.137, and
   the dither, which scales with the lock gain, shrank two to five times. dj now comes from two
   noiseless runs with the lock gain held by CTRL bit 6 at the mean where the cold starts at the
   budget's noise settle, one of them with the reference moved so that the lock lies across a
   segment boundary. The model's part rose from 1.55, 2.02 and 1.42 ps at tt, slow and fast in the
   CI rehearsal on commit 95ccbd4 to 3.72, 3.51 and 4.18 ps in the model bench on commit 9febc0b,
   and the boundary run is the worse at every corner.

Lock gain clipped at fast with twice the noise
   The bounds of a quarter and four times LOCK_GAIN held the lock gain to 0.078 to 1.25. At fast with
   twice the budget's detector noise the gain settles near 1.13, and in the model bench at fast on
   commit 96199b1 it reached the upper bound in five of the eight runs. The bounds are now an eighth
   and eight times LOCK_GAIN, and in the model bench on commit 9febc0b the gain wanders up to 1.39
   there. The bandwidth at that noise read 457 kHz before and 453 kHz after, within the fit's
   scatter. The flag's drops in three of the eight runs come from single
   excursions to code 6, not from the bound.

Scaled steps that would wrap at the wider bound
   At eight times a LOCK_GAIN of 255 the lock gain reaches 31.9, and KP and NORM of 255 then take the
   scaled proportional product past 30 bits. With the bounds widened alone, the logic bench's new
   case read a proportional step of 65,542,136 against 132,651,000. Both scaled products are now 31
   bits wide.

Lock time overwritten by the dj figures
   The first model bench runs with the new dj runs stopped at their first printed figure at every
   corner, because the name that held the worst lock time was reused for the worse dj run. The
   cold starts and dj runs had finished and printed their figures. The dj run's result now has a
   name of its own, and the bench's printing was run again over the same logs.

Budget at the plan's gains
   The jitter budget took the plan's loop gains at every corner. It now takes the gains fitted by
   the cold starts at the budget's noise at the corner, and at tt the estimate moved from 1.350 to
   1.368 ps (model bench at tt). Its oscillator, reference and detector terms have closed-form tests,
   and each of them fails with its term doubled, where seven of eight such slips had passed.

Quadratic trend under a settling drift
   Over four toggle patterns a quadratic trend left 15% of a synthetic 40 MHz tone in error under a
   drift of 100 kHz settling with 50 ns. The spur fit now removes a cubic trend, which reads within
   0.7% up to 300 kHz of such drift.

Supply ripple misread over one pattern
   vddd carries about 0.5 mV of ripple at 600 MHz and 1.2 GHz on the simulator's uneven time points.
   Over the spur bench's one-pattern window the fit read it as 94 µV at 40 MHz, against 0.6 µV over
   four patterns, which added about 0.4 mrad to the fine bank's term through the buffer's delay per
   volt. Four patterns remove it, and the spur at tt moved from −60.2 to −61.3 dBc (model bench at tt).

Tests
-----

Comparisons in seconds that could not fail
   pytest.approx keeps an absolute tolerance of 1e-12 when only a relative one is given, so tests
   that compared times in seconds passed a factor of 2 or a zero. Every such comparison now carries
   its own tolerance. Three expected values that the tolerance had hidden were wrong and were
   corrected (the detector's margin from the median of six levels, a margin now inside the 1 mV
   spread, and a period that carries its drift), and a doubled oscillator, reference or detector
   term of the budget now fails its test. One test stays a listed miss, because the supply bench
   writes the logic's current with six digits (signoff/pending, supply_current_digits).

Idle cores read below zero
   runs.idle_cores subtracted the machine's runnable processes from the cores of its own set, and
   read −1 to −5 on a loaded or pinned machine, which failed its test. It now reads zero there.

Set-up
------

Python packages refused by the system's Python
   The system's Python refuses pip as an externally managed environment, so the packages installed
   only through a user-level Python, and numpy was not pinned though the code uses numpy 2. The
   Makefile now builds a virtual environment under build/ from the system's Python and installs
   requirements.txt there (numpy 2 or later), and .ci/run puts it first on PATH after the system's
   paths have found every tool.

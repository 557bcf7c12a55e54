Crossings
=========

The corners of CI pair ss with hot and low supply and ff with cold and high supply, where process and
temperature partly cancel. The crossings pair them the other way. They are run outside CI by
``make crossings``, and their results are recorded here, failures too. Every figure is from the
schematic.

.. list-table:: The crossings
   :header-rows: 1

   * - Name
     - Process
     - Temperature
     - Supply
     - Resistors, capacitors, bipolars
   * - slow_cold
     - ss
     - −40 °C
     - 1.14 V
     - wcs
   * - fast_hot
     - ff
     - 105 °C
     - 1.14 V
     - bcs

The benches take a crossing by name through ``benches/corner.py``, which writes the model header and
the start-up file of a run outside signoff.

Oscillator
----------

Made by ``make crossings``, which runs
``python3 benches/dco_bands.py --corner slow_cold --folder build/crossings/dco_bands_slow_cold`` and the
same for fast_hot, and writes each run's figures to ``build/crossings/dco_bands_CROSSING.txt``. The
figures below come from those two commands on the constant-gm bias of circuits/stave_bias.sp.

.. list-table:: dco_bands at the crossings
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - Limit
   * - Lowest frequency, lowest band
     - 1.056 GHz
     - 1.042 GHz
     - 1.17 GHz or less
   * - Highest frequency, highest band
     - 1.479 GHz
     - 1.313 GHz
     - 1.23 GHz or more
   * - Least band overlap
     - 106%
     - 195%
     - 50% or more
   * - Start-up gain, coarse 127, fine 0
     - **2.86**
     - 5.22
     - 3 or more (plan)
   * - Single-ended swing
     - 0.393 V
     - 0.434 V
     - 0.45 V or less (plan)
   * - Worst device peak
     - 1.21 V
     - 1.26 V
     - 1.5 V (plan)
   * - Pushing on vdda, band nearest 1.2 GHz, fine 64
     - −0.06 MHz/V
     - −89 MHz/V
     - none
   * - vdda tone at 1 MHz for 1 ps peak at clk600
     - 120 mV
     - 85 µV
     - none
   * - Tail current at the operating point of coarse 127
     - 1.41 mA
     - 4.42 mA
     - within 15% of tt's 2.81 mA at ss (plan)
   * - Fine LSB near 1.2 GHz
     - 60.4 kHz
     - 59.5 kHz
     - 90 kHz or less (plan)

The bench fails at slow_cold, because the start-up gain is under the plan's 3. A constant-gm current
rises with temperature, so at ss and −40 °C it sets the tail 50% under its tt value, and the tail is
also squeezed to about 0.1 V under the complementary pair. The case stands in signoff/pending
(bias_cold). A threshold-referenced bias that held the tail within −9% to −4% of tt at ss over
temperature, with a start-up gain of 4.50 at slow_cold, was not kept (Design failures, Oscillator).

A later form mirrored the threshold-referenced current into a plain diode of twice the tail's length.
The same two commands gave, at slow_cold and fast_hot, start-up gains of 3.49 and 3.86, swings of
0.436 and 0.387 V, least overlaps of 123% and 233%, pushing of −39 and −41 MHz/V and a tail at the
operating point of 1.82 and 3.04 mA, and the same bench at tt, slow and fast gave gains of 4.07, 3.09
and 5.22 and swings of 0.421, 0.421 and 0.428 V. With it the loop deck at fast was not judged locked,
so it was not kept either (Design failures, Oscillator).

For comparison, the same bench at the three corners of CI on the same schematic gives:

.. list-table:: dco_bands at the corners of CI
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Lowest and highest frequency
     - 1.065, 1.384 GHz
     - 1.050, 1.400 GHz
     - 1.071, 1.351 GHz
   * - Least band overlap
     - 186%
     - 103%
     - 250%
   * - Start-up gain
     - 4.22
     - 3.36
     - 5.55
   * - Single-ended swing, worst device peak
     - 0.428 V, 1.27 V
     - 0.434 V, 1.20 V
     - 0.446 V, 1.36 V
   * - Pushing on vdda
     - −94 MHz/V
     - −89 MHz/V
     - −125 MHz/V
   * - vdda tone at 1 MHz for 1 ps peak at clk600
     - 80 µV
     - 85 µV
     - 60 µV
   * - Tail current at the operating point
     - 2.81 mA
     - 2.76 mA
     - 3.16 mA

Those figures come from ``signoff sim signoff/stave.toml dco_bands --corner C`` on the same tree.

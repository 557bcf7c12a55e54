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
figures below come from those two commands on the threshold-referenced bias of circuits/stave_bias.sp.

.. list-table:: dco_bands at the crossings
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - Limit
   * - Lowest frequency, lowest band
     - 1.059 GHz
     - 1.070 GHz
     - 1.17 GHz or less
   * - Highest frequency, highest band
     - 1.442 GHz
     - 1.352 GHz
     - 1.23 GHz or more
   * - Least band overlap
     - 123%
     - 233%
     - 50% or more
   * - Start-up gain, coarse 127, fine 0
     - 3.49
     - 3.86
     - 3 or more (plan)
   * - Single-ended swing
     - 0.436 V
     - 0.387 V
     - 0.45 V or less (plan)
   * - Worst device peak
     - 1.21 V
     - 1.23 V
     - 1.5 V (plan)
   * - Pushing on vdda, band nearest 1.2 GHz, fine 64
     - −39 MHz/V
     - −41 MHz/V
     - none
   * - vdda tone at 1 MHz for 1 ps peak at clk600
     - 192 µV
     - 184 µV
     - none
   * - Tail current at the operating point of coarse 127
     - **1.82 mA**
     - 3.04 mA
     - within 15% of tt's 2.68 mA at ss (plan)
   * - Fine LSB near 1.2 GHz
     - 54.9 kHz
     - 58.4 kHz
     - 90 kHz or less (plan)

The bench passes at both crossings. The tail at the operating point, where the oscillator has not
started and the complementary pair squeezes the tail's drain, is 32% under tt at slow_cold. The bias's
own current, read on a copy of the tail with its drain at 0.5 V, near the running tail's mean drain
voltage, is 13.7% under tt there and 4.1% under at ss and 105 °C. The resting figure stands in
signoff/pending (tail_at_ss_cold) with the analysis of why it and the gain and swing limits cannot all
hold (Design failures, Oscillator). With the constant-gm bias before it, the same bench failed at
slow_cold with a start-up gain of 2.86 and a tail of 1.41 mA.

For comparison, the same bench at the three corners of CI on the same schematic gives:

.. list-table:: dco_bands at the corners of CI
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Lowest and highest frequency
     - 1.068, 1.390 GHz
     - 1.054, 1.414 GHz
     - 1.077, 1.362 GHz
   * - Least band overlap
     - 190%
     - 110%
     - 255%
   * - Start-up gain
     - 4.07
     - 3.09
     - 5.22
   * - Single-ended swing, worst device peak
     - 0.421 V, 1.25 V
     - 0.421 V, 1.19 V
     - 0.428 V, 1.32 V
   * - Pushing on vdda
     - −47 MHz/V
     - −38 MHz/V
     - −52 MHz/V
   * - vdda tone at 1 MHz for 1 ps peak at clk600
     - 160 µV
     - 200 µV
     - 146 µV
   * - Tail current at the operating point
     - 2.68 mA
     - 2.49 mA
     - 2.91 mA

Those figures come from ``python3 benches/dco_bands.py --corner C`` on the same tree, outside signoff.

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
same for fast_hot, and writes each run's figures to ``build/crossings/dco_bands_CROSSING.txt``.

.. list-table:: dco_bands at the crossings
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - Limit
   * - Lowest frequency, lowest band
     - 1.045 GHz
     - 1.078 GHz
     - 1.17 GHz or less
   * - Highest frequency, highest band
     - 1.389 GHz
     - 1.368 GHz
     - 1.23 GHz or more
   * - Least band overlap
     - 65%
     - 236%
     - 50% or more
   * - Start-up gain, coarse 127, fine 0
     - 4.50
     - 3.52
     - 3 or more (plan)
   * - Single-ended swing
     - **0.489 V**
     - 0.363 V
     - 0.45 V or less (plan)
   * - Worst device peak
     - 1.22 V
     - 1.22 V
     - 1.5 V (plan)
   * - Pushing on vdda, band nearest 1.2 GHz, fine 64
     - +242 MHz/V
     - −35 MHz/V
     - none
   * - vdda tone at 1 MHz for 1 ps peak at clk600
     - 31 µV
     - 213 µV
     - none
   * - Tail current at the operating point of coarse 127
     - 2.55 mA
     - 2.71 mA
     - within 15% of tt's 2.83 mA at ss
   * - vdda current while running at coarse 127
     - 4.21 mA
     - 3.37 mA
     - none
   * - Fine LSB near 1.2 GHz
     - 43.0 kHz
     - 59.7 kHz
     - 90 kHz or less (plan)

The tail current at the operating point is the one that the start-up gain sees, with the core
balanced and the tank at rest. The vdda current is the mean over a 10 ns window of the running
oscillator, core and bias together.

At slow_cold the swing passes the plan's 0.45 V. The bias holds the tail's current at the resting
operating point, where the tail has under 0.1 V across it, and raises its gate to 0.52 V to do so.
Once the tank swings, the tail's drain rises and the same gate voltage carries about 4 mA, which
also shrinks the fine bank's range (the overlap falls to 65%) and gives the large positive pushing.

For comparison, the same figures at the three corners of CI on the same schematic are:

.. list-table:: dco_bands at the corners of CI
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Lowest and highest frequency
     - 1.064, 1.383 GHz
     - 1.053, 1.410 GHz
     - 1.072, 1.353 GHz
   * - Least band overlap
     - 187%
     - 109%
     - 257%
   * - Start-up gain
     - 4.24
     - 3.18
     - 5.48
   * - Single-ended swing, worst device peak
     - 0.430 V, 1.26 V
     - 0.421 V, 1.20 V
     - 0.436 V, 1.36 V
   * - Pushing on vdda
     - −1.7 MHz/V
     - +6.3 MHz/V
     - −17.9 MHz/V
   * - vdda tone at 1 MHz for 1 ps peak at clk600
     - 4.3 mV
     - 1.2 mV
     - 421 µV
   * - Tail current at the operating point, vdda current running
     - 2.83 mA, 3.69 mA
     - 2.57 mA, 3.34 mA
     - 3.11 mA, 4.04 mA

Design failures
===============

Each failure met while building STAVE, with its cause and the fix that was kept. Runs named here
are schematic simulations at the corner given.

Oscillator
----------

Loop gain of the core short of 3 at the slow corner
   The core's small-signal loop gain is 1.90 at slow at coarse 64 and 1.49 at coarse 127, against
   the plan's 3. At 1.4 mA a side the pair's transconductance cannot pass about I/(n·UT), 31 mS at
   105 °C, and the coil's series loss makes the tank's parallel resistance fall with frequency, so
   the lowest band is worst. A 480 µm pair (22.6 mS at slow) is the compromise within a 2.5 to 3 mA
   tail. The oscillator starts at every code that was run. This stays open in the pending list.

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

Detector
--------

Code 8 at every offset
   The arbiter's complement input came from the middle node of its own stage, which falls before
   the data rises, so when the clock came first both inputs were low and the late data always won.
   The complement is taken one inverter after the data.

Fixed offset on the wrong side
   Delaying the feedback side by one fast stage pushed every boundary negative, because the
   arbiter favours its data input by about 30 ps of regeneration. The fixed delay is in the
   reference path instead: arbiter k reads slow tap k+1.

Width barely moved the step
   Stages loaded mostly by their own next stage stay near 60 to 70 ps whatever their width. The
   step is set by the slow line's channel length (13 ps at 0.14 µm, 17 ps at 0.15 µm).

First conversion unreliable
   The PFD's keeper latches give an ambiguous DC operating point, so the first code after time
   zero can differ. The TDC bench reads the second conversion, and the loop bench judges only
   cycles long after power-up.

A missing feedback edge held the last code
   A weak long-channel pull-down into 24 fF now starts the fast line about 3 ns after UP rises if
   no feedback edge has come, so a missing edge reads 8.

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
   and the bench fails a free-running pass whose two half windows differ by more than a quarter
   of an LSB.

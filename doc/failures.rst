Design failures
===============

Each failure met while building STAVE, with its cause and the fix that was kept. Runs named here
are schematic simulations at the corner given.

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

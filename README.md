# STAVE

STAVE is the transmit clock IP of a pixel readout chip's serial link, on IHP SG13G2 with sg13_lv
devices at 1.2 V ±5% from −40 to 105 °C. It is an integer-N digital PLL that multiplies a 40 MHz
reference by 30 to a 1.2 GHz LC oscillator and hands the serializer 600 MHz for 1.2 Gb/s
double-data-rate output and 200 MHz for its word logic. Its phase detector is a phase-frequency
front end followed by an 8-stage vernier time-to-digital converter, and a proportional-integral
filter in SystemVerilog sets the oscillator's fine bank through a first-order sigma-delta modulator.

```
 ref_in ─► refbuf ─┬──────────────► TDC (PFD + 8-stage vernier + arbiters) ─ q[7:0] ──┐
                   │                    ▲ fb40                                        │
                   └─► inverter ─► clk ─┼─────────────► stave_ctrl (SystemVerilog) ◄──┤
                                        │      coarse[6:0] │  fine[127:0] │  fb_rst   │
                                        │                  ▼              ▼    │      │
 bias (constant-gm, rppd) ─► vbn ─► DCO core + coil + coarse bank + fine bank  │      │
                                        │                         │ 1.2 GHz    │      │
                                        │                    DCO buffer        │      │
                                        │                         ▼            │      │
                                  /5 ◄──┴── /3 ◄──┬── /2 ◄────────┘            │      │
                                  ▲ fb_rst   │    └─► outbuf ─► clk600 (serializer)   │
                                  └──────────┴──────► outbuf ─► clk200 (word logic)
```

The first closed loop is built: every analog block as first-cut transistors, the logic in the
loop through ngspice's d_cosim with Icarus, locking at the typical corner. The band search,
normalisation, the real-number model, the drawn TDC and the logic's flow come later, and every
row that they serve stands in `signoff/pending`.

## Results

Every figure comes from a schematic simulation in ngspice with the kit's models, trapezoidal
integration and at most 16.7 ps a step. None is from an extracted layout or from the model, which
is not built yet. Random jitter and phase noise are not estimated yet.

| Figure | Value | Limit or target | Run |
|---|---|---|---|
| Whole loop locks from a phase error | locked = 1 | must lock | loop bench, tt |
| Phase error at the start, from the final mean | 19.8 ps | 25 ps asked | loop bench, tt |
| Feedback edge spread over the last 40 cycles | 5.1 ps | one TDC step (12.75 ps) | loop bench, tt |
| Power in lock, both supplies | 4.40 mW | 16 mW or less | loop bench, tt |
| Loop deck size | 638 MOS | 750 MOS | loop bench netlist |
| Loop deck CPU time, one thread | 59.2 minutes | 30 minutes | loop bench, tt, both passes, in the CI run of this commit's code (56.9 in an earlier run of the same deck) |
| Oscillator at coarse 64, fine 64 | 1.19972 GHz | 1.2 GHz | loop bench's free-running pass, tt |
| Fine LSB | 68.7 kHz (tt), 82.7 kHz (fast) | 90 kHz or less | loop bench's free-running pass at tt; DCO bench at fine codes 0 and 128, fast |
| Coarse step at code 64 | 2.99 to 3.20 MHz | about 3 MHz | DCO bench, tt, before the pull-downs were added |
| DCO single-ended swing | 0.175 V (tt), 0.152 V (slow), 0.206 V (fast) | 0.45 V or less | DCO bench |
| DCO worst terminal-to-terminal peak | 1.372 V (tt), 1.289 V (slow), 1.463 V (fast) | 1.5 V target | DCO bench |
| TDC step, mean of the inner stages | 12.75 ps | 20 ps or less | TDC bench, tt, no mismatch |
| 600 MHz duty at the serializer load | 50.13% | 47 to 53% | divider bench, tt, no mismatch |

The loop locks at tt on every step of the way from behavioural blocks to transistors. The loop
bench was run with the behavioural oscillator and dividers (272 MOS, 22 minutes, initial error
15.6 ps, spread 3.5 ps), with the behavioural oscillator and the transistor dividers (340 MOS, 30
minutes, initial error 29.0 ps, spread 4.0 ps), and with every block as transistors. Its lock
transient at tt is below: the lag of the feedback edge behind the reference at the TDC's inputs,
the TDC code and the integer part of the fine word, one point a reference cycle. It was made by
benches/plot_lock.py (`make plot`) from the loop bench's tt run.

![lock transient](doc/lock_transient.png)

The deck is over its CPU budget by 29 minutes, about twice. The kit's PSP model costs about 40 µs
a device and time point on this machine, and the deck steps 638 MOS through 133,000 time points
in its two passes (0.3 µs free-running and 1.9 µs locking). The fine bank's 256 varactors are
40% of the devices. At slow and fast the bench stops after its free-running pass, because band 64
runs at 1.152 GHz and 1.254 GHz there and the band search that would choose another band is not
built. The phase error at the start was 19.8 ps, not 25 ps. The bench aimed the first moved reference
edge 25 ps ahead of the TDC bench's lock point (6.75 ps of lag), but the feedback edge came 7.8 ps
earlier than the free-running pass predicted, and the loop settled about a lag of 4.2 ps.

## Use

The project needs the `signoff` command, which is the project's sign-off. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job runs the whole loop on transistors at the typical corner:

    make loop

The tests of the logic, the measurement code and the benches' helpers run with:

    make test

A block's bench runs at one corner with `make bench BENCH=dco CORNER=tt` (also divider and tdc).
The DCO bench is in the signoff configuration too, but no row reads its figures yet, so `signoff
run` leaves it out and says so.
`signoff run signoff/stave.toml` runs every bench at the three corners, as CI does. It takes
about an hour, most of it the loop deck at tt.

## Layout of the sources

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block, and the assemblies stave_dco and stave_pll |
| rtl | the control logic, stave_ctrl |
| benches | ngspice decks, the d_cosim wrapper, the behavioural oscillator and dividers, and the Python that runs and measures the loop |
| signoff | the configuration, the locked limits and the pending list |
| tests | tests of the logic and of the measurement code, and the deliberate test bug that they apply |
| doc | the design review and the design failures |

Icarus Verilog 13 from the machine's tools serves as the d_cosim simulator, because the
ivlng library that ngspice ships was built against it.

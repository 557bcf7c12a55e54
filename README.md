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

Figures come from schematic simulations in ngspice with the kit's models, trapezoidal
integration and at most 16.7 ps a step. None is from an extracted layout or from the model yet.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Whole loop locks from a 25 ps phase error | see below | must lock | loop bench, tt, schematic |
| Power in lock, both supplies | see below | 16 mW or less | loop bench, tt, schematic |
| Loop deck size | see below | 750 MOS | loop bench netlist |
| Loop deck CPU time, one thread | see below | 30 minutes | loop bench, tt |
| DCO frequency at coarse 64, fine 64 | 1.1999 GHz | 1.2 GHz target | DCO bench, tt, schematic |
| DCO single-ended swing | 0.174 V | 0.45 V or less | DCO bench, tt, schematic |
| DCO worst terminal-to-terminal peak | 1.371 V (tt), 1.462 V (fast) | 1.5 V target | DCO bench, schematic |
| Fine LSB | 67.3 kHz (tt), 85.4 kHz (fast) | 90 kHz or less | DCO bench, schematic |
| Coarse step at code 64 | 2.99 to 3.20 MHz | about 3 MHz | DCO bench, tt, schematic |
| TDC step, mean of the inner stages | 12.75 ps | 20 ps or less | TDC bench, tt, schematic, no mismatch |
| 600 MHz duty at the serializer load | 50.13% | 47 to 53% | divider bench, tt, schematic, no mismatch |

## Use

The project needs the `signoff` command, which is the project's sign-off. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job runs the whole loop on transistors at the typical corner:

    make loop

The tests of the logic, the measurement code and the benches' helpers run with:

    make test

`signoff run signoff/stave.toml` runs every bench at the three corners, as CI does. It takes
over an hour, because the loop deck runs about 600 MOS for 2.2 µs on one thread at each corner.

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

# STAVE

STAVE is the transmit clock IP of a pixel readout chip's serial link, on IHP SG13G2 with sg13_lv
devices at 1.2 V ±5% from −40 to 105 °C. It is an integer-N digital PLL that multiplies a 40 MHz
reference by 30 to a 1.2 GHz LC oscillator and hands the serializer 600 MHz for 1.2 Gb/s
double-data-rate output and 200 MHz for its word logic. Its phase detector is a phase-frequency
front end followed by an 8-stage vernier time-to-digital converter. A proportional-integral filter
in SystemVerilog sets the oscillator's fine bank through a first-order sigma-delta modulator, and a
sequencer in the same logic finds the band, calibrates the detector's gain and holds lock.

```
 ref_in ─► refbuf ─┬──────────────► TDC (PFD + 8-stage vernier + arbiters) ─ q[7:0] ───┐
                   │                    ▲ fb40                                         │
                   └─► inverter ─► clk ─┼─────────────► stave_ctrl (SystemVerilog) ◄───┤
                   (vdd_filtered)       │      coarse[6:0] │  fine[21:0]  │  fb_rst    │
                                        │                  ▼              ▼    │       │
 bias (constant-gm, filtered tail) ─► DCO core (complementary) + coil + banks  │       │
                                        │                      │ 1.2 GHz       │       │
                                        │                 DCO buffer (vddd)    │       │
                                        │                      ▼               │       │
                                  /5 ◄──┴── /3 ◄── q600_b ── /2 (vddd)         │ clk200┘
                                  ▲ fb_rst   │              └─ q600 ─► outbuf ─► clk600 (serializer)
                                  └──────────┴──────────────────────► outbuf ─► clk200 (word logic)
```

## Design

| Block | File | MOS | Design |
|---|---|---|---|
| Bias | circuits/stave_bias.sp | 11 | constant-gm cell on an rppd resistor, the tail's gate filtered by 500 kΩ and 48 pF (6.6 kHz) with a one-shot bypass for about 2 µs after en rises |
| Oscillator core | circuits/stave_dco_core.sp | 5 | complementary cross-coupled pair, NMOS 960 µm, PMOS 1440 µm, tail 448 µm at 2.8 mA |
| Coil | circuits/stave_coil.sp | 0 | pi model of a 3 nH centre-tapped coil, Q of 10 at 1.2 GHz, centre tap open |
| Coarse bank | circuits/stave_coarse_bank.sp | 21 | 7-bit binary cap_cmim pairs, bottom plates biased at mid-supply by 50 kΩ to each rail |
| Fine bank | circuits/stave_fine_bank.sp | 44 | 15 segments of 8 LSB and 7 single units of MOS varactors |
| DCO buffer | circuits/stave_dco_buffer.sp | 8 | tank to rail-to-rail 1.2 GHz |
| Dividers | circuits/stave_div2.sp, stave_div3.sp, stave_div5.sp | 13, 22, 33 | TSPC /2, /3 and /5; the /3 is clocked from the /2's complement, the /5 is reset by fb_rst |
| Detector | circuits/stave_tdc.sp | 232 | the same buffer, PFD half, drive and line head for both inputs, slow and fast lines of 8 stages timed on their rising edge with end loads, 8 mutex arbiters that compare a ref tap with an fb tap, each with an nmos hold latch; drawn by layout/stave_tdc.py |
| Output buffer | circuits/stave_outbuf.sp | 8 | an even chain of equal stages |
| Assemblies | circuits/stave_dco.sp, stave_pll.sp | | the oscillator with its decoupling; the whole IP with the filtered branch |
| Logic | rtl/stave_ctrl.sv | | sequencer, PI filter with its nine results precomputed a cycle ahead, sigma-delta, lock-gain adaptation and register file |

The whole-loop deck holds 427 MOS with the serializer loads. Every size is explained beside its
device in the netlists, and doc/failures.rst gives the failure behind each change from the plan.

## Detector layout

The detector is STAVE's one drawn block. layout/stave_tdc.py draws it from the kit's PCells in
KLayout (`make layout`, which writes build/layout/stave_tdc.gds), reading each device's size from
the netlist. The two delay lines run side by side with the arbiters between them, the ref line
over the arbiter halves and the fb line under them, so that matching taps see the same wire. The
PFD halves and line heads sit in the centre column, and every port is labelled on metal in the top
cell. `make layout-picture` makes doc/tdc_layout.png from the built GDS.

| Figure | Value | Run |
|---|---|---|
| Area | 5208.3 µm² (110.51 × 47.13 µm) | `signoff run signoff/tdc.toml` in the whole CI run on commit ce31d23, stave_tdc.area_um2 |
| Wiring capacitance | 499.7 fF | the same run, stave_tdc.wiring_fF (capacitance only) |
| DRC, LVS | no errors, match | the same run, in the kit's KLayout deck and Magic and netgen |
| Devices | 232 in the schematic, 339 extracted | Magic extracts each finger as a device |

The ref and fb lines' matching taps carry about 11 fF of wire each and the line heads 17 fF, in the
layout script's own extraction while it was drawn for the 240-device netlist, and the coupling
between the two sides is 0.21 fF. The arbiter's width sets the column pitch of 11.1 µm. The
extracted detector runs in the tdc configuration's step row. The whole-loop decks keep its
schematic, because its 339 extracted devices would take a loop deck over the plan's 430 MOS
(signoff/pending).

![detector layout](doc/tdc_layout.png)

## Supplies and integration

| Supply | Feeds | Requirement |
|---|---|---|
| vdda | bias, oscillator core, coil, banks | 1.2 V ±5% through its own package; the oscillator's frequency follows vdda by −94, −89 and −125 MHz/V at tt, slow and fast (dco_bands), so a tone on vdda outside the loop's bandwidth must stay under 60 µV at 1 MHz for 1 ps peak at clk600 (80 and 85 µV at tt and slow), and vdda's noise from 10 kHz to 20 MHz must be budgeted against that |
| vddd | DCO buffer, /2, clk600 buffer | 1.2 V ±5%, with 200 pF of cap_cmim in the IP |
| vdd_filtered | reference buffer, clock inverter, detector, /3, /5, clk200 buffer | made inside the IP from vddd by 100 Ω of rppd and 40 pF of cap_cmim; about 14 mV low and 12 to 15 mV of ripple at each conversion |
| logic supply | stave_ctrl | the chip's digital supply with supply and ground pads of its own, its ground joined to the IP's on the board |

en must rise after vdda is up, with an edge of a few ns, so that the bias filter's bypass fires.
Without it the tail current settles with the filter's 24 µs time constant. The bias bench shows the
bypass conducting for 1.7, 1.2 and 1.9 µs at tt, slow and fast after en rises, with vbn within 1 mV
of raw 0.21, 0.49 and 0.10 µs after en, and within 0.1 mV at tt after 1.67 µs. At slow and fast the
tail's gate leakage through the filter leaves vbn 0.10 and 0.19 mV under raw once the bypass has
released.

Once en has fallen, it must stay low for at least 40 µs before it rises again, or the bypass does
not fire. When en falls, XC2 (6 pF) pulls the one-shot's node release 1.1 to 1.25 V below ground,
and the node recovers through XR4 (1 MΩ) with a decay of 6.6, 7.6 and 5.2 µs at tt, slow and fast
and 10.5 µs at ss, −40 °C, 1.14 V with wcs passives. An edge of en that comes before the node has
recovered does not lift it far enough for XM11 to short the filter, and the tail's gate settles
through the filter's 24 µs alone. A pause of 5 µs failed at tt, slow and fast and at ss, −40 °C,
1.14 V. Thirty microseconds after en rose again, vbn was still 23.5, 25.4 and 11.1 mV under raw at
tt, slow and fast and 25.3 mV under it at ss, −40 °C, 1.14 V. The oscillator moves about 1 MHz per
mV of tail gate, so a band search in that time calibrates on a frequency that later moves out of the
fine bank's reach. A pause of 20 µs brought vbn within 0.3 mV of raw at tt, slow and fast, but
failed at ss, −40 °C, 1.14 V with 19.7 mV, and 40 µs left it 0.20 mV under raw there. These figures
come from schematic runs of the bias bench's deck outside CI on commit 2c16ebe's netlists, with en high for 30
µs, low for the pause and then high again.

rst_n may be asserted at any time, but it must be
released by a flop clocked on clk (the inverted reference), so that the release meets the logic's
recovery and removal times. The clk200 domain needs no synchroniser of its own. The logic's outputs to
the banks and fb_rst need drivers at least as strong as a sg13g2_buf_4 (about 460 Ω), which the
dco_bands, loop, step and cycles benches assume and flow/timing.sh places on every output. The
supply and spur benches still drive the lines from sg13g2_buf_2 cells.

## Logic

The sequencer runs RESET, START, BAND, ACQUIRE, NORMALISE and TRACK as the plan gives them. CTRL's
reset value enables it, so the band search starts about 80 reference cycles after rst_n is
released, and this is the way to start the IP. Where the logic differs from the plan, the reason is
in doc/design_review.rst.

| Item | Plan | Built |
|---|---|---|
| Acquisition gains | a × 4, b × 16 | the same, with a × 16 while the code is saturated at 0 or 8 |
| Lock flag | LOCK_COUNT cycles at codes 3 and 4 | drops at a code outside 2 to 5, or after 8 codes outside 3 and 4 |
| After two ACQUIRE retries | error | HALT state, STATUS bit 7 |
| KP, KI reset | nominal | 207, 195 (a and b at a 10 ps step and 70 kHz LSB) |
| LOCK_GAIN reset | from the budget | 20 (0.31) |
| Lock-gain adaptation | sign-sign correlation with a dither | dither of 8 times the scaled proportional step, target T = 16/64 |
| Lock-gain bounds | set by LOCK_GAIN | an eighth and eight times LOCK_GAIN, 0.039 to 2.5 at the reset value |
| NO_BAND margin | 5 counts | 5/2048 of the target count, 3 counts (2.8 MHz) at WINDOW 8, under the fine bank's least half span of 3.3 MHz |
| Loss of lock | judged in TRACK | armed once the lock flag has been up in the visit to TRACK, or after 1,600 cycles there |
| FINE_HI, FINE_LO reads | | read FINE_HI first; it keeps a copy of the fractional byte, which FINE_LO then returns |

### Registers

The host reaches the registers through addr, wdata, we and rdata, all in the clk domain. A write
takes effect at the clk edge that samples we high. rdata is registered and holds the register that
addr selected at the last clk edge. The sequencer's own results in BAND and NORM win over a write in
the same cycle.

| Address | Name | Reset | Meaning |
|---|---|---|---|
| 0 | CTRL | 0x21 | control bits, in the table below |
| 1 | WINDOW | 8 | the band search counts clk200 edges over 2^WINDOW reference cycles, at most 2^12, against a target of 5 × 2^WINDOW |
| 2 | KP | 207 | proportional gain, 2^−10 fine LSB per half step of error, scaled by NORM and in lock by the lock gain |
| 3 | KI | 195 | integral gain, 2^−16 fine LSB per half step of error, scaled as KP |
| 4 | LOCK_COUNT | 64 | cycles in a row at codes 3 and 4 that raise the lock flag in TRACK |
| 5 | LOL_COUNT | 8 | cycles in a row at a saturated code (0 or 8) in TRACK that raise LOSS_OF_LOCK once it is armed |
| 6 | BAND | 64 | coarse band, which the band search writes and MANUAL_BAND and PRESET take as written |
| 7 | FINE_HI | 64 | the integrator's integer part of 7 bits, whose read also keeps a copy of the fractional byte |
| 8 | FINE_LO | 0 | the integrator's fractional byte, whose read returns the copy kept when FINE_HI was read |
| 9 | NORM | 64 | gain normalisation, 64 = 1.0, which NORMALISE writes |
| 10 | STATUS | | read only, in the table below |
| 11 | CODE | | read only, the last detector code as a count of ones, 0 to 8 |
| 12 | LOCK_GAIN | 20 | the lock gain's start on entering TRACK, 64 = 1.0, and the gain adapts between an eighth and eight times it. A read returns the written value |
| 13 to 15 | | | read 0 |

FINE_HI and FINE_LO are written only in RESET, START and HALT, or while FREEZE is set, and a write
at any other time is ignored.

| CTRL bit | Name | Reset | Meaning when set |
|---|---|---|---|
| 0 | ENABLE | 1 | runs the sequencer. Clearing it returns to RESET with fb_rst high and the coarse code at 64, and setting it again starts the band search |
| 1 | AUTO_RELOCK | 0 | a loss of lock in TRACK runs the band search again. When it is clear, the IP stays in TRACK |
| 2 | MANUAL_BAND | 0 | BAND skips the search and acquires in the written BAND |
| 3 | FREEZE | 0 | the filter and the adaptation stop and hold the fine word, and FINE_HI and FINE_LO can be written |
| 4 | PRESET | 0 | with ENABLE, enters TRACK at once from RESET or START with the written BAND and FINE (PRESET below) |
| 5 | ADAPT | 1 | the lock gain adapts in lock with the dither running. When it is clear, the gain stays at LOCK_GAIN without dither |
| 6 | HOLD_GAIN | 0 | the lock gain stays at LOCK_GAIN with the dither running |
| 7 | | | reads 0 |

| STATUS bits | Name | Meaning |
|---|---|---|
| 2 to 0 | STATE | 0 RESET, 1 START, 2 BAND, 3 ACQUIRE, 4 NORMALISE, 5 TRACK, 6 HALT |
| 3 | LOCK | the lock flag, as on the lock output |
| 4 | LOSS_OF_LOCK | lock was lost in TRACK, held until ENABLE restarts the sequencer or PRESET enters TRACK |
| 5 | NO_BAND | the band search's best band is an end band that misses the target by more than the margin, and the sequencer halts |
| 6 | CAL_FAIL | the normalisation failed or timed out and left NORM at 64 |
| 7 | ACQUIRE_FAIL | acquisition failed on its first try and on both retries, each after a new band search, and the sequencer halts |

From HALT the host restarts the sequencer by clearing ENABLE and setting it again.

### Drift after the band search

The band search chooses the band once, and TRACK holds it. Only the fine bank follows a later
change of temperature or supply. At slow the least band overlap of 103% leaves about 0.4 coarse
step for drift after the band search's error (Design review, finding B13). In the model bench's
cold starts on commit 2c16ebe the loop holds 1.2 GHz at mean fine codes of 69.1, 52.0 and 59.0 of 0 to 127 at tt, slow
and fast. The fine bank then reaches only 3.36 MHz higher at tt, 2.70 MHz lower at slow and 3.75 MHz
lower at fast, against half spans of 3.67, 3.31 and 4.05 MHz. A drift within the temperature range
after start-up can therefore lose lock. In model runs outside CI on commit 2c16ebe that ramped the
reference after lock by 0.95 of the half span over 62.5 µs, LOSS_OF_LOCK rose at tt going up and
at slow going down when the drift reached the end of the fine bank. It also rose within 5 µs of the
ramp's start at fast in both directions and at tt going down, where the lock flag rose again later.
The drift that the lock tolerates, in size and in rate, is not measured (signoff/pending,
band_drift).

AUTO_RELOCK is clear at reset, so after a loss of lock the IP stays unlocked in TRACK until the host
acts. The host should set AUTO_RELOCK, with which the logic runs the band search again after a loss
of lock, or restart the band search itself by clearing ENABLE and setting it again. Either way
clk600 and clk200 are off frequency until the loop has locked again, which takes about as long as a
lock from cold start.

### PRESET

PRESET enters TRACK at once with the written BAND and FINE. It skips ACQUIRE's alignment and
ACQUIRE's gain of a × 16 while the code is saturated, and applies TRACK's gains from whatever phase
the /5's release leaves. That release comes a fixed number of q200 edges after fb_rst falls on a
clk edge, so the first feedback edge falls at one phase of the reference, whatever the timing of
the reference or of the host's write. PRESET therefore locks only from a phase error inside the
detector's range, which only a testbench that places the reference can arrange, and it does not
lock from the phase of its own release. The whole-loop benches lock from PRESET only because they
place the reference so that the first conversion starts within a few steps of lock.

In the model with the shipped logic, with BAND and FINE written at the codes where the cold starts
hold 1.2 GHz and CTRL written to 0x31 during START, PRESET failed to lock in most runs. Of eight
runs at each corner, at the budget's noise and at eight phases of the reference, the detector read a
saturated code for the first 980 to 1,230 cycles of every run. By 300 µs one run had locked at tt
(from 292 µs) and one at slow (from 81 µs), and five at fast, from 262 to 296 µs, against 96, 102 and
91 µs for the worst of the cold starts through the band search. Every run raised LOSS_OF_LOCK, and
without AUTO_RELOCK the IP stays unlocked. These runs were made outside CI on commit 2c16ebe.

### Timing

The code is valid about 1.5 ns after the reference's rising edge and must reach the fine lines
before clk rises half a cycle later. The nine proportional-plus-integral results, one for each
code, are computed from registered state in the cycle before, so only the popcount, a 9:1 choice,
the sigma-delta and the decode lie in that half cycle. `make flow-timing` synthesises the logic with
the kit's standard cells, places a sg13g2_buf_4 behind every output, and times it with OpenSTA at
the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) libraries with a 5% derate.

| Figure | Value | Run |
|---|---|---|
| Setup slack, worst of slow and fast | +1.331 ns | `make flow-timing` on commit 9febc0b, before layout, ideal clocks |
| Slack from the code to the registers, slow | +2.908 ns (+1.353 ns before the lock gain's bounds widened, −9.209 ns for the logic before the half-cycle change) | the same |
| Hold slack, worst of slow and fast | +0.041 ns | the same |
| Cells, area | 11,261, 136,397 µm² | the same, Yosys at the slow library |

`make flow-route` takes the logic through the kit's stock OpenROAD-flow-scripts flow on
ihp-sg13g2, with synthesis, floorplan, placement, clock trees for clk and clk200, global and
detailed routing and the flow's final report. The flow repairs setup and hold at the slow and fast
libraries together, with the same SDC and a 5% derate, and places a sg13g2_buf_4 behind every port.
OpenSTA then times the routed netlist one library at a time, with the flow's extracted parasitics
and propagated clocks. The flow's own `make lvs` fails as installed, so the script leaves it out.
The figures below come from one run of `make flow-route` on commit c2334f6's logic, with the
machine to itself. The script is not yet a bench of the stave configuration, because no CI
rehearsal has run it, so the rows logic_setup, logic_hold and logic_route stay on signoff/pending.

| Figure | Value | Run |
|---|---|---|
| Setup slack, worst of slow and fast | +0.514 ns, at slow | `make flow-route`, routed, extracted parasitics |
| Slack from the code to the registers, slow | +3.124 ns | the same |
| Hold slack, worst of slow and fast | +0.091 ns, at fast | the same |
| Routing and antenna violations after detailed routing | 0 | the same |
| Cells, cell area, core area | 15,251, 168,981 µm², 399,360 µm² | the same, fill cells aside |
| Wall time, CPU time | 15.8 minutes, 28.3 minutes | the same, on two cores |

## Results

Every figure below comes from a rehearsal of the whole `.ci/run` on commit 2e06131 in a fresh
clone on this machine, one ngspice thread a run, while a flow run of the logic shared two of the cores,
so its CPU minutes run higher than on an idle machine. The rows of the detector with mismatch, in the tdc
configuration, come from the whole CI run on commit ce31d23, and the detector has not changed since.
Circuit figures come from schematic simulations with the kit's models. The detector's figures come
from its extracted layout where the row says so, and the whole-loop decks simulate the detector's
schematic (Detector layout). Figures marked model come from the real-number model fitted to those
schematic benches at the same corner. Jitter and phase noise are estimates.

| Figure | tt | slow | fast | Limit | Run and source |
|---|---|---|---|---|---|
| Lowest frequency, lowest band | 1.065 GHz | 1.050 GHz | 1.071 GHz | 1.17 GHz or less | dco_bands, schematic |
| Highest frequency, highest band | 1.384 GHz | 1.400 GHz | 1.351 GHz | 1.23 GHz or more | dco_bands, schematic |
| Least band overlap | 186% | 103% | 250% | 50% or more | dco_bands, schematic |
| Start-up gain, highest-capacitance band | 4.22 | 3.36 | 5.55 | 3 or more (plan) | dco_bands, schematic |
| Single-ended swing, worst device peak | 0.428 V, 1.27 V | 0.434 V, 1.20 V | 0.446 V, 1.36 V | 0.45 V, 1.5 V (plan) | dco_bands, schematic |
| Fine LSB near 1.2 GHz | 55.8 kHz | 51.5 kHz | 61.5 kHz | 90 kHz or less (plan) | dco_bands, schematic |
| TDC largest inner step, 10 mismatch samples | 9.4 to 12.4 ps | 12.9 to 16.3 ps | 6.6 to 8.3 ps | 20 ps at 3σ, met (18.3 ps at slow) | tdc configuration's step row, extracted layout |
| TDC largest inner step, 10 mismatch samples | 10.9 to 12.6 ps | 15.2 to 17.2 ps | 8.6 to 10.2 ps | 20 ps at 3σ, met (18.0 ps at slow) | tdc_step row, schematic |
| TDC mean step, 10 mismatch samples | 8.6 to 9.4 ps | 12.2 to 13.5 ps | 6.3 to 6.9 ps | 10 ps at tt (plan) | tdc configuration's step row, extracted layout |
| TDC lock point (3/4 boundary), 10 mismatch samples | −11.8 to −1.5 ps | −14.6 to −2.4 ps | −7.2 to −0.6 ps | within a quarter step (plan, pending) | same |
| TDC mean step, largest inner step, lock point | 10.1, 11.4, −5.2 ps | 14.1, 15.1, −8.1 ps | 7.8, 9.3, −3.5 ps | | model bench's detector characterisation, schematic, no mismatch |
| Lock time from cold start, worst of 8 phases | 96.0 µs | 102.0 µs | 90.9 µs | 200 µs | model |
| Bandwidth at the budget's noise | 489 kHz | 513 kHz | 513 kHz | 400 to 600 kHz | model |
| Bandwidth at half the noise | 532 kHz | 527 kHz | 543 kHz | 400 to 600 kHz | model |
| Bandwidth at twice the noise | 481 kHz | 510 kHz | 453 kHz | 400 to 600 kHz | model |
| Adapted lock gain at half, the budget's and twice the noise | 0.21, 0.37, 0.74 | 0.14, 0.24, 0.47 | 0.32, 0.56, 1.13 | 0.039 to 2.5 (bounds) | model bench on commit 9febc0b, mean of the eight runs' windows, model |
| Integrated jitter at 600 MHz, 10 kHz to 20 MHz | 1.37 ps | 1.29 ps | 1.55 ps | 3.5 ps | model bench's budget at the fitted loop gains, estimate |
| Reference spur at 40 MHz | −61.2 dBc | −56.6 dBc | −59.0 dBc | −40 dBc | detector and fine-bank benches over four toggle patterns, schematic, with the oscillator's gain |
| Deterministic jitter at 600 MHz | 4.40 ps | 4.48 ps | 5.17 ps | 6 ps | the worse model run, 3.72, 3.51, 4.18 ps, plus the supply bench's 0.68, 0.97, 0.99 ps, schematic |
| dj's model part at the operating code, across a segment boundary | 3.27, 3.72 ps | 3.03, 3.51 ps | 4.02, 4.18 ps | | model, noiseless, lock gain held where the budget's noise settles it |
| Held lock gain, dither at the operating code and at the boundary | 0.375, 0.75 and 0.81 LSB | 0.234, 0.73 and 0.75 LSB | 0.563, 0.75 and 0.91 LSB | | model |
| Whole loop locked from −25 ps | yes, 49 cycles | yes, 52 cycles | yes, 86 cycles | locked | loop, schematic with the logic through d_cosim |
| Power in lock, both supplies | 4.99 mW | 4.73 mW | 5.90 mW | 16 mW at tt | loop, schematic |
| Model against transistors, phase step | 15.2% | 14.4% | 19.2% | 20% | loop, schematic and model |
| K of transistors (with its standard error) and model, phase step | 1.32 ± 0.12, 1.23 ps | 0.94 ± 0.13, 1.08 ps | 1.18 ± 0.21, 1.40 ps | | the same |
| δ of transistors and model, phase step | 0.41, 0.56 | 0.65, 0.58 | 0.64, 0.55 | | the same |
| Model against transistors, 50 ppm step | 24.7% | 16.1% | 14.3% | 20% (pending at tt) | step, schematic and model |
| K of transistors (with its standard error) and model, 50 ppm step | 0.95 ± 0.18, 1.18 ps | 1.29 ± 0.17, 1.10 ps | 1.29 ± 0.30, 1.37 ps | | the same |
| δ of transistors and model, 50 ppm step | 0.79, 0.56 | 0.41, 0.57 | 0.70, 0.55 | | the same |
| Settling from +25 ps, run length | locked, 66 cycles | locked, 62 cycles | locked, 87 cycles | locked | settle, behavioural oscillator and /2, /3, transistor /5 and TDC |
| Ten cycles from lock, code and sign | correct | correct | correct | correct | cycles, schematic |
| Logic bench, cases and failures | 41, 0 | | | at least 6, none | logic, zero delay, on commit 9febc0b with the lock gain bounds case |
| Unknown outputs after reset | 0 | | | none | logic, Icarus |
| Supply term of dj (clk600 displacement) | 0.68 ps | 0.97 ps | 0.99 ps | 0.9 ps (plan) | supply bench inside the model bench, schematic |

The integrated jitter, bandwidth and deterministic jitter rows assume the jitter budget's sources, a
clean 40 MHz crystal reference of −145 dBc/Hz at 10 kHz falling at 10 dB a decade onto a floor of
−155 dBc/Hz, and 0.1 ps rms of the detector's own noise. With the oscillator's noise they give an
rms time error at the detector of 1.33, 1.15 and 1.47 ps at tt, slow and fast, an estimate printed as
sigma_ps by the model bench at each corner on commit 2c16ebe, whose other figures equal those above.
The lock gain's adaptation settles where the detector's gain at that error times the lock gain
equals the linear gain, so the adapted lock gain grows with the error at the detector, and the
dither and dj grow with it. With twice the budget's noise the adapted lock gain came to 0.74, 0.47
and 1.13, and dj's model part at that gain held came to 6.21, 5.84 and 7.83 ps at tt, slow and fast,
or 6.89, 6.81 and 8.82 ps with the supply term, so dj failed the specification's 6 ps at every
corner. These come from the model bench's two dj runs outside CI on commit 2c16ebe, with the lock
gain held where the cold starts at twice the noise settled. The dj row therefore holds only for a
reference and input buffer as clean as the budget's.

The loop deck holds 427 MOS. The deck's oscillator settles for about half a microsecond after its
tank starts, and its bias filter's 24 µs would leave it drifting for the whole run, so the decks
hold the filter's bypass on, as the IP's one-shot does in its first microseconds, and switch the
preset at clk edge 21 and release the loop at 0.53 µs. A deck runs until the model under the
same settings is judged locked and 15 cycles more, at most 100 cycles, because at fast the lag can
rest inside code 4 for tens of cycles (signoff/pending, fast_code_dwell). The loop is then judged
locked at every corner. Decks with no source inside the IP, which start from initial conditions
that their own passes measure, met the drift at every corner but locked at slow only, because their
preset lay 0.15 to 0.17 LSB under the word that holds the phase in lock (Design failures, Preset
below the word that holds the phase, and signoff/pending, ideal_source_in_decks).

The model is compared with the deck on the lag of the feedback edge behind the reference, cycle by
cycle, from the same settings and start, as the plan's Verification section asks. The figure is
the largest of four differences: the rms difference of the two lag trajectories over 40 cycles
after the phase step or 60 after the 50 ppm step, the phase gain per fine code and cycle K, the
latency share δ, both from each run's own regression with a constant and a term linear in time,
and the detector's step fitted from the deck's own pairs of code and lag. The model's reference
takes the deck's own edge offsets, so a moved or stepped reference is the same in both runs. The
deck's feedback lag moves by 0.2 to 0.5 ps rms from cycle to cycle, which leaves the deck's K with
a standard error of 9 to 33%, printed beside it.

The detector's lock point lies below zero at every corner, although its two paths are built alike,
and its steps are not yet within the plan's ±10%. Both stand in signoff/pending (tdc_linearity).
The tdc_step row's worst case at slow, 18.0 ps at 3σ on the schematic and 18.3 ps on the extracted
layout, leaves little margin to the specification's 20 ps.

## Verification and CPU time

CPU minutes on one thread, from the same rehearsal on commit 2e06131, except the tdc bench's, which come from the run on commit ce31d23. The budgets are the plan's: about 27 minutes for the
loop and step decks plus 10 for their block characterisation, 10 for cycles, and 10 for every other
bench. The tdc bench's figure is the range over its 10 mismatch samples in the tdc configuration,
on the extracted layout.

| Bench | tt | slow | fast | Budget |
|---|---|---|---|---|
| dco_bands | 2.8 | 2.6 | 2.7 | 10 |
| tdc | 1.9 to 2.2 | 1.8 to 2.2 | 1.7 to 2.1 | 10 |
| model | 15.1 | 15.5 | 15.7 | 10 |
| loop | 36.0 | 34.9 | 47.5 | 37 |
| step | 37.1 | 35.8 | 41.1 | 37 |
| settle | 11.0 | 10.3 | 12.4 | 10 |
| cycles | 14.0 | 13.4 | 21.4 | 10 |
| logic | 0.8 | | | 10 |

The loop and step decks spend about 0.4 µs more in their passes and runs than the plan's, to let
the oscillator settle before the loop starts, the step deck runs the 60 cycles of the comparison's
window after its step, and the cycles bench runs its pass to 0.5 µs for the
same reason. Each of those benches and the model bench characterises the detector on the tdc
bench, a bisection in one transient of about 1.3 to 2 CPU minutes. The model bench spends the rest
on the oscillator's bands, the supply bench, the phase-noise and spur benches, 24 cold starts and two dj runs. A
bench starts a further run of its own only on a core that no process is using, or once its own
runs have ended, so that benches do not stretch the long decks beside them under signoff. The
settle bench steps at 0.1 ns between conversions to keep the /5's edge to 0.2 ps. Every overrun
stands in signoff/pending.

The rehearsal of the whole `.ci/run` on commit 2e06131 in a fresh clone ran the set-up, the
layout and the stave configuration in 68 minutes and 440 CPU minutes, while a flow run of the logic
used two of the eight cores: 63 minutes for the stave configuration's benches at three corners and
5 for its three faults. Its only failure outside signoff/pending was the agree_phase row's pending
entry, under which nothing failed any more, and .ci/run stopped there. The entry was then removed,
and the tdc configuration and `make test` were run on their own on the commit that followed, in
8.4 and 2.3 minutes and 64 CPU minutes. The tdc configuration ended in SIGNOFF PASS and `make test`
passed 449 tests with one listed expected failure. The whole run comes to about 79 minutes and 504
CPU minutes against the 80 minutes and 450 CPU minutes aimed at (signoff/pending, ci_time). A whole
rehearsal on commit c3152f2, with the machine to itself, then took 64.5 minutes and 466 CPU
minutes and ended in SIGNOFF OPEN for stave, SIGNOFF PASS for tdc and 449 tests passed.

Four faults, each a deliberate test bug applied as a patch to a copy, must make their row, check
or own test fail, the coarse bank's fault at every corner. The fourth belongs to the tdc
configuration.

| Fault | Patch | Row that must fail |
|---|---|---|
| band_search_slip | the band search's too-fast test inverted | logic_bench |
| coarse_msb_gap | the coarse bank's MSB capacitors drawn too large, which opens a gap between bands 63 and 64 | dco_overlap |
| fine_polarity | the fine bank's varactors reversed, so the bank runs the wrong way | the oscillator bench's weights fit at tt, which refuses the bank as not monotonic |
| arbiter_open | the layout script leaves out the via from arbiter 5's ref tap to its input devices | lvs of stave_tdc |

In the run on commit ce31d23 each fault made its row or check fail. With the band search's test
inverted the logic bench failed 28 of its cases. With the MSB capacitors too large the least
overlap was −46 to −65% over the three corners. With the fine bank reversed no cold start of the
model locked within its 500 µs at any corner, which stood as the lock time. Since the weights fit
refuses a bank that is not monotonic, that refusal stops the model bench at tt and fast before any
row, so the fault now runs the oscillator bench at tt as its own test and expects the refusal
(Design failures, Reversed fine bank caught as a crash). With arbiter 5's via
left out, LVS of the detector failed.

## Plots

The lock transient of the whole loop on transistors at tt, from the loop bench's run above: the
lag of the feedback edge behind the reference at the detector's inputs, the TDC code and the fine
word, one point a reference cycle. It was made by benches/plot_lock.py (`make plot CORNER=tt`
after `make loop CORNER=tt`).

![lock transient](doc/lock_transient.png)

Phase noise by source at the slow corner, an estimate from the jitter budget on the schematic
oscillator's simulated noise, made by `make plot-noise` (model/budget.py and model/plot_noise.py).

![phase noise](doc/phase_noise.png)

## Use

The project needs the `signoff` command, which is the project's sign-off. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list,
signoff/pending.

The main job runs the whole loop on transistors at a corner (tt unless CORNER is given):

    make loop

The tests of the logic, the measurement code and the benches' helpers run with:

    make test

Both first install the Python packages of requirements.txt (numpy 2 or later) into a virtual
environment under build/venv, made from the system's Python, which refuses pip itself. `make
flow-timing` runs the logic's synthesis and timing before layout, `make flow-route` takes it
through the stock flow to routing, and `make crossings` runs the
oscillator's bench at the two crossings of doc/crossings.rst, both outside CI. `signoff sim signoff/stave.toml BENCH
--corner tt` runs one bench at one corner as CI does, and `signoff run signoff/stave.toml` runs every
bench at the three corners and the three faults. `make layout` builds the detector's GDS, and
`signoff run signoff/tdc.toml` runs its DRC, LVS and extraction, its step row on the extracted
netlist with 10 mismatch samples at every corner, and the arbiter_open fault.

## Layout of the sources

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block, and the assemblies stave_dco and stave_pll |
| rtl | the control logic, stave_ctrl |
| model | the real-number SystemVerilog models, their fit to the block benches, the model bench and the jitter budget |
| benches | ngspice decks, the d_cosim wrappers, and the Python that runs and measures them |
| signoff | the two configurations (stave and the detector's tdc), their locked limits and the pending list |
| layout | the detector's layout script and the script that draws its picture |
| tests | tests of the logic and of the measurement code, the logic's test cases, and the deliberate test bugs that the faults apply |
| flow | the logic's synthesis and static timing script with its constraints |
| doc | the design review, the design failures, the crossings and the plots |

Icarus Verilog 13 from the machine's tools serves as the d_cosim simulator, because the ivlng
library that ngspice ships was built against it. The supply bench counts the logic's cells with
Yosys.

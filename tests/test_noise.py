import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1 / 1.2e9
START = 0.3e-9
QUIET_FROM = 5e-9
CHARGE = 15e-15
TAU = 3 * PERIOD


def prompt(phase):
    return 0.25e12 * np.cos(phase) + 0.01e12


def settling(phase):
    return 0.02e12 * np.sin(phase)


def drift(t):
    """A settling oscillator's own phase, 40 mrad falling away with 40 ns."""
    return 0.04 * np.exp(-t / 40e-9)


def kicked_train(charge=CHARGE, kicks=24, spacing=4):
    """Crossings of an oscillator whose phase drifts, jumps by prompt * q at each kick and creeps by
    settling * q; the kicks alternate in sign."""
    times = QUIET_FROM + 12 * PERIOD + np.arange(kicks) * (spacing + 1 / kicks) * PERIOD
    charges = charge * (-1.0) ** np.arange(kicks)
    jumps, creeps, phases = [], [], []

    def shift(t):
        total = drift(t)
        for time, jump, creep in zip(times, jumps, creeps):
            if t > time:
                total += jump + creep * (1 - np.exp(-(t - time) / TAU))
        return total

    for time, signed in zip(times, charges):
        phase = np.mod(2 * np.pi * (time - START) / PERIOD + shift(time), 2 * np.pi)
        phases.append(phase)
        jumps.append(prompt(phase) * signed)
        creeps.append(settling(phase) * signed)
    stop = times[-1] + (spacing + 3) * PERIOD

    def edges(offset):
        result = []
        for n in range(int(stop / PERIOD)):
            t = START + (n + offset) * PERIOD
            for _ in range(6):
                t = START + (n + offset) * PERIOD - shift(t) * PERIOD / (2 * np.pi)
            result.append(t)
        return np.array(result)

    return edges(0.0), edges(0.5), times, np.array(phases), charges


@pytest.fixture(scope="module")
def train():
    return kicked_train()


# impulse sensitivity from kicks

def test_kicks_give_the_sensitivity_and_the_phase(train):
    rising, falling, times, phases, charges = train
    found, sensitivity, tau, period, residual = noise.isf_from_kicks(rising, falling, times, charges, QUIET_FROM)
    # the quiet window's period still carries the drift, whose slope at the window's middle of 9.9 ns
    # lengthens it by about 1.04e-4
    drifting = PERIOD * (1 + 0.04 / (2 * np.pi) * PERIOD / 40e-9 * np.exp(-9.9e-9 / 40e-9))
    assert period == pytest.approx(drifting, rel=1e-6, abs=0)
    assert tau == pytest.approx(TAU, rel=0.1)
    assert np.allclose(found, phases, atol=1e-3)
    assert np.allclose(sensitivity, prompt(phases) + settling(phases), atol=0.005e12)


def test_kicks_catch_a_factor_of_two_in_charge(train):
    rising, falling, times, phases, charges = train
    sensitivity = noise.isf_from_kicks(rising, falling, times, 2 * charges, QUIET_FROM)[1]
    assert np.allclose(sensitivity, (prompt(phases) + settling(phases)) / 2, atol=0.005e12)


def test_kicks_keep_the_sign():
    rising, falling, times, phases, charges = kicked_train(charge=-CHARGE)
    sensitivity = noise.isf_from_kicks(rising, falling, times, charges, QUIET_FROM)[1]
    assert np.allclose(sensitivity, prompt(phases) + settling(phases), atol=0.005e12)
    # read with the wrong sign of charge, every sensitivity flips
    flipped = noise.isf_from_kicks(rising, falling, times, -charges, QUIET_FROM)[1]
    assert np.allclose(flipped, -sensitivity, atol=1e3)


def test_a_mean_sensitivity_is_not_taken_for_drift():
    # same-sign kicks would make the mean look like a slope; alternating kicks keep it
    rising, falling, times, phases, charges = kicked_train()
    coefficients = noise.isf_series(*noise.isf_from_kicks(rising, falling, times, charges, QUIET_FROM)[:2])
    assert coefficients[0] == pytest.approx(0.01e12, abs=0.002e12)


def test_fourier_series_recovers_the_shape(train):
    rising, falling, times, _, charges = train
    phases, sensitivity = noise.isf_from_kicks(rising, falling, times, charges, QUIET_FROM)[:2]
    coefficients = noise.isf_series(phases, sensitivity)
    grid = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(noise.isf_value(coefficients, grid), prompt(grid) + settling(grid), atol=0.005e12)


def test_kicks_fail_on_missing_or_garbled_input(train):
    rising, falling, times, _, charges = train
    with pytest.raises(MeasureError):
        noise.isf_from_kicks(rising, [], times, charges, QUIET_FROM)
    with pytest.raises(MeasureError):
        noise.isf_from_kicks(np.where(np.arange(rising.size) == 40, np.nan, rising), falling, times, charges, QUIET_FROM)
    with pytest.raises(MeasureError):
        noise.isf_from_kicks(rising, falling, times[::-1], charges, QUIET_FROM)
    with pytest.raises(MeasureError):
        noise.isf_from_kicks(rising, falling, times, np.where(np.arange(times.size) == 3, 0.0, charges), QUIET_FROM)
    # no unkicked crossings before the first kick
    with pytest.raises(MeasureError):
        noise.isf_from_kicks(rising, falling, times, charges, times[0] - PERIOD)
    # the run stops at the last kick
    with pytest.raises(MeasureError):
        noise.isf_from_kicks(rising[rising < times[-1]], falling, times, charges, QUIET_FROM)


def test_too_few_kicks_for_the_harmonics_fail():
    with pytest.raises(MeasureError):
        noise.isf_series(np.linspace(0, 6, 10), np.ones(10), harmonics=8)


# combining sensitivity and noise

def flat(value, harmonics=2):
    coefficients = np.zeros(2 * harmonics + 1)
    coefficients[0] = value
    return coefficients


def test_white_source_on_one_side_with_a_flat_sensitivity():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    density = 1e-22
    white = np.tile([density, 0.0, density], (16, 1))
    spectrum, drive, _ = noise.phase_noise(flat(0.25e12), phases, white, {}, [1e3, 1e6], [1e6])
    assert drive == pytest.approx(0.25e12 ** 2 * density)
    assert spectrum[0] == pytest.approx(0.25e12 ** 2 * density / (2 * (2 * np.pi * 1e6) ** 2), abs=0)


def test_white_source_sees_the_mean_square_sensitivity():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    coefficients = flat(0.0)
    coefficients[1] = 0.25e12
    density = 1e-22
    # on outp alone a cosine sensitivity gives half its square; as a differential pair of currents, twice it
    single = noise.phase_noise(coefficients, phases, np.tile([density, 0.0, density], (16, 1)), {}, [1e3, 1e6], [1e6])[1]
    differential = noise.phase_noise(coefficients, phases, np.tile([density, density, 0.0], (16, 1)), {}, [1e3, 1e6],
                                     [1e6])[1]
    assert single == pytest.approx(0.25e12 ** 2 * density / 2)
    assert differential == pytest.approx(2 * 0.25e12 ** 2 * density)


def test_flicker_moves_the_phase_through_the_signed_mean():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    frequency = np.array([1e3, 1e4, 1e5])
    flicker = 1e-18 * 1e3 / frequency
    on_p = np.zeros((16, 3, 3))
    on_p[:, 0, :] = flicker
    on_p[:, 2, :] = flicker
    drive = noise.phase_noise(flat(0.1e12), phases, np.zeros((16, 3)), {"device": on_p}, frequency, frequency)[2]
    assert np.allclose(drive, 0.1e12 ** 2 * flicker)
    # a cosine sensitivity averages to zero, so the same flicker moves nothing
    coefficients = flat(0.0)
    coefficients[1] = 0.25e12
    drive = noise.phase_noise(coefficients, phases, np.zeros((16, 3)), {"device": on_p}, frequency, frequency)[2]
    assert np.allclose(drive, 0.0, atol=1e-6 * 0.1e12 ** 2 * flicker[0])


def test_white_densities_of_the_wrong_shape_fail():
    with pytest.raises(MeasureError):
        noise.phase_noise(flat(1.0), np.zeros(4), np.zeros((3, 3)), {}, [1e3, 1e4], [1e3])


def test_resonance_interpolates_a_peak():
    frequency = np.linspace(1.0e9, 1.4e9, 161)
    # a parallel tank of Q 10, whose impedance peaks at its resonance
    ratio = frequency / 1.2013e9
    magnitude = 1 / np.abs(1 + 10j * (ratio - 1 / ratio))
    assert noise.resonance(frequency, magnitude) == pytest.approx(1.2013e9, rel=2e-4)
    with pytest.raises(MeasureError):
        noise.resonance(frequency, np.linspace(1, 2, frequency.size))


def test_raw_file_with_spaces_in_names(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: x\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 4\nNo. Points: 2\n"
                    "Variables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_spectrum\tvoltage-density\n"
                    "\t2\tonoise_r.x1.r1_body 1/f noise\tvoltage-density\n\t3\tonoise_r.x1.r1_body 1/f noise\tvoltage-density\n"
                    "Values:\n 0\t1e3\n\t2e-9\n\t1e-9\n\t1e-9\n 1\t1e4\n\t1e-9\n\t0\n\t5e-10\n")
    table = noise.noise_table(path)
    assert np.allclose(table["frequency"], [1e3, 1e4])
    assert np.allclose(table["total"], [4e-18, 1e-18], rtol=1e-9, atol=0)
    # the two sources of one name add
    assert np.allclose(table["sources"]["r.x1.r1_body 1/f noise"], [2e-18, 0.25e-18], rtol=1e-9, atol=0)
    path.write_text(path.read_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(MeasureError):
        noise.noise_table(path)


def test_kick_steps_correct_a_fifty_step_frequency_upwards():
    carried = noise.at_kick_steps(1.2e9)
    assert carried / 1.2e9 - 1 == pytest.approx(1.234e-3, rel=0.01)
    assert noise.at_kick_steps(1.2e9, steps=noise.STEPS) == pytest.approx(1.2e9, rel=1e-12)


def test_largest_gap_of_even_kicks_is_one_spacing():
    phases = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
    assert noise.largest_gap(phases) == pytest.approx(2 * np.pi / 24)
    assert noise.largest_gap(phases[::-1]) == pytest.approx(2 * np.pi / 24)


def test_largest_gap_finds_a_cycle_covered_in_part():
    phases = np.mod(1.97 + np.arange(24) * 0.17, 2 * np.pi)
    assert noise.largest_gap(phases) == pytest.approx(2 * np.pi - 23 * 0.17)


def raw(path, names, rows):
    """An ASCII raw file of one .noise run with the given vectors (frequency first)."""
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    values = "\n".join(f" {i}\t" + "\n\t".join(f"{value:.6e}" for value in row) for i, row in enumerate(rows))
    path.write_text("\n".join(head) + "\nValues:\n" + values + "\n")


def test_a_filtered_resistor_counts_at_low_offsets_only(tmp_path):
    # a resistor behind a 10 kHz low-pass: 1e-20 A^2/Hz at low frequency, nothing at the carrier
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    low = 1e-20 / (1 + (frequency / 1e4) ** 2)
    names = ["frequency", "onoise_spectrum", "onoise_r.xbias.xr3_body thermal noise"]
    tables = {}
    for point in range(2):
        for side in "pns":
            density = low * (4 if side == "s" else 1)
            flicker = tmp_path / f"f{point}{side}.raw"
            raw(flicker, names, [[f, np.sqrt(d), np.sqrt(d)] for f, d in zip(frequency, density)])
            white = tmp_path / f"w{point}{side}.raw"
            raw(white, names, [[1.2e9, 1e-30, 1e-30], [1.2012e9, 1e-30, 1e-30]])
            tables[(point, side, "flicker")] = noise.noise_table(flicker)
            tables[(point, side, "white")] = noise.noise_table(white)
    # a flat sensitivity of 1e11 rad/C on both sides
    isf = {"phases": np.linspace(0, 2 * np.pi, 24, endpoint=False), "sensitivity": np.full(24, 1e11),
           "bias": np.column_stack([[0.0, np.pi], [0.8, 0.8], [0.8, 0.8]])}
    saved = noise.OFFSETS
    noise.OFFSETS = frequency
    try:
        _, spectrum, _, flicker_drive, blocks, _ = noise.combine(isf, tables, 2)
    finally:
        noise.OFFSETS = saved
    # both sides carry the same current, so the drive is (2 x 1e11)^2 times the density
    assert flicker_drive == pytest.approx(4e22 * low, rel=1e-3)
    assert blocks["tail and bias"][1] == pytest.approx(4e22 * low, rel=1e-3)

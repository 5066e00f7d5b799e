"""Bit-exact MASH sequence through the loop"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import noise  # noqa: E402

FREF = 400e6
BAND = (1e4, 2e8)
PASSIVES = {"r1_ohm": 4e3, "c1_f": 80e-12, "c2_f": 1.5e-12, "r3_ohm": 8e3, "c3_f": 0.5e-12}
VARACTOR = 126e-15
ICP, KV = 89.2e-6, 1.146e9
EIGHTH = 0x2000

# One period at 1/8 without dither, and the first 64 outputs with it, as tb_mash expects them
PERIOD_EIGHTH = [0, 0, 1, -1, 1, 0, -1, 2, -2, 2, -1, 1, -1, 2, -2, 1]
DITHERED_EIGHTH = PERIOD_EIGHTH * 2 + [0, 0, 1, -1, 1, 0, -1, 2, -2, 2, -1, 1, 0, -1, 1, 0,
                                       0, 0, 1, -1, 1, 0, -1, 2, -2, 2, 0, -2, 3, -2, 1, 0]


def loop_at(modulus):
    return lambda frequencies: noise.open_loop(frequencies, ICP, KV, modulus, PASSIVES, VARACTOR)


def closed_loop(frequency, modulus):
    gain = noise.open_loop(np.array([frequency]), ICP, KV, modulus, PASSIVES, VARACTOR)[0]
    return abs(gain / (1 + gain))


# Sequence

def test_half_and_quarter_repeat_with_their_known_periods():
    half = noise.mash_sequence(0x8000, 64, dither=False)
    quarter = noise.mash_sequence(0x4000, 64, dither=False)
    print(f"1/2: {half[:8].tolist()}, 1/4: {quarter[:8].tolist()}")
    assert np.array_equal(half[4:], half[:-4]) and not np.array_equal(half[2:], half[:-2])
    assert np.array_equal(quarter[8:], quarter[:-8]) and not np.array_equal(quarter[4:], quarter[:-4])
    assert half[:4].sum() == 2 and quarter[:8].sum() == 2


def test_eighth_without_dither_gives_its_known_period():
    found = noise.mash_sequence(EIGHTH, 64, dither=False)
    assert found[:16].tolist() == PERIOD_EIGHTH
    assert np.array_equal(found[16:], found[:-16])


def test_dithered_eighth_matches_the_logic():
    assert noise.mash_sequence(EIGHTH, 64).tolist() == DITHERED_EIGHTH


def test_dither_has_the_lfsr_period_and_share():
    bits = noise.dither_bits(2 * noise.DITHER_PERIOD)
    assert np.array_equal(bits[:noise.DITHER_PERIOD], bits[noise.DITHER_PERIOD:])
    assert bits[:noise.DITHER_PERIOD].sum() == noise.DITHER_ONES
    assert not any(np.array_equal(bits[:40], bits[shift:shift + 40]) for shift in range(1, noise.DITHER_PERIOD))


@pytest.mark.parametrize("fraction", [0x0001, 0x2000, 0x5555, 0xFFFF])
def test_mean_equals_the_fraction(fraction):
    # Undithered, the sum over one accumulator period of 2^17 cycles is exact. Dithered, the mean over
    # two periods lies within 2^-17 of the fraction plus the dither's 256 ones in every 511 cycles.
    plain = noise.mash_sequence(fraction, 1 << 17, dither=False)
    dithered = noise.mash_sequence(fraction, 1 << 18)
    print(f"{fraction:#06x}: sums {plain.sum()} and {dithered.sum()} over {len(plain)} and {len(dithered)} cycles")
    assert plain.sum() == 2 * fraction
    assert abs(dithered.mean() - noise.mash_mean(fraction)) <= 2.0 ** -17
    assert noise.mash_mean(fraction) - noise.mash_mean(fraction, dither=False) == pytest.approx(256 / 511 / 65536)
    assert plain.min() >= -3 and plain.max() <= 4 and dithered.min() >= -3 and dithered.max() <= 4


def test_divider_phase_is_the_running_offset():
    assert noise.divider_phase([1, -1, 2, 0], 0.5).tolist() == [0.5, -1.0, 0.5, 0.0]


# Tones

def test_period_sixteen_tones_sit_at_multiples_of_fref_over_sixteen():
    sequence = noise.mash_sequence(EIGHTH, 4096, dither=False)
    frequencies, amplitude, _ = noise.phase_lines(noise.divider_phase(sequence, EIGHTH / 65536), FREF)
    lines = np.isclose(frequencies % (FREF / 16), 0) | np.isclose(frequencies % (FREF / 16), FREF / 16)
    near = np.convolve(lines, np.ones(11), mode="same") > 0
    print(f"largest line {amplitude.max():.4f} cycles, largest away from them {amplitude[~near].max():.2e}")
    assert frequencies[np.argmax(amplitude)] % (FREF / 16) == 0
    assert amplitude[~near].max() < 1e-6 * amplitude.max()


def test_eighth_tone_matches_one_period_transform():
    # The line at fref/16 from one period's transform, through the loop, against the windowed record
    period = noise.divider_phase(PERIOD_EIGHTH, EIGHTH / 65536)
    amplitude = 2 * abs(np.fft.fft(period)[1]) / 16
    modulus = 10 + EIGHTH / 65536
    expected = 20 * math.log10(2 * math.pi * amplitude * closed_loop(FREF / 16, modulus) / 2)
    frequencies, tones, _ = noise.mash_lines(EIGHTH, FREF, loop_at(modulus), dither=False, count=4096)
    found = 20 * math.log10(tones[np.argmin(abs(frequencies - FREF / 16))] / 2)
    print(f"25 MHz line: {found:.2f} dBc against {expected:.2f} dBc")
    assert found == pytest.approx(expected, abs=0.05)
    assert found == pytest.approx(-39.5, abs=0.2)


def test_undithered_eighth_and_sixteenth_exceed_the_stretch_row():
    eighth = noise.mash_figures(EIGHTH, 10, FREF, ICP, KV, PASSIVES, VARACTOR, *BAND, dither=False)
    sixteenth = noise.mash_figures(0x1000, 10, FREF, ICP, KV, PASSIVES, VARACTOR, *BAND, dither=False)
    print(f"1/8: {eighth[0]:.2f} dBc at {eighth[1] / 1e6:.1f} MHz, {eighth[2]:.3f} ps;"
          f" 1/16: {sixteenth[0]:.2f} dBc at {sixteenth[1] / 1e6:.1f} MHz")
    assert eighth[0] == pytest.approx(-37.9, abs=0.2) and eighth[1] == 50e6
    assert eighth[2] == pytest.approx(0.96, abs=0.01)
    assert sixteenth[0] == pytest.approx(-36.1, abs=0.2) and sixteenth[1] == 25e6


def test_dither_takes_the_tones_below_the_stretch_row():
    level, frequency, jitter = noise.mash_figures(EIGHTH, 10, FREF, ICP, KV, PASSIVES, VARACTOR, *BAND)
    print(f"dithered 1/8: {level:.2f} dBc at {frequency / 1e6:.2f} MHz, {jitter:.3f} ps")
    assert level < -55


def test_dithered_jitter_agrees_with_the_white_estimate():
    # A dithered MASH is close to white, so its jitter must land within 5% of the textbook form
    modulus = 10 + 0x0100 / 65536
    grid = np.logspace(4, 9, 501)
    white = noise.jitter_ps(grid, noise.mash_output(grid, FREF, loop_at(modulus)(grid)), modulus * FREF, *BAND)
    _, _, found = noise.mash_figures(0x0100, 10, FREF, ICP, KV, PASSIVES, VARACTOR, *BAND)
    print(f"1/256: bit-exact {found:.3f} ps, white {white:.3f} ps")
    assert found == pytest.approx(white, rel=0.05)


def test_tone_level_reads_a_known_sine():
    # A sine of 0.01 cycles at 25 MHz with no loop around it is 2 pi 0.01 / 2 rad of sideband
    count = 4096
    phase = 0.01 * np.sin(2 * math.pi * np.arange(count) / 16)
    frequencies, amplitude, bandwidth = noise.phase_lines(phase, FREF)
    tones = noise.sequence_output(amplitude, np.full(amplitude.shape, 1e12))
    level, frequency = noise.largest_tone(frequencies, tones, *BAND)
    power = noise.tone_power(frequencies, tones, bandwidth, *BAND)
    assert frequency == 25e6
    assert level == pytest.approx(20 * math.log10(math.pi * 0.01), abs=0.01)
    assert power == pytest.approx((2 * math.pi * 0.01) ** 2 / 2, rel=0.01)


# Garbled input

@pytest.mark.parametrize("fraction", [-1, 65536, 0.5, "0x2000"])
def test_fraction_out_of_range_fails(fraction):
    with pytest.raises(noise.NoiseError, match="fraction"):
        noise.mash_sequence(fraction, 16)


@pytest.mark.parametrize("count", [-16, 0, 2.5])
def test_length_that_is_not_positive_fails(count):
    with pytest.raises(noise.NoiseError, match="cycles"):
        noise.mash_sequence(EIGHTH, count)


def test_short_or_garbled_phase_record_fails():
    with pytest.raises(noise.NoiseError, match="256"):
        noise.phase_lines(np.zeros(100), FREF)
    record = np.zeros(512)
    record[7] = np.nan
    with pytest.raises(noise.NoiseError, match="finite"):
        noise.phase_lines(record, FREF)
    with pytest.raises(noise.NoiseError, match="no line"):
        noise.largest_tone(np.array([1e3, 2e3]), np.array([1.0, 1.0]), *BAND)

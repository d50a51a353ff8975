"""Records of the loop model against hand answers"""

import math

import numpy as np
import pytest

import project_modules  # noqa: F401
from model.loop import PERIOD_NS, ModelError, Waveform
from model.make_records import RecordError, log_values, one_value, strike_phases
from model.records import excursion_mv, limit_cycle_cycles, rejection_db, tones, trim_yield


class SineLoop:
    """A stand-in loop whose VOUT is 1.4 V plus a sine, whatever it is given."""

    def __init__(self, amplitude_v, frequency_mhz=None, follow_supply=False):
        self.amplitude_v = amplitude_v
        self.frequency_mhz = frequency_mhz
        self.follow_supply = follow_supply

    def run(self, cycles, conditions, start_v=0.0):
        time = np.arange(0.0, cycles * PERIOD_NS, 0.25)
        if self.follow_supply:
            vout = 1.4 + self.amplitude_v * (np.array([conditions.vin_at(t) for t in time]) - 1.8) / 0.05
        else:
            vout = 1.4 + self.amplitude_v * np.sin(2 * math.pi * self.frequency_mhz * 1e-3 * time)
        return Waveform(time, vout, np.zeros(cycles, dtype=int), np.zeros(cycles, dtype=int), np.zeros(len(time)))


def test_limit_cycle_period_from_repeats():
    print("case limit cycle period", flush=True)
    assert limit_cycle_cycles([1, 0, 1, 1] + [1, 1, 0, 0, 0] * 12) == 5
    assert limit_cycle_cycles([1, 0] * 30) == 2
    with pytest.raises(ModelError):
        limit_cycle_cycles(list(np.random.default_rng(3).integers(0, 2, 60)))


@pytest.mark.parametrize("shift_mv, expected", [(3.0, 3.0), (-2.0, 2.0), (0.0, 0.0)])
def test_excursion_beyond_the_calm_envelope(shift_mv, expected):
    print(f"case excursion {shift_mv} mV", flush=True)
    time = np.arange(0.0, 2000.0, 1.0)
    calm_v = 1.4 + 0.005 * np.sin(time / 7.0)
    struck_v = calm_v.copy()
    if shift_mv:
        struck_v[1500:1510] = 1.4 + math.copysign(0.005, shift_mv) + shift_mv * 1e-3
    calm = Waveform(time, calm_v, np.zeros(1), np.zeros(1), np.zeros(len(time)))
    struck = Waveform(time, struck_v, np.zeros(1), np.zeros(1), np.zeros(len(time)))
    assert excursion_mv(struck, calm, 1400.0, 1999.0) == pytest.approx(expected, abs=0.02)


def test_tone_level_and_frequency():
    print("case spectrum of a known tone", flush=True)
    frequency, amplitude, strongest = tones(SineLoop(0.004, frequency_mhz=20.0), 1.8, 0, cycles=4000)
    peak_mhz, peak_mv = strongest[0]
    assert peak_mhz == pytest.approx(20.0, abs=0.2)
    assert peak_mv == pytest.approx(4.0, rel=0.1)


@pytest.mark.parametrize("gain, expected_db", [(0.1, 20.0), (0.01, 40.0)])
def test_rejection_of_a_known_gain(gain, expected_db):
    print(f"case rejection at gain {gain}", flush=True)
    # VOUT moves by gain x 50 mV for each 50 mV of supply
    loop = SineLoop(gain * 0.05, follow_supply=True)
    assert rejection_db(loop, 1.8, 0, 2.0) == pytest.approx(expected_db, abs=0.1)


def test_rejection_without_tone_fails():
    print("case rejection without tone", flush=True)
    with pytest.raises(ModelError):
        rejection_db(SineLoop(0.0, follow_supply=True), 1.8, 0, 2.0)


LINEAR = [0.8 * code for code in range(-15, 16)]


@pytest.mark.parametrize("mean_mv, code_sign", [(4.0, -1), (-4.0, 1)])
def test_trim_picks_the_code_against_the_offset(mean_mv, code_sign):
    print(f"case trim yield at {mean_mv} mV", flush=True)
    offset, code, residual = trim_yield(mean_mv, 0.01, {"27": LINEAR, "125": [1.3 * value for value in LINEAR]},
                                        dies=200)
    assert np.all(np.sign(code) == code_sign)
    assert np.all(np.abs(code) == 5)
    assert np.all(np.abs(residual["27"]) <= 0.41)
    # At 125 C the step is 30 % larger, so five codes overshoot by 1.2 mV
    assert np.allclose(np.abs(residual["125"]), 1.2, atol=0.05)


@pytest.mark.parametrize("divider_mv, aim_mv, expected_code", [(1.6, 0.0, -3), (-1.6, 0.0, -7), (0.0, -0.8, -6),
                                                                 (1.6, -0.8, -4)])
def test_trim_leaves_the_divider_error_in_the_comparator(divider_mv, aim_mv, expected_code):
    print(f"case trim yield with {divider_mv} mV at VFB from the divider, aim {aim_mv} mV", flush=True)
    _, code, residual = trim_yield(4.0, 0.01, {"27": LINEAR}, divider_mv=(divider_mv, 0.001), aim_mv=aim_mv,
                                   dies=200)
    assert np.all(code == expected_code)
    assert np.allclose(residual["27"], divider_mv + aim_mv, atol=0.05)


def test_trim_rejects_a_negative_divider_sigma():
    print("case negative divider sigma", flush=True)
    with pytest.raises(ModelError):
        trim_yield(0.0, 3.0, {"27": LINEAR}, divider_mv=(0.0, -0.1), dies=10)


def test_trim_saturates_at_the_end_of_the_range():
    print("case trim at the end of the range", flush=True)
    _, code, residual = trim_yield(20.0, 0.01, {"27": LINEAR}, dies=50)
    assert np.all(code == -15)
    assert np.allclose(residual["27"], 8.0, atol=0.05)


@pytest.mark.parametrize("curves", [{"27": LINEAR[:30]}, {"27": LINEAR, "-40": LINEAR[1:]}])
def test_trim_rejects_short_curves(curves):
    print("case short trim curve", flush=True)
    with pytest.raises(ModelError):
        trim_yield(0.0, 3.0, curves, dies=10)


def test_log_values(tmp_path):
    print("case run log values", flush=True)
    log = tmp_path / "run.log"
    log.write_text("untrimmed_mv = -3.25\nother = 1\n")
    assert one_value(log, "untrimmed_mv") == -3.25
    log.write_text("untrimmed_mv = -3.25\nuntrimmed_mv = 1\n")
    with pytest.raises(RecordError):
        one_value(log, "untrimmed_mv")
    log.write_text("untrimmed_mv = 3..2\n")
    with pytest.raises(RecordError):
        log_values(log, "untrimmed_mv")
    with pytest.raises(RecordError):
        log_values(tmp_path / "missing.log", "untrimmed_mv")


def test_strike_phases(tmp_path):
    print("case strike phases", flush=True)
    folder = tmp_path / "strike_tt" / "spec" / "strike_window" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(
        "sweep 0 sensitive phase 31.25 ps before the rising edge, wrong at rise 1, at fall 1\n"
        "sweep 1 sensitive phase 93.75 ps before the rising edge, wrong at rise 1, at fall 0\n"
        "window_pct = 17.5\nwindow_low_pct = 15\nwindow_high_pct = 17.5\n")
    phases, window = strike_phases(tmp_path, "tt")
    assert phases == {"0": [31.25], "1": [93.75]}
    assert window == {"window_pct": 17.5, "window_low_pct": 15.0, "window_high_pct": 17.5}
    with pytest.raises(RecordError):
        strike_phases(tmp_path, "ss_cold")

"""Loop model against hand answers"""

import math

import numpy as np
import pytest

import project_modules  # noqa: F401
from model.build import comparator_from, fit_delay_law, plant_from
from model.controller import HIGH, LOW
from model.loop import (PERIOD_NS, Comparator, Conditions, Loop, ModelError, PassUnit, Plant, Waveform,
                        trim_code)

UNIT_MA = 0.3
CAPACITANCE_PF = 600.0


def flat_unit(current_ma=UNIT_MA, on_ns=0.2, off_ns=0.2):
    vout = np.linspace(1.0, 1.8, 81)
    rows = np.array([np.full_like(vout, current_ma)] * 3)
    return PassUnit(vout_v=vout, vin_v=np.array([1.75, 1.8, 1.85]), current_ma=rows, on_ns=on_ns, off_ns=off_ns,
                    leakage_ma=0.0)


def triode_unit():
    """A unit whose current falls linearly to zero at VOUT = VIN, 0.3 mA at 1.4 V and 1.8 V."""
    vout = np.linspace(1.0, 1.8, 81)
    rows = np.array([UNIT_MA * np.clip(vin - vout, 0, None) / 0.4 for vin in (1.75, 1.8, 1.85)])
    return PassUnit(vout_v=vout, vin_v=np.array([1.75, 1.8, 1.85]), current_ma=rows, on_ns=0.2, off_ns=0.2,
                    leakage_ma=0.0)


def quiet_comparator(offset_mv=0.0, step_mv=0.6, rise=1.0, fall=1.0, tau=0.1):
    return Comparator(offset_mv=offset_mv, trim_step_mv=step_mv, noise_uv_rms=0.0, rise_at_5mv_ns=rise,
                      rise_tau_ns=tau, fall_at_5mv_ns=fall, fall_tau_ns=tau, latch_ns=0.3)


def bare_plant(unit=None, sink_ma=0.0):
    return Plant(unit=unit or flat_unit(), capacitance_pf=CAPACITANCE_PF, divider_ratio=0.5, divider_ua=0.0,
                 sink_ma=sink_ma)


def test_one_unit_moves_vout_by_iu_t_over_c():
    print("case derivative of one unit", flush=True)
    plant = bare_plant()
    slope = plant.derivative(1.4, 1.8, 1, False, 0.0)
    assert slope == pytest.approx(UNIT_MA / CAPACITANCE_PF)
    assert slope * PERIOD_NS * 1e3 == pytest.approx(2.5)
    assert plant.derivative(1.4, 1.8, 0, False, 1.0) == pytest.approx(-1.0 / CAPACITANCE_PF * math.tanh(7.0))


def test_one_flipped_decision_adds_a_period_of_the_group_and_one_unit():
    # With VOUT well above the trip point and no load, one flipped decision
    # turns the p proportional units on for one period and one counted unit on
    # for one period: (p + 1) Iu T / C in all.
    print("case one flipped decision", flush=True)
    # Hold the decision delay at 1 ns at every overdrive, so that the proportional units stay on exactly T
    loop = Loop(quiet_comparator(tau=0.0), bare_plant())
    waveform = loop.run(12, Conditions(load_ma=0.0, code=0, noise=False, flips={4: True}), start_v=1.6)
    assert list(waveform.decisions[:8]) == [HIGH] * 4 + [LOW] + [HIGH] * 3
    rise_mv = (waveform.vout_v[-1] - 1.6) * 1e3
    assert loop.proportional_units == 6
    assert rise_mv == pytest.approx(7 * UNIT_MA * PERIOD_NS / CAPACITANCE_PF * 1e3, rel=1e-6)


def test_delay_law_known_answer():
    print("case delay law", flush=True)
    comparator = quiet_comparator(rise=1.0, fall=1.2, tau=0.1)
    assert comparator.delay_ns(5.0, True) == pytest.approx(1.0)
    assert comparator.delay_ns(0.5, True) == pytest.approx(1.0 + 0.1 * math.log(10))
    assert comparator.delay_ns(50.0, False) == pytest.approx(1.2 - 0.1 * math.log(10))
    assert comparator.resolves(5.0, True)
    assert not comparator.resolves(1e-9, True)
    assert not comparator.resolves(0.0, False)


def test_delay_fit_recovers_the_law():
    print("case delay fit", flush=True)
    overdrive = [0.5, 1, 2, 5, 10, 20, 50, 200]
    delay = [None] + [1.3 + 0.12 * math.log(5.0 / v) for v in overdrive[1:6]] + [0.9, 0.8]
    at_5mv, tau = fit_delay_law(overdrive, delay)
    assert at_5mv == pytest.approx(1.3)
    assert tau == pytest.approx(0.12)


@pytest.mark.parametrize("delay", [[None, None, None], [1.0, None, None], [1.0, 1.0, 1.0], [0.9, 1.0, 1.1]],
                         ids=["none", "one", "flat", "falling"])
def test_delay_fit_rejects_bad_tables(delay):
    print("case delay fit rejects", flush=True)
    with pytest.raises(ModelError):
        fit_delay_law([1.0, 2.0, 5.0], delay)


def parameters(**changes):
    vout = list(np.round(np.arange(1.0, 1.801, 0.01), 3))
    result = {
        "vdd": 1.8, "temp": 27.0, "offset_mv": 0.3, "trim_step_mv": 0.6, "hysteresis_mv": 0.2, "noise_uv_rms": 200.0,
        "clk_to_out_ns": 0.7,
        "delay": {"overdrive_mv": [1, 2, 5, 10], "clk_to_dec_rise_ns": [1.2, 1.1, 1.0, 0.9],
                  "clk_to_dec_fall_ns": [1.3, 1.2, 1.1, 1.0]},
        "unit": {"vout_v": vout, "current_ma": [0.3] * len(vout), "current_low_ma": [0.28] * len(vout),
                 "current_high_ma": [0.32] * len(vout), "leakage_ma": 0.001},
        "unit_on_ns": 0.15, "unit_off_ns": 0.1, "cout_pf": 610.0, "divider_ratio": 0.5, "divider_ua": 19.6,
        "sink_ma": 1.0,
    }
    result.update(changes)
    return result


@pytest.mark.parametrize("rise, fall, latch", [([1.2, 1.1, 1.0, 0.9], [1.3, 1.2, 1.1, 1.0], 0.4),
                                               ([1.3, 1.2, 1.1, 1.0], [1.2, 1.1, 1.0, 0.9], 0.4)],
                         ids=["fall_slower", "rise_slower"])
def test_latch_share_takes_the_slower_edge(rise, fall, latch):
    print("case latch share", flush=True)
    delay = {"overdrive_mv": [1, 2, 5, 10], "clk_to_dec_rise_ns": rise, "clk_to_dec_fall_ns": fall}
    comparator = comparator_from(parameters(delay=delay))
    assert comparator.latch_ns == pytest.approx(latch, abs=0.02)


def test_supply_rows_follow_vdd():
    print("case supply rows", flush=True)
    plant = plant_from(parameters())
    assert plant.unit.current(1.4, 1.75) == pytest.approx(0.28)
    assert plant.unit.current(1.4, 1.85) == pytest.approx(0.32)
    assert plant.unit.current(1.4, 1.9) == pytest.approx(0.34)


@pytest.mark.parametrize("key", ["offset_mv", "delay", "unit", "cout_pf"])
def test_missing_parameter_fails(key):
    print(f"case missing {key}", flush=True)
    broken = parameters()
    del broken[key]
    with pytest.raises(KeyError):
        plant_from(broken)
        comparator_from(broken)


def test_window_without_points_fails():
    print("case empty window", flush=True)
    waveform = Waveform(np.array([0.0, 1.0]), np.array([1.4, 1.41]), np.array([LOW]), np.array([0]),
                        np.array([0.0, 0.0]))
    with pytest.raises(ModelError):
        waveform.ripple_mv(5.0, 6.0)
    assert waveform.mean_v(0.0, 1.0) == pytest.approx(1.405)


@pytest.mark.parametrize("offset_mv, expected", [(3.0, -5), (-3.0, 5)])
def test_trim_cancels_the_offset_either_sign(offset_mv, expected):
    print(f"case trim of {offset_mv} mV", flush=True)
    loop = Loop(quiet_comparator(offset_mv=offset_mv, step_mv=0.6), bare_plant(triode_unit()))
    loop.plant.divider_ua = 19.6
    code, errors = trim_code(loop)
    assert abs(code - expected) <= 1
    assert abs(errors[code]) < 2e-3


@pytest.mark.parametrize("dec, trip", [(True, 1.4), (False, 0.6)])
def test_trip_leans_toward_the_held_level(dec, trip):
    print(f"case hysteresis with DEC {dec}", flush=True)
    comparator = quiet_comparator(offset_mv=0.5, step_mv=0.25)
    comparator.hysteresis_mv = 0.8
    assert comparator.trip_mv(2, dec) == pytest.approx(trip)


def test_controller_delay_follows_the_benches():
    print("case controller delay of the model and the harness", flush=True)
    from model import loop
    harness = project_modules.load("scripts/gen_harness.py")
    assert loop.CONTROLLER_DELAY_NS * 1000 == pytest.approx(harness.FLOW_CLOCK_TO_OUTPUT_PS)
    assert harness.CONTROLLER_DELAY_PS + harness.INPUT_BRIDGE_PS + harness.OUTPUT_RAMP_PS / 2 == \
        harness.FLOW_CLOCK_TO_OUTPUT_PS


@pytest.mark.parametrize("decisions, expected", [([HIGH] * 40, 0), ([LOW] * 40, 0), ([HIGH, LOW] * 20, 8),
                                                 ([LOW, LOW, HIGH, HIGH, HIGH] * 8, 3)],
                         ids=["all_high", "all_low", "alternating", "runs"])
def test_limit_cycles_count_rises_in_the_window(decisions, expected):
    print(f"case limit cycles, {expected} expected", flush=True)
    time = np.arange(0.0, 200.0, 1.0)
    waveform = Waveform(time, np.full(len(time), 1.4), np.array(decisions), np.zeros(len(decisions)),
                        np.zeros(len(time)))
    assert waveform.limit_cycles(100.0, 180.0) == expected


def test_saturated_loop_gives_no_ripple():
    print("case model bench with a loop that cannot reach 1.4 V", flush=True)
    from model.bench import regulate
    weak = bare_plant(triode_unit())
    weak.unit.current_ma = weak.unit.current_ma * 0.2
    figures = regulate(Loop(quiet_comparator(), weak), 1.8, 0)
    assert figures["limit_cycles"] < 2
    assert "ripple_mv" not in figures and "ripple_with_noise_mv" not in figures
    assert figures["spare_units"] == pytest.approx(0.0, abs=0.5)


def test_split_keeps_the_array():
    print("case proportional group against counted units", flush=True)
    assert Loop(quiet_comparator(), bare_plant(), 8).counted_units == 56
    assert Loop(quiet_comparator(), bare_plant()).counted_units == 58
    with pytest.raises(ModelError):
        Loop(quiet_comparator(), bare_plant(), 64)

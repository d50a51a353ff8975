"""Large-signal path of the loop model against hand answers"""

import numpy as np
import pytest
from test_model_loop import CAPACITANCE_PF, UNIT_MA, bare_plant, quiet_comparator

import project_modules  # noqa: F401
from model import blocks
from model.controller import HIGH, LOW, CoarseController
from model.large_signal import envelope_excursion_mv, offset_corners, reversals, settle_ns
from model.loop import PERIOD_NS, TARGET_V, Conditions, LargeSignal, Loop, ModelError, Waveform

HEADER = """* tt
.include /kit/models_fet.spice
.option seed=1 reltol=1e-3
.temp -40
.param vdd=1.7
"""


def test_tester_header_sets_27c_and_1v8_only():
    print("case tester header", flush=True)
    text = blocks.tester_header(HEADER)
    assert ".temp 27" in text and ".param vdd=1.8" in text
    assert ".temp -40" not in text and "vdd=1.7" not in text
    assert ".include /kit/models_fet.spice" in text and ".option seed=1 reltol=1e-3" in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp -40\n", ""), HEADER.replace(".param vdd=1.7\n", ""),
                                    HEADER + ".temp 125\n", ""], ids=["no_temp", "no_vdd", "two_temps", "empty"])
def test_tester_header_without_one_setting_each_fails(header):
    print("case tester header rejects", flush=True)
    with pytest.raises(blocks.BlockError):
        blocks.tester_header(header)


# Controller law

def test_coarse_step_waits_out_its_holdoff():
    print("case coarse hold-off", flush=True)
    controller = CoarseController(coarse=16, holdoff=2, lockout=0, reset_armed=False)
    counts = [controller.step(LOW, low=True)[0] for _ in range(8)]
    assert counts == [16, 17, 18, 34, 35, 36, 52, 53]


def test_lockout_holds_the_opposite_direction_then_halves():
    print("case coarse lockout and reversal", flush=True)
    controller = CoarseController(coarse=16, holdoff=1, lockout=5, reset_armed=False)
    assert controller.step(LOW, low=True)[0] == 16
    counts = [controller.step(HIGH, high=True)[0] for _ in range(7)]
    # Single steps down while locked, then a halved coarse step at the reversal
    assert counts == [15, 14, 13, 12, 11, 3, 2]
    assert controller.coarse_steps == [(1, 1, 16), (7, -1, 8)]


def test_quiet_cycles_restore_the_full_size():
    print("case coarse size restored", flush=True)
    controller = CoarseController(coarse=16, holdoff=0, lockout=0, quiet=4, reset_armed=False)
    controller.step(LOW, low=True)
    controller.step(HIGH, high=True)
    assert controller.size == 8
    for _ in range(5):
        controller.step(LOW)
    controller.step(HIGH, high=True)
    assert controller.size == 16

    # A coarse step the other way after a quiet stretch is no reversal
    controller.step(HIGH, high=True)
    for _ in range(5):
        controller.step(LOW)
    count = controller.count
    controller.step(LOW, low=True)
    assert controller.size == 16 and controller.count == count + 16


@pytest.mark.parametrize("low, high", [(True, True), (False, False)], ids=["both", "neither"])
def test_no_coarse_step_without_one_vote(low, high):
    print("case coarse needs one vote", flush=True)
    controller = CoarseController(coarse=16, reset_armed=False)
    assert [controller.step(LOW, low=low, high=high)[0] for _ in range(3)] == [1, 2, 3]


def test_coarse_steps_saturate_at_both_ends():
    print("case coarse saturation", flush=True)
    controller = CoarseController(units=58, coarse=32, holdoff=0, lockout=0, reset_armed=False)
    assert [controller.step(LOW, low=True)[0] for _ in range(3)] == [32, 58, 58]
    controller = CoarseController(units=58, coarse=32, holdoff=0, lockout=0, reset_armed=False)
    assert controller.step(HIGH, high=True)[0] == 0


def test_adaptive_request_follows_the_settled_runs():
    print("case adaptive arming", flush=True)
    controller = CoarseController(coarse=8, holdoff=0, lockout=0, adaptive=True, reset_armed=False)
    for _ in range(6):
        controller.step(LOW)
        controller.step(HIGH)
    # Runs of one: the threshold is the floor of four
    counts = [controller.step(LOW)[0] for _ in range(4)]
    assert counts[-1] - counts[-2] == 8
    assert counts[:3] == [counts[0], counts[0] + 1, counts[0] + 2]


def test_sink_still_follows_sixteen_highs_with_coarse_steps():
    print("case sink with coarse steps down", flush=True)
    controller = CoarseController(coarse=4, holdoff=2, lockout=0, reset_armed=False)
    dis = [controller.step(HIGH, high=True)[1] for _ in range(16)]
    assert dis[:15] == [False] * 15 and dis[15]


# Loop

def path(**changes):
    settings = dict(name="test", low_edge_mv=50.0, high_edge_mv=50.0, group_up=10, group_down=10, coarse=0,
                    reset_armed=False, rearm=False)
    settings.update(changes)
    return LargeSignal(**settings)


def test_forced_group_adds_units_at_the_top_of_the_count():
    print("case forced group", flush=True)
    loop = Loop(quiet_comparator(), bare_plant(), path=path())
    assert loop.counted_on(0, 1) == 10
    assert loop.counted_on(40, 1) == 50
    assert loop.counted_on(55, 1) == 58
    assert loop.counted_on(40, -1) == 30
    assert loop.counted_on(5, -1) == 0
    assert loop.counted_on(40, 0) == 40


def test_low_vote_lifts_vout_by_the_group_each_cycle():
    # Far below the low edge with no load, the ten forced units come on 1.3 ns
    # into the first cycle (decision, gate, driver) and lift VOUT by
    # 10 Iu (3 T - 1.3 ns) / C over three cycles.
    print("case forced group lifts VOUT", flush=True)
    quiet = Loop(quiet_comparator(tau=0.0), bare_plant(), path=path(group_up=0))
    forced = Loop(quiet_comparator(tau=0.0), bare_plant(), path=path(group_up=10))
    conditions = Conditions(load_ma=0.0, code=0, noise=False)
    lift = (forced.run(3, conditions, start_v=1.0).vout_v[-1] - quiet.run(3, conditions, start_v=1.0).vout_v[-1])
    assert lift * 1e3 == pytest.approx(10 * UNIT_MA * (3 * PERIOD_NS - 1.0 - 0.1 - 0.2) / CAPACITANCE_PF * 1e3,
                                       rel=1e-3)


@pytest.mark.parametrize("flipped, expected", [([("low", 0)], 0.0), ([("low", 0), ("low", 1)], 1.0)],
                         ids=["one_voter", "both_voters"])
def test_one_flipped_voter_leaves_the_vote(flipped, expected):
    print(f"case vote in space, {len(flipped)} flipped", flush=True)
    quiet = Loop(quiet_comparator(tau=0.0), bare_plant(), path=path(group_up=10))
    conditions = Conditions(load_ma=0.0, code=0, noise=False)
    calm = quiet.run(4, conditions, start_v=TARGET_V)
    struck = quiet.run(4, Conditions(load_ma=0.0, code=0, noise=False, flips={(1, name): True for name in flipped}),
                       start_v=TARGET_V)
    lift_mv = (struck.vout_v[-1] - calm.vout_v[-1]) * 1e3
    one_cycle_mv = 10 * UNIT_MA * PERIOD_NS / CAPACITANCE_PF * 1e3
    assert lift_mv == pytest.approx(expected * one_cycle_mv, rel=0.02, abs=1e-6)


def test_detector_answers_after_its_delay():
    # VOUT falls through the low edge under a 6 mA load. Two more nanoseconds
    # of detector delay leave the ten forced units (3 mA) off that much longer,
    # so the dip is deeper by 2 ns x 3 mA / 600 pF = 10 mV.
    print("case continuous detector", flush=True)
    dips = []
    for delay in (2.0, 4.0):
        detector = path(sensing="continuous", voters=1, detector_ns=delay, detector_hysteresis_mv=0.0)
        loop = Loop(quiet_comparator(), bare_plant(), path=detector)
        waveform = loop.run(8, Conditions(load_ma=6.0, code=0, noise=False), start_v=TARGET_V - 0.04)
        dips.append(waveform.vout_v.min())
    assert (dips[0] - dips[1]) * 1e3 == pytest.approx(10.0, rel=0.05)


def test_unknown_sensing_and_large_groups_fail():
    print("case large-signal path rejects", flush=True)
    with pytest.raises(ModelError):
        Loop(quiet_comparator(), bare_plant(), path=path(sensing="sampled"))
    with pytest.raises(ModelError):
        Loop(quiet_comparator(), bare_plant(), path=path(group_up=59))


# Measures

def waveform_of(time, vout, steps=()):
    return Waveform(np.asarray(time, dtype=float), np.asarray(vout, dtype=float), np.array([LOW]), np.array([0]),
                    np.zeros(len(time)), list(steps))


def test_settling_ends_at_the_last_point_outside_the_band():
    print("case settling time", flush=True)
    time = np.arange(0.0, 400.0, 1.0)
    vout = np.where(time < 120.0, 1.2, 1.4 + 0.005 * np.sin(time))
    assert settle_ns(waveform_of(time, vout), 100.0, 399.0) == pytest.approx(20.0)
    assert settle_ns(waveform_of(time, 1.4 + 0.015 * np.sign(np.sin(time))), 100.0, 399.0) == np.inf


@pytest.mark.parametrize("steps, expected", [([(10, 1, 16), (20, 1, 16), (30, -1, 8)], 1),
                                             ([(30, -1, 8), (20, 1, 16), (10, 1, 16)][::-1], 1),
                                             ([(10, 1, 16), (20, -1, 8), (30, 1, 4)], 2),
                                             ([(10, 1, 16), (100, -1, 8)], 0)],
                         ids=["one", "one_sorted", "two", "outside"])
def test_reversals_count_direction_changes_in_the_window(steps, expected):
    print(f"case {expected} reversals", flush=True)
    waveform = waveform_of([0.0, 1.0], [1.4, 1.4], steps)
    assert reversals(waveform, 0.0, 200.0) == expected


@pytest.mark.parametrize("bump, expected", [(0.012, 12.0), (-0.02, 20.0), (0.0, 0.0)], ids=["up", "down", "none"])
def test_excursion_beyond_the_calm_envelope(bump, expected):
    print(f"case excursion {expected} mV", flush=True)
    time = np.arange(0.0, 300.0, 0.5)
    calm = 1.4 + 0.004 * np.sin(time)
    struck = calm + np.where((time > 150.0) & (time < 160.0), bump, 0.0)
    assert envelope_excursion_mv(waveform_of(time, struck), waveform_of(time, calm), 100.0, 250.0) == \
        pytest.approx(expected, abs=0.05 + 4.0 * (bump == 0.0))


def test_offset_ends_move_the_edges_both_ways():
    # 3.5 sigma of 4 mV at the input is 27 mV at VOUT through the 1.35 V tap and 29 mV through the 1.45 V one
    print("case window offset ends", flush=True)
    ends = offset_corners(path(), 4.0)
    assert ends["outward"].trip_v("low", 0) == pytest.approx(TARGET_V - 0.050 - 0.027)
    assert ends["inward"].trip_v("high", 1) == pytest.approx(TARGET_V + 0.050 - 0.029)
    assert ends["split"].trip_v("low", 0) == pytest.approx(TARGET_V - 0.050 + 0.027)
    assert ends["split"].trip_v("low", 1) == pytest.approx(TARGET_V - 0.050 - 0.027)
    assert offset_corners(None, 4.0) == {}


def test_coarse_step_waits_for_the_votes_in_a_row():
    print("case coarse step after two captures", flush=True)
    controller = CoarseController(coarse=16, holdoff=0, lockout=0, reset_armed=False, captures=2)
    counts = [controller.step(LOW, low=vote)[0] for vote in (True, False, True, True, True)]
    assert counts == [1, 2, 3, 19, 35]


def test_coarse_step_needs_three_equal_decisions():
    print("case coarse step after three equal decisions", flush=True)
    controller = CoarseController(coarse=8, holdoff=0, lockout=0, reset_armed=False, equal_decisions=3)
    counts = [controller.step(decision, low=True)[0] for decision in (LOW, LOW, HIGH, LOW, LOW, LOW, LOW)]
    assert counts == [1, 2, 1, 2, 3, 11, 19]


@pytest.mark.parametrize("synchronized, first", [(False, 1), (True, 2)], ids=["direct", "synchronized"])
def test_synchronizer_delays_the_coarse_step_one_cycle(synchronized, first):
    print(f"case votes {'through a synchronizer' if synchronized else 'direct'}", flush=True)
    loop = Loop(quiet_comparator(), bare_plant(), path=path(group_up=0, coarse=8, synchronized=synchronized))
    waveform = loop.run(6, Conditions(load_ma=5.0, code=0, noise=False), start_v=1.2)
    assert waveform.coarse_steps[0][0] == first


def test_no_halving_keeps_the_size_at_a_reversal():
    print("case coarse reversal without halving", flush=True)
    controller = CoarseController(coarse=8, holdoff=0, lockout=0, reset_armed=False, halving=False)
    assert [controller.step(decision, low=low, high=high)[0] for decision, low, high in
            ((LOW, True, False), (LOW, True, False), (HIGH, False, True))] == [8, 16, 8]

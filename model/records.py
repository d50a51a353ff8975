"""Long records of the loop model"""

import math

import numpy as np

from model.loop import PERIOD_NS, Conditions, ModelError

SETTLE_NS = 2000.0


def limit_cycle_cycles(decisions):
    """The period of the settled decision pattern in clock cycles, from its repeats."""
    decisions = np.asarray(decisions)
    for period in range(2, len(decisions) // 4):
        tail = decisions[-4 * period:]
        if np.array_equal(tail[:-period], tail[period:]):
            return period
    raise ModelError("the decisions settle into no repeating pattern")


def sweep_cycles(decisions, fallback=20):
    """The limit-cycle period to sweep over, or fallback cycles where the pattern does not repeat."""
    try:
        return limit_cycle_cycles(decisions), True
    except ModelError:
        return fallback, False


def tones(loop, vdd, code, cycles=40000, count=6, seed=1):
    """Spectrum of VOUT at 10 mA and its strongest tones."""
    waveform = loop.run(cycles, Conditions(load_ma=10.0, vin_v=vdd, code=code, noise=True, seed=seed))
    step_ns = PERIOD_NS / 2
    time, vout = waveform.uniform(step_ns)
    vout = vout[time >= SETTLE_NS]
    window = np.hanning(len(vout))
    spectrum = np.fft.rfft((vout - vout.mean()) * window)

    # Scale to the peak amplitude of a sine on a bin centre
    amplitude_mv = np.abs(spectrum) * 2 / window.sum() * 1e3
    frequency_mhz = np.fft.rfftfreq(len(vout), step_ns * 1e-9) / 1e6
    peaks = [index for index in range(2, len(amplitude_mv) - 1)
             if amplitude_mv[index] >= amplitude_mv[index - 1] and amplitude_mv[index] > amplitude_mv[index + 1]]
    peaks.sort(key=lambda index: -amplitude_mv[index])
    strongest = [(float(frequency_mhz[index]), float(amplitude_mv[index])) for index in peaks[:count]]
    return frequency_mhz, amplitude_mv, strongest


def excursion_mv(struck, calm, start_ns, stop_ns):
    """How far VOUT of the struck run leaves the envelope of the calm run after start_ns."""
    _, calm_v = calm.window(SETTLE_NS / 2, stop_ns)
    _, struck_v = struck.window(start_ns, stop_ns)
    above = struck_v.max() - calm_v.max()
    below = calm_v.min() - struck_v.min()
    return max(above, below, 0.0) * 1e3


def strike_sweep(loop, vdd, code, after_ns=300.0):
    """VOUT excursion for one wrong decision at every cycle of one limit-cycle period.

    Where the decisions do not repeat within 200 cycles, twenty cycles are
    struck and the period is returned as None.

    A strike on the output that should stay high flips the decision of its cycle
    when it lands in the comparator's sensitive window, so each cycle of the
    period is struck once, on whichever output that cycle's decision keeps high.
    Noise is off so that the struck and calm runs differ only by the strike.
    """
    first = int(SETTLE_NS / PERIOD_NS)
    cycles = first + int(after_ns / PERIOD_NS) + 1
    calm = loop.run(cycles + 200, Conditions(load_ma=10.0, vin_v=vdd, code=code, noise=False))
    period, repeats = sweep_cycles(calm.decisions[first - 200:first])
    results = []
    for offset in range(period):
        cycle = first + offset
        struck = loop.run(cycles + offset, Conditions(load_ma=10.0, vin_v=vdd, code=code, noise=False,
                                                      flips={cycle: True}))
        start = cycle * PERIOD_NS
        results.append((offset, int(calm.decisions[cycle]), excursion_mv(struck, calm, start, start + after_ns)))
    return (period if repeats else None), results


def trim_yield(mean_mv, sigma_mv, curves, divider_mv=(0.0, 0.0), aim_mv=0.0, dies=100000, seed=7):
    """Offset before and after trim over a drawn population.

    curves holds the trip point of codes -15 to +15 without mismatch at 27 C
    and at other temperatures. A die's trip point at code c is its mismatch m
    plus the curve at c. The input pair's threshold mismatch sets m, which is
    taken not to change with temperature. divider_mv holds the mean and sigma of
    the divider's error at VFB (VFB - VREFI with VOUT at 1.400 V), drawn apart
    from m. The tester searches the mean output at 27 C, which brings the trip
    point nearest the die's divider error plus aim_mv (the loop's bias referred
    to VFB), and the die keeps that code at every temperature. Returns the
    untrimmed offsets at 27 C, the codes and the comparator offset left at each
    temperature of curves.
    """
    if sigma_mv <= 0:
        raise ModelError("trim yield needs a positive sigma")
    if divider_mv[1] < 0:
        raise ModelError("trim yield needs a divider sigma of zero or more")
    nominal = np.asarray(curves["27"], dtype=float)
    if len(nominal) != 31 or any(len(curve) != 31 for curve in curves.values()):
        raise ModelError("each trim curve needs the 31 codes from -15 to +15")
    rng = np.random.default_rng(seed)
    offset = rng.normal(mean_mv, sigma_mv, dies)
    target = rng.normal(divider_mv[0], divider_mv[1], dies) + aim_mv
    mismatch = offset - nominal[15]
    index = np.argmin(np.abs(mismatch[:, None] + nominal[None, :] - target[:, None]), axis=1)
    residual = {name: mismatch + np.asarray(curve, dtype=float)[index] for name, curve in curves.items()}
    return offset, index - 15, residual


def rejection_db(loop, vdd, code, frequency_mhz, amplitude_v=0.05, min_ns=4000.0):
    """Rejection of a supply tone at VOUT, from one DFT bin over whole tone periods."""
    period_ns = 1e3 / frequency_mhz
    periods = max(4, math.ceil(min_ns / period_ns))
    start = SETTLE_NS / 2
    stop = start + periods * period_ns
    tone = lambda time: vdd + (amplitude_v * math.sin(2 * math.pi * (time - start) / period_ns) if time >= start else 0.0)
    waveform = loop.run(int(stop / PERIOD_NS) + 2, Conditions(load_ma=10.0, vin_v=tone, code=code, noise=False))
    time, vout = waveform.uniform(PERIOD_NS / 20)
    inside = (time >= start) & (time < stop)
    phase = 2 * math.pi * (time[inside] - start) / period_ns
    sine = 2 * np.mean((vout[inside] - vout[inside].mean()) * np.sin(phase))
    cosine = 2 * np.mean((vout[inside] - vout[inside].mean()) * np.cos(phase))
    out = math.hypot(sine, cosine)
    if out < 1e-9:
        raise ModelError(f"no tone at VOUT at {frequency_mhz} MHz")
    return 20 * math.log10(amplitude_v / out)


def load_step_sweep(loop, vdd, code, phases=40, edge_ns=20.0, before_ns=100.0, after_ns=300.0):
    """Undershoot of a 1 to 5 mA step with a 20 ns edge at evenly spaced phases of the limit cycle.

    Where the decisions at 1 mA do not repeat, the phases span twenty cycles
    and the period is returned as None.
    """
    start = SETTLE_NS / 2
    calm = loop.run(int(start / PERIOD_NS) + 200, Conditions(load_ma=1.0, vin_v=vdd, code=code, noise=False))
    period, repeats = sweep_cycles(calm.decisions[-200:])
    results = []
    for index in range(phases):
        at = start + index * period * PERIOD_NS / phases
        profile = lambda time, at=at: 1.0 + 4.0 * min(1.0, max(0.0, (time - at) / edge_ns))
        waveform = loop.run(int((at + after_ns) / PERIOD_NS) + 1,
                            Conditions(load_ma=profile, vin_v=vdd, code=code, noise=False))
        mean = waveform.mean_v(at - before_ns, at)
        _, after = waveform.window(at, at + after_ns)
        results.append((at - start, (mean - after.min()) * 1e3))
    return (period if repeats else None), results


def proportional_split(loop, vdd, code, phases=20):
    """Ripple and spare units at 10 mA, the settled cycle at no load and the worst 1 to 5 mA undershoot.

    The no-load cycle is read from 1.5 to 2.5 us after a start-up at no load.
    The undershoot is the worst of load_step_sweep over phases timings.
    """
    at_load = loop.run(310, Conditions(load_ma=10.0, vin_v=vdd, code=code, noise=False))
    no_load = loop.run(500, Conditions(load_ma=0.0, vin_v=vdd, code=code, noise=False))
    _, light = no_load.window(1500.0, 2500.0)
    _, steps = load_step_sweep(loop, vdd, code, phases=phases)
    return {
        "ripple_mv": at_load.ripple_mv(500.0, 1500.0),
        "spare_units": loop.counted_units - at_load.mean_units(500.0, 1500.0),
        "no_load_v": (float(light.min()), float(light.max())),
        "undershoot_mv": max(value for _, value in steps),
    }

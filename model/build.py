"""Loop model from block parameters"""

import math

import numpy as np

from model.loop import PROPORTIONAL_UNITS, Comparator, Loop, ModelError, PassUnit, Plant

# Fit the regeneration law over small overdrives only, where it holds
LAW_SPAN_MV = 20.0
SUPPLY_STEP_V = 0.05


def fit_delay_law(overdrive_mv, delay_ns):
    """Fit t(v) = t_5mV + tau ln(5 mV / v) to the resolved decisions. Return (t_5mV, tau)."""
    points = [(v, t) for v, t in zip(overdrive_mv, delay_ns)
              if t is not None and 0 < v <= LAW_SPAN_MV]
    if len(points) < 2:
        raise ModelError(f"the delay law needs two resolved overdrives up to {LAW_SPAN_MV} mV, got {points}")
    x = np.array([math.log(5.0 / v) for v, _ in points])
    y = np.array([t for _, t in points])
    if np.ptp(x) == 0:
        raise ModelError("the delay law needs two different overdrives")
    tau, at_5mv = np.polyfit(x, y, 1)
    if tau <= 0:
        raise ModelError(f"decision delay does not grow as the overdrive falls (tau {tau:.3g} ns)")
    return float(at_5mv), float(tau)


def comparator_from(parameters):
    delay = parameters["delay"]
    rise = fit_delay_law(delay["overdrive_mv"], delay["clk_to_dec_rise_ns"])
    fall = fit_delay_law(delay["overdrive_mv"], delay["clk_to_dec_fall_ns"])

    # Take the latch's share from the slower DEC edge at 5 mV
    latch_ns = max(rise[0], fall[0]) - parameters["clk_to_out_ns"]
    if latch_ns <= 0:
        raise ModelError(f"CLK to DEC is not longer than CLK to the comparator output (latch {latch_ns:.3g} ns)")
    return Comparator(offset_mv=parameters["offset_mv"], trim_step_mv=parameters["trim_step_mv"],
                      noise_uv_rms=parameters["noise_uv_rms"], rise_at_5mv_ns=rise[0], rise_tau_ns=rise[1],
                      fall_at_5mv_ns=fall[0], fall_tau_ns=fall[1], latch_ns=latch_ns,
                      hysteresis_mv=parameters["hysteresis_mv"])


def plant_from(parameters):
    unit = parameters["unit"]
    vdd = parameters["vdd"]
    table = np.array([unit["current_low_ma"], unit["current_ma"], unit["current_high_ma"]], dtype=float)
    pass_unit = PassUnit(vout_v=np.array(unit["vout_v"], dtype=float),
                         vin_v=np.array([vdd - SUPPLY_STEP_V, vdd, vdd + SUPPLY_STEP_V]),
                         current_ma=table, on_ns=parameters["unit_on_ns"], off_ns=parameters["unit_off_ns"],
                         leakage_ma=unit["leakage_ma"])
    return Plant(unit=pass_unit, capacitance_pf=parameters["cout_pf"], divider_ratio=parameters["divider_ratio"],
                 divider_ua=parameters["divider_ua"], sink_ma=parameters["sink_ma"])


def loop_from(parameters, proportional_units=PROPORTIONAL_UNITS, path=None):
    return Loop(comparator_from(parameters), plant_from(parameters), proportional_units, path)

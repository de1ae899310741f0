"""The ring's band table, the lock band's tuning curve, trim step and reach, and the hold margin."""

from dataclasses import replace

import numpy as np
from scipy.optimize import least_squares

from . import measure
from .blocks import pump_currents
from .sim import BANDS, F_REF, BenchError, operating_points, read_time, staircase

# Bands measured at vmid: a walk from band 0 up in which every step only switches units in, because a unit
# switched out takes 30 to 45 ns to settle its bottom plate, and bands 8 and 12 each from its own operating
# point, which leave the table's six terms a spare band.
BAND_WALK = (0, 1, 3, 7, 15)
BANDS_ALONE = (8, 12)
BAND_MISFIT = 1.0
SLOWEST_BAND = 0.7
# Each walked band is read for 3.5 cycles of a floor under its own frequency, this share above band 15's floor.
# The shares are 5 to 8 % under those of the typical corner at N = 8 and 16 (1.78, 1.73, 1.58 and 1.34).
WALK_SHARES = {0: 1.7, 1: 1.6, 3: 1.5, 7: 1.25, 15: 1.0}
# Tuning curve of the lock band, each point from its own operating point. After a 0.2 V step of vctrl the
# ring's frequency settles over about 10 ns, through the bench's 1 kohm or 50 ohm alike.
CURVE_OFFSETS = (0.0, -0.2, 0.2)
NEAREST_BAND = 0.9
VCTRL_RANGE = (0.5, 1.3)
TRIM_TOP = 63
# The band's reach, in the curve run: its lowest frequency at vctrl 0.5 V and trim 0, its highest at 1.3 V and the
# top code. The corners between cannot be ends, because the frequency rises with the trim code at any vctrl.
REACH_POINTS = ((VCTRL_RANGE[0], 0), (VCTRL_RANGE[1], TRIM_TOP))
REACH_SLOWEST = 0.6


def fit_curve(volts, freqs, vmid):
    """Quadratic f(vctrl) about vmid: (f0, kvco, kvco2, largest misfit in % of f)."""
    volts = measure._series("vctrl", volts, 3)
    freqs = measure._series("frequencies", freqs, 3)
    if volts.size != freqs.size:
        raise ValueError(f"{volts.size} control voltages for {freqs.size} frequencies")
    if np.any(freqs <= 0):
        raise ValueError("a frequency is not positive")
    kvco2, kvco, f0 = np.polyfit(volts - vmid, freqs, 2)
    misfit = np.max(np.abs(np.polyval([kvco2, kvco, f0], volts - vmid) - freqs) / freqs) * 100
    return float(f0), float(kvco), float(kvco2), float(misfit)


def lock_voltage(f0, kvco, kvco2, vmid, target, span=VCTRL_RANGE):
    """The control voltage in span at which the curve reaches target, and the local gain there."""
    roots = np.roots([kvco2, kvco, f0 - target]) if kvco2 else np.array([(target - f0) / kvco])
    found = [vmid + float(x.real) for x in np.atleast_1d(roots) if abs(x.imag) < 1e-9 and span[0] <= vmid + x.real <= span[1]]
    if not found:
        raise BenchError(f"the lock band does not reach {target / 1e6:.1f} MHz between {span[0]} and {span[1]} V")
    vlock = min(found, key=lambda v: abs(v - vmid))
    gain = kvco + 2 * kvco2 * (vlock - vmid)
    if gain <= 0:
        raise BenchError(f"the tuning curve falls at its lock point ({gain / 1e6:.1f} MHz/V)")
    return vlock, gain


def band_walk(run, n, vmid):
    """The bands of BAND_WALK at vmid and mid trim, in one run."""
    reads = [read_time(WALK_SHARES[band] * SLOWEST_BAND * n * F_REF) for band in BAND_WALK]
    found = staircase(run, f"bands{n}", n, [(band, vmid) for band in BAND_WALK], reads)
    return {band: f for (band, _), f in found.items()}


def bands_alone(run, n, vmid):
    """The bands of BANDS_ALONE at vmid and mid trim, each from its own operating point: {band: Hz}."""
    points = [(band, vmid, 32) for band in BANDS_ALONE]
    found = operating_points(run, f"alone{n}", n, points, read_time(SLOWEST_BAND * n * F_REF))
    return {band: found[point] for band, point in zip(BANDS_ALONE, points)}


def band_table_from_bits(freqs):
    """Every band's frequency from a few, with the period a base plus a sum of bit terms S and a term q S^2.

    The bank switches one capacitor a bit, but the period grows a little less than the capacitance switched in
    (q S^2 is about -8 % of S with the whole bank in at the fast corner, N = 8), so a sum of bit terms alone
    missed band 12 there by 1.03 %. Six terms need seven measured bands, one spare.
    Returns ({band: Hz}, largest misfit of the measured bands in %).
    """
    bands = sorted(freqs)
    periods = measure._series("band frequencies", [freqs[band] for band in bands], 7)
    if np.any(periods <= 0):
        raise ValueError("a band frequency is not positive")
    # in units of the shortest period, so that the fit's terms are of order one
    unit = 1 / periods.max()
    periods = 1 / periods / unit
    bits = np.array([[float((band >> k) & 1) for k in range(4)] for band in bands])
    if np.linalg.matrix_rank(np.hstack([np.ones((len(bands), 1)), bits])) < 5:
        raise ValueError("the measured bands do not set every band bit on its own")

    def period(terms, code_bits):
        swept = code_bits @ terms[1:5]
        return terms[0] + swept + terms[5] * swept ** 2

    linear, _, _, _ = np.linalg.lstsq(np.hstack([np.ones((len(bands), 1)), bits]), periods, rcond=None)
    fit = least_squares(lambda terms: period(terms, bits) / periods - 1, np.append(linear, 0.0))
    if not fit.success:
        raise ValueError(f"the band periods do not fit: {fit.message}")
    misfit = float(np.max(np.abs(fit.fun))) * 100
    every = np.array([[float((band >> k) & 1) for k in range(4)] for band in BANDS])
    table = {band: 1 / float(value * unit) for band, value in zip(BANDS, period(fit.x, every))}
    return table, misfit


def tuning_curve(run, n, band, vmid, name=None):
    """The band's frequency over vctrl at mid trim, at the top trim code at vmid, and at REACH_POINTS.

    Returns ({vctrl: Hz}, Hz at the top code, {(vctrl, trim): Hz}).
    """
    volts = [round(vmid + offset, 4) for offset in CURVE_OFFSETS]
    points = [(band, v, 32) for v in volts] + [(band, volts[0], TRIM_TOP)]
    points += [(band, vctrl, trim) for vctrl, trim in REACH_POINTS]
    reads = [read_time(NEAREST_BAND * n * F_REF)] * 4 + [read_time(REACH_SLOWEST * n * F_REF)] * len(REACH_POINTS)
    found = operating_points(run, name or f"curve{n}", n, points, reads)
    return ({v: found[(band, v, 32)] for v in volts}, found[points[3]],
            {(vctrl, trim): found[(band, vctrl, trim)] for vctrl, trim in REACH_POINTS})


def band_reach(points, inside):
    """Lowest and highest frequency of a band, at the two REACH_POINTS.

    inside are the band's frequencies measured between them, which must lie within the reach.
    """
    missing = [point for point in REACH_POINTS if point not in points]
    if missing:
        raise ValueError(f"no reach frequency at (vctrl, trim) {missing}")
    low, high = measure._series("reach frequencies", [points[point] for point in REACH_POINTS], 2)
    inside = measure._series("frequencies inside the reach", inside, 1)
    if low <= 0 or not low < inside.min() <= inside.max() < high:
        raise ValueError(f"the band does not rise with vctrl and trim from {low / 1e6:.2f} to {high / 1e6:.2f} MHz "
                         f"through {inside.min() / 1e6:.2f} to {inside.max() / 1e6:.2f} MHz")
    return float(low), float(high)


def hold_margin_pct(target, reach):
    """The smaller margin each way between target and the band's reach (low, high), in % of target.

    Negative when the reach does not hold the target.
    """
    target = measure._number("target", target)
    reach = measure._series("reach", reach, 2)
    if reach.size != 2 or target <= 0 or not 0 < reach[0] <= reach[1]:
        raise ValueError(f"reach {reach} is not a rising pair of positive frequencies about {target}")
    low, high = reach
    return float(min(high - target, target - low) / target * 100)


def worst_hold_pct(holds):
    """The smallest hold margin over N, holds being {N: %}."""
    if not holds:
        raise ValueError("no hold margin to take the worst of")
    return min(measure._number(f"hold margin at N = {n}", value) for n, value in holds.items())


def band_check(table, band, measured):
    """How far the band table misses a band measured on its own, in percent."""
    measured = measure._number("measured frequency", measured)
    if band not in table or measured <= 0:
        raise ValueError(f"band {band} is not in the table or its frequency is not positive")
    return abs(table[band] / measured - 1) * 100


def band_fit(run, corner, ratio, band, name=None, table_check=True):
    """The ratio fitted in one band: its tuning curve, lock point, trim step and reach, and the pump at the lock point.

    With table_check, the band table must meet the band's own vmid point within BAND_MISFIT.
    """
    n = ratio.n
    ratio = replace(ratio, band=band)

    # the band at vmid, measured on its own, checks the table again
    ratio.curve, top, points = tuning_curve(run, n, band, corner.vmid, name)
    at_vmid = ratio.curve[round(corner.vmid, 4)]
    ratio.lock_band_misfit_pct = band_check(ratio.bands, band, at_vmid)
    if table_check and ratio.lock_band_misfit_pct > BAND_MISFIT:
        raise BenchError(f"the band table at N = {n} misses band {band} by {ratio.lock_band_misfit_pct:.2f} %")
    ratio.f0, ratio.kvco, ratio.kvco2, _ = fit_curve(list(ratio.curve), list(ratio.curve.values()), corner.vmid)
    ratio.vlock, ratio.kvco_local = lock_voltage(ratio.f0, ratio.kvco, ratio.kvco2, corner.vmid, ratio.target)
    ratio.trim_lsb = (top / at_vmid - 1) / (TRIM_TOP - 32)
    if ratio.trim_lsb <= 0:
        raise BenchError(f"the trim DAC lowers the frequency at N = {n}")
    try:
        ratio.reach = band_reach(points, list(ratio.curve.values()) + [top])
    except ValueError as error:
        raise BenchError(f"band {band} at N = {n}: {error}") from None

    ratio.iup, ratio.idn = pump_currents(run, n, ratio.vlock, name=f"{name}_pump" if name else None)
    return ratio


def kept_fit(run, corner, n, ratio, cold):
    """The ratio fitted in the band that the cold start keeps: the fit already made when that is the nearest band,
    else the kept band's own curve, reach and pump.

    A cold start that has not settled by the end of its run keeps no band, and the loop's figures then come from
    the nearest band.
    """
    ratio = ratio.result()
    cold = cold.result()
    if not cold.settled:
        return ratio
    kept = cold.band
    if kept not in BANDS:
        raise BenchError(f"the cold start at N = {n} ends in band {kept}")
    if kept == ratio.band:
        return ratio
    # The loop's figures come from the kept band's own curve, so a table that misses it by more than BAND_MISFIT
    # is printed rather than fatal.
    return band_fit(run, corner, ratio, kept, name=f"kept{n}", table_check=False)

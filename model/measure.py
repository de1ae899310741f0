"""Waveform measurements for the loop and oscillator testbenches."""

import math
from pathlib import Path

import numpy as np


def _series(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} holds {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _waveform(t, v):
    t = _increasing("t", t, 2)
    v = _series("v", v, 2)
    if v.size != t.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    return t, v


def read_wrdata(path, names):
    """Read an ngspice wrdata file into {name: (t, v)}.

    Both layouts are accepted: a time column before every vector (the default)
    and one shared time column (wr_singlescale). A header line (wr_vecnames)
    must name the same vectors in the same order.
    """
    names = list(names)
    if not names or not all(isinstance(name, str) and name.strip() for name in names):
        raise ValueError("names must be a non-empty list of vector names")
    if len(set(names)) != len(names):
        raise ValueError("names holds a vector twice")

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    # optional header
    header = None
    first = lines[0].split()
    try:
        [float(field) for field in first]
    except ValueError:
        header = [field.lower() for field in first]
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: header but no data")

    paired = 2 * len(names)
    single = len(names) + 1
    width = len(lines[0].split())
    if width not in (paired, single):
        raise ValueError(
            f"{path}: {width} columns for {len(names)} vectors "
            f"(expected {paired}, or {single} with one time column)")

    if header is not None:
        wanted = [name.lower() for name in names]
        if width == paired:
            expected = [label for name in wanted for label in ("time", name)]
        else:
            expected = ["time"] + wanted
        if header != expected:
            raise ValueError(f"{path}: header {' '.join(header)} does not match {' '.join(expected)}")

    rows = []
    start = 2 if header is not None else 1
    for number, line in enumerate(lines, start):
        fields = line.split()
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric text") from None
    data = np.array(rows)
    if data.shape[0] < 2:
        raise ValueError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")

    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    if width == paired:
        if np.any(data[:, 0::2] != t[:, None]):
            raise ValueError(f"{path}: time columns differ")
        columns = data[:, 1::2]
    else:
        # t, v, t, v read as one time column and 2n - 1 vectors
        if width >= 4 and np.all(data[:, 2::2] == t[:, None]):
            raise ValueError(f"{path}: columns repeat the time, expected {paired} columns")
        columns = data[:, 1:]
    return {name: (t.copy(), columns[:, index].copy()) for index, name in enumerate(names)}


def crossings(t, v, level, edge):
    """Times at which v crosses level, rising ('rise') or falling ('fall').

    A sample exactly at level counts as above it, so rises and falls alternate.
    """
    t, v = _waveform(t, v)
    level = _number("level", level)
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def phase_errors(ref_edges, fb_edges):
    """Pair each reference edge with the nearest fb edge; return (ref_times, fb - ref).

    The pair must lie within half a reference period (the median spacing of
    ref_edges). Every fb edge between the first and last reference edge must
    be paired, so a divider running at the wrong rate fails.
    """
    ref = _increasing("reference edges", ref_edges, 2)
    fb = _increasing("fb edges", fb_edges, 1)
    half = 0.5 * float(np.median(np.diff(ref)))

    # nearest fb edge
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    errors = fb[nearest] - ref
    missing = np.flatnonzero(np.abs(errors) >= half)
    if missing.size:
        raise ValueError(
            f"no fb edge within half a reference period of the reference edge "
            f"at {ref[missing[0]]:.6e} s")

    # unpaired fb edges
    inside = np.flatnonzero((fb > ref[0] - half) & (fb < ref[-1] + half))
    extra = np.setdiff1d(inside, nearest)
    if extra.size or np.unique(nearest).size != nearest.size:
        where = fb[extra[0]] if extra.size else ref[0]
        raise ValueError(f"fb edge at {where:.6e} s pairs with no reference edge of its own")
    return ref, errors


def _last(errors, last):
    if isinstance(last, bool) or not isinstance(last, (int, np.integer)) or last < 1:
        raise ValueError(f"last must be a positive integer, not {last!r}")
    errors = _series("phase errors", errors)
    if errors.size < last:
        raise ValueError(f"{errors.size} phase errors, at least {last} needed")
    return errors[-last:]


def static_phase_error(errors, last=10):
    """Magnitude of the mean of the last `last` phase errors."""
    return abs(float(np.mean(_last(errors, last))))


def lock_wander(errors, last=10):
    """Peak-to-peak of the last `last` phase errors."""
    return float(np.ptp(_last(errors, last)))


def reference_spur_dbc(edge_times, f_ref, f_vco):
    """First reference sideband of a clock, in dBc, from its rising edge times.

    The edge times are fitted with a line against edge index plus a sine and a
    cosine at f_ref. The amplitude a_1 of that sinusoid is the peak edge
    deviation, beta = 2 pi f_vco a_1, and the sideband is 20 log10(beta / 2).
    A clock without modulation returns a very low level (-inf if a_1 is exactly 0).
    """
    f_ref = _number("f_ref", f_ref)
    f_vco = _number("f_vco", f_vco)
    if f_ref <= 0 or f_vco <= 2 * f_ref:
        raise ValueError("f_ref must be positive and f_vco above twice f_ref")
    edges = _increasing("edge times", edge_times, 2)
    span = edges[-1] - edges[0]
    if span * f_ref < 1 - 1e-9:
        raise ValueError(
            f"edges span {span:.3e} s, less than one reference period ({1 / f_ref:.3e} s)")

    # the edges must be those of a clock at f_vco
    period = span / (edges.size - 1)
    if abs(period * f_vco - 1) > 0.05:
        raise ValueError(
            f"mean edge spacing {period:.4e} s does not match f_vco {f_vco:.4e} Hz within 5 %")

    # joint fit of trend and sinusoid, in units of the clock period
    index = np.arange(edges.size, dtype=float)
    angle = 2 * np.pi * f_ref * (edges - edges[0])
    design = np.column_stack([
        np.ones_like(index), index - index.mean(), np.cos(angle), np.sin(angle)])
    response = (edges - edges[0]) * f_vco
    solution, _, rank, _ = np.linalg.lstsq(design, response, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("edge times do not resolve a component at f_ref")
    a_1 = math.hypot(solution[2], solution[3]) / f_vco
    beta = 2 * np.pi * f_vco * a_1
    if beta == 0:
        return float("-inf")
    return 20 * math.log10(beta / 2)


def mean_power(t, v, i, t0, t1, *, current):
    """Mean power drawn from a supply over [t0, t1], by the trapezoidal rule.

    current='source' takes i as the ngspice branch current of the supply's
    voltage source, negative while it delivers (so the power is -v i).
    current='load' takes i as the current flowing into the supplied circuit.
    v may be a waveform on t or one number. A power that comes out zero or
    negative raises, because it means a wrong sign or a dead supply.
    """
    t = _increasing("t", t, 2)
    if np.ndim(v) == 0:
        v = np.full_like(t, _number("v", v))
    v = _series("v", v, 2)
    i = _series("i", i, 2)
    if not v.size == i.size == t.size:
        raise ValueError(f"t, v and i differ in length ({t.size}, {v.size}, {i.size})")
    if current == "source":
        power = -v * i
    elif current == "load":
        power = v * i
    else:
        raise ValueError(f"current must be 'source' or 'load', not {current!r}")
    t0 = _number("t0", t0)
    t1 = _number("t1", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window [{t0:.4e}, {t1:.4e}] s is empty or outside the waveform")

    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]])
    energy = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))
    mean = energy / (t1 - t0)
    if mean <= 0:
        raise ValueError(f"mean power {mean:.4e} W is not positive: check the current sign")
    return mean


def frequency(t, v, level, skip):
    """Mean frequency from the rising crossings of level after the first `skip`."""
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, not {skip!r}")
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising edges after skipping {skip}, at least 2 needed")
    return (edges.size - 1) / float(edges[-1] - edges[0])


def differential_swing(t, p, n):
    """Peak to peak of p - n, and the mean of (p + n) / 2, over the samples given."""
    t, p = _waveform(t, p)
    n = _series("n", n, 2)
    if n.size != t.size:
        raise ValueError(f"p and n differ in length ({p.size} and {n.size})")
    difference = p - n
    return float(difference.max() - difference.min()), float(np.mean((p + n) / 2))


def clock_frequency(t, v, vdd):
    """Frequency of the rising vdd/2 crossings; a clock with fewer than three of them reads 0."""
    t, v = _waveform(t, v)
    edges = crossings(t, v, _number("vdd", vdd) / 2, "rise")
    if len(edges) < 3:
        return 0.0
    return (len(edges) - 1) / float(edges[-1] - edges[0])


def switching_cycles(v, vdd, low=0.1, high=0.9):
    """Full cycles in v: each rise above high x vdd that follows a fall below low x vdd."""
    v = _series("v", v, 2)
    vdd = _number("vdd", vdd)
    count, fallen = 0, False
    for value in v:
        if value < low * vdd:
            fallen = True
        elif value > high * vdd and fallen:
            count += 1
            fallen = False
    return count


def smallest_switching(amplitudes, cycles, needed, most):
    """Smallest amplitude that gave needed to most cycles, with every larger amplitude doing so too.

    amplitudes and cycles are paired and may come in any order. More cycles than the drive's are extra
    edges, which fail as missing ones do. An amplitude that did not switch ends the search downwards, so a
    lone pass below a failure is not taken. None switching is an error.
    """
    amplitudes = _series("amplitudes", amplitudes)
    cycles = _series("cycles", cycles)
    if amplitudes.size != cycles.size:
        raise ValueError(f"{amplitudes.size} amplitudes and {cycles.size} cycle counts")
    if len(set(amplitudes.tolist())) != amplitudes.size:
        raise ValueError("an amplitude is given twice")
    found = None
    for k in np.argsort(amplitudes)[::-1]:
        if not needed <= cycles[k] <= most:
            break
        found = float(amplitudes[k])
    if found is None:
        raise ValueError(f"no switching at any amplitude up to {amplitudes.max():.4g} V")
    return found


def swing_margin_pct(swings, thresholds):
    """Worst 100 x (swing / threshold - 1), each swing of swings against the threshold under the same key."""
    if not swings:
        raise ValueError("no ring swing given")
    missing = [key for key in swings if key not in thresholds]
    if missing:
        raise ValueError(f"no threshold for {missing}")
    margins = []
    for key, swing in swings.items():
        swing = _number(f"swing at {key}", swing)
        threshold = _number(f"threshold at {key}", thresholds[key])
        if threshold <= 0 or swing < 0:
            raise ValueError(f"swing {swing} V against threshold {threshold} V at {key}")
        margins.append(100 * (swing / threshold - 1))
    return min(margins)

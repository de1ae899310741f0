"""Cold start and tracking of the behavioural loop with the control logic in d_cosim."""

import re
from dataclasses import dataclass

import numpy as np

from . import measure
from .behavioural import behavioural_deck
from .sim import F_REF, T_REF, BenchError, echoed
from .tuning import lock_voltage

SETTLE_TOLERANCE = 20e-12
# The run holds a settling of up to 15 us (the cold start row) and the settled tail after it. A loop still moving
# at the end gives the run's length as its figure, which fails the row just as a later settling would.
COLD_RUN = 22e-6
SETTLED_TAIL = 5e-6
FIRST_REF = 10e-9
# reset ends on a falling reference edge, and DIVIDE is written after ctrl's two-flop reset synchroniser
RESET_RELEASE = 80e-9
WRITE_AFTER = 4
# The lock point moves to the window edge after lock, from 16 to 20 us: an offset there from the start moved the
# band that ctrl's search keeps at the fast corner (doc/failures/model-tracking-band.md).
OFFSET_RAMP = (16e-6, 20e-6)
TRACK_START = 26e-6
TRACK_CODES = 5
# The trim trails the drift (the margin into the window, 32 decisions a code, the trim filter). On the ring
# with nfet keepers it followed only 4 codes of 6.5; on the present ring it followed all 8 of 8, so the ring
# drifts one code more than the trim must follow.
TRACK_LAG = 1
CODE_INTERVAL = 22e-6
TRACK_MARGIN = 3e-3

# Forced-band start from standby at N = 8, its ring starting 1.6 us after the standby release, as the bias's
# restart from standby at N = 8 once allowed
FORCED_RATIO = 8
FORCED_CONTROL = 0x0A
STANDBY_BIT = 0x40
FORCED_RELEASE = 1e-6
FORCED_RING_LATE = 1.6e-6
FORCED_RUN = 16e-6

# the oscillator lands a time point on every edge, so the long runs take larger steps in between
CTRL_STEP = 500e-12

# Reference loss: the cold start at this N stops its reference a quarter cycle after the end of its settled tail,
# where the reference is low, and runs on for REF_LOSS_RUN, so that ctrl's watchdog on fb must drop lock and the
# pump and raise error.
REF_LOSS_RATIO = 16
REF_LOSS_STOP = COLD_RUN + T_REF / 4
REF_LOSS_RUN = 600e-9
REF_LOSS = """meas tran lock_off when v(lock_flag)=0.5 fall=last
meas tran pump_off when v(pump_en)=0.5 fall=last
meas tran error_on when v(error_flag)=0.5 rise=last
meas tran lock_at_stop find v(lock_flag) at={stop:.6e}
meas tran vctrl_low min v(vctrl) from={stop:.6e} to={end:.6e}
"""
REF_LOSS_NAMES = ["lock_at_stop", "vctrl_low"]
REF_LOSS_EVENTS = ["lock_off", "pump_off", "error_on"]


CTRL_LOGIC = """* logic: the control logic in d_cosim
* reset is asserted by an edge at 10 ps, because d_cosim acts only on events
v_rst rst_a 0 pwl(0 1 10p 1 60p 0 {release:.6e} 0 {release_end:.6e} 1)
{register}
a_in [rst_a reg_en_a reg_we_a reg_a3 reg_a2 reg_a1 reg_a0 reg_w7 reg_w6 reg_w5 reg_w4 reg_w3 reg_w2 reg_w1 reg_w0]
+ [rst_d reg_en_d reg_we_d reg_a3_d reg_a2_d reg_a1_d reg_a0_d
+ reg_w7_d reg_w6_d reg_w5_d reg_w4_d reg_w3_d reg_w2_d reg_w1_d reg_w0_d] ctrl_in
.model ctrl_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
actrl [ref_d fb_d rst_d cmp_hi_d cmp_lo_d reg_en_d reg_we_d reg_a3_d reg_a2_d reg_a1_d reg_a0_d
+ reg_w7_d reg_w6_d reg_w5_d reg_w4_d reg_w3_d reg_w2_d reg_w1_d reg_w0_d]
+ [b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 ld s2 s1 s0 pe p1 p0 byp stb lk er] ctrl_model
.model ctrl_model d_cosim simulation="{library}" delay=1p
aout [b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 ld s2 s1 s0 pe p1 p0 byp stb lk er]
+ [b3_a b2_a b1_a b0_a t5_a t4_a t3_a t2_a t1_a t0_a trim_load s2_a s1_a s0_a pump_en preset1 preset0 bypass_flag standby_flag
+ lock_flag error_flag] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p
bband_code band 0 v = 8 * v(b3_a) + 4 * v(b2_a) + 2 * v(b1_a) + v(b0_a)
btrim_code trim_code 0 v = 32 * v(t5_a) + 16 * v(t4_a) + 8 * v(t3_a) + 4 * v(t2_a) + 2 * v(t1_a) + v(t0_a)
bnsel_code nsel 0 v = 4 * v(s2_a) + 2 * v(s1_a) + v(s0_a)
* end of logic
"""


REGISTER_PINS = ["reg_en_a", "reg_we_a"] + [f"reg_a{k}" for k in (3, 2, 1, 0)] + [f"reg_w{k}" for k in range(7, -1, -1)]
DIVIDE, CONTROL, BAND = 0x0, 0x1, 0x2


def first_write(first_ref=FIRST_REF, release=RESET_RELEASE):
    """The falling reference edge from which the first register write after reset is held."""
    fall = first_ref + T_REF / 2
    return fall + np.ceil((release - fall) / T_REF + WRITE_AFTER) * T_REF


def register_sources(writes):
    """Sources on the register port's pins for writes [(start, address, data)], each held for one reference
    cycle from its start, a falling edge, so that it spans one rising edge."""
    writes = sorted(writes)
    for (start, _, _), (later, _, _) in zip(writes, writes[1:]):
        if later < start + T_REF - 1e-12:
            raise BenchError(f"register writes at {start:.6e} and {later:.6e} s overlap")
    for _, address, data in writes:
        if not (0 <= address < 16 and 0 <= data < 256):
            raise BenchError(f"register write of {data} to {address} is outside the port")

    def level(name, address, data):
        if name in ("reg_en_a", "reg_we_a"):
            return 1
        bits, value = (address, int(name[5:])) if name.startswith("reg_a") else (data, int(name[5:]))
        return (bits >> value) & 1

    lines = []
    for name in REGISTER_PINS:
        changes, now = [], 0
        for k, (start, address, data) in enumerate(writes):
            held = level(name, address, data)
            if held != now:
                changes.append((start, now, held))
                now = held
            end = start + T_REF
            if now and not (k + 1 < len(writes) and writes[k + 1][0] <= end + 1e-12):
                changes.append((end, now, 0))
                now = 0
        if not changes:
            lines.append(f"v_{name} {name} 0 0")
            continue
        points = ["0 0"] + [f"{at:.6e} {before} {at + 50e-12:.6e} {after}" for at, before, after in changes]
        lines.append(f"v_{name} {name} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def ctrl_logic(n, library, first_ref=FIRST_REF, release=RESET_RELEASE, writes=None):
    """The logic section with reset released mid-cycle and, unless writes are given, DIVIDE written on the next
    rising edge for N other than 16."""
    if writes is None:
        writes = [(first_write(first_ref, release), DIVIDE, n)] if n != 16 else []
    return CTRL_LOGIC.format(release=release, release_end=release + 50e-12, register=register_sources(writes),
                             library=library)


def ctrl_deck(run, corner, n, library, title, tstop, drift=None, ref_stop=None, writes=None, initial=None):
    """The behavioural loop with ctrl from reset; ref_stop, where given, is the time at which the reference stops."""
    initial = initial or {"vctrl": 0.0, "vc1": 0.0, "vtf": 0.0}
    deck = behavioural_deck(run, corner, n, title, tstop, logic=ctrl_logic(n, library, writes=writes), drift=drift,
                            initial=initial, step=CTRL_STEP)
    if ref_stop is not None:
        deck, count = re.subn(r"^vref_on ref_on 0 1$", f"vref_on ref_on 0 pwl(0 1 {ref_stop:.6e} 1 {ref_stop + 50e-12:.6e} 0)",
                              deck, flags=re.M)
        if count != 1:
            raise BenchError("the behavioural deck has no reference enable to stop")
    phase0 = 1 - F_REF * (FIRST_REF - 1e-12)
    deck, count = re.subn(r"phase0=\{1 - fref \* \(tref1 - tdigital\)\}", f"phase0={phase0:.9f}", deck)
    if count != 1:
        raise BenchError("the behavioural deck's reference has no phase0 to set")
    return deck


CHECKS = """meas tran lock_end find v(lock_flag) at={end:.6e}
meas tran error_max max v(error_flag) from=0 to={stop:.6e}
meas tran nsel_end find v(nsel) at={end:.6e}
meas tran bypass_max max v(bypass_flag) from={after:.6e} to={stop:.6e}
meas tran standby_max max v(standby_flag) from={after:.6e} to={stop:.6e}
meas tran trim_end find v(trim_code) at={end:.6e}
meas tran band_end find v(band) at={end:.6e}
"""
CHECKED = ["lock_end", "error_max", "nsel_end", "bypass_max", "standby_max", "trim_end", "band_end"]


def run_ctrl(run, name, deck, stop, extra=(), extra_names=(), checked=None, optional=()):
    """Run a deck with the control logic and read its detector edges and the checked logic levels.

    The logic levels are checked up to `checked`, the run's stop unless given. The optional measures may fail in
    the deck, and read NaN then.
    """
    checked = stop if checked is None else checked
    checks = CHECKS.format(end=checked - 1e-9, stop=checked, after=RESET_RELEASE + 10e-9) + "".join(line + "\n" for line in extra)
    names = CHECKED + list(extra_names)
    checks += "".join(f"echo check {key} $&{key}\n" for key in names)
    checks += "".join(f"echo optional {key} $&{key}\n" for key in optional)
    deck = deck.replace("wrdata detector.txt v(ref_probe) v(fb_probe) v(vctrl) v(vc1)",
                        f"wrdata {name}.txt v(ref_probe) v(fb_probe)\n" + checks)
    log = run.ngspice(name, deck)
    found = echoed(log, "check", names)
    for key in optional:
        value = re.findall(rf"^optional {re.escape(key)} (\S+)\s*$", log, re.M)
        try:
            found[key] = float(value[0]) if len(value) == 1 else float("nan")
        except ValueError:
            found[key] = float("nan")
    waves = measure.read_wrdata(run.folder / f"{name}.txt", ["v(ref_probe)", "v(fb_probe)"])
    # these waveforms run to a hundred megabytes, and the edges are all the bench keeps of them
    (run.folder / f"{name}.txt").unlink()
    t, ref = waves["v(ref_probe)"]
    _, fb = waves["v(fb_probe)"]
    if t[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} stopped at {t[-1]:.3e} s")
    return found, measure.crossings(t, ref, run.vdd / 2, "rise"), measure.crossings(t, fb, run.vdd / 2, "rise")


def check_logic(found, n, name, lock=True):
    if found["error_max"] > 0.5:
        raise BenchError(f"{name}: the control logic raised error")
    if lock and found["lock_end"] < 0.5:
        raise BenchError(f"{name}: the control logic has not declared lock at the end of the run")
    if round(found["nsel_end"]) != (n - 8) // 2:
        raise BenchError(f"{name}: n_sel is {found['nsel_end']:.2f} at the end, {(n - 8) // 2} expected")
    if found["bypass_max"] > 0.5 or found["standby_max"] > 0.5:
        raise BenchError(f"{name}: bypass or standby was set after reset")


def cycle_errors(ref_edges, fb_edges):
    """Phase error at each reference edge, NaN in a cycle without exactly one fb edge near it."""
    ref = measure._increasing("reference edges", ref_edges, 2)
    fb = measure._increasing("fb edges", fb_edges, 1)
    errors = np.full(ref.size, np.nan)
    bounds = np.concatenate([[ref[0] - T_REF / 2], 0.5 * (ref[1:] + ref[:-1]), [ref[-1] + T_REF / 2]])
    counts = np.searchsorted(fb, bounds[1:]) - np.searchsorted(fb, bounds[:-1])
    for k in np.flatnonzero(counts == 1):
        errors[k] = fb[np.searchsorted(fb, bounds[k])] - ref[k]
    return ref, errors


def settling_time(ref_edges, fb_edges, tolerance, tail):
    """Time of the first reference edge after which every phase error stays within tolerance of the final phase.

    The final phase is the mean of the errors over the last `tail` seconds, each of which must already be
    within tolerance of it, with a trend over the tail under a quarter of the tolerance. Returns (time, final phase).
    """
    ref, errors = cycle_errors(ref_edges, fb_edges)
    last = ref >= ref[-1] - tail
    if np.count_nonzero(last) < 10 or np.any(np.isnan(errors[last])):
        raise ValueError("the run ends without a locked tail to take the final phase from")
    final = float(np.mean(errors[last]))
    drift = np.polyfit(ref[last] - ref[-1], errors[last], 1)[0] * tail
    if abs(drift) > tolerance / 4:
        raise ValueError(f"the phase is still moving in the run's last part ({drift * 1e12:.1f} ps over its tail)")
    outside = np.isnan(errors) | (np.abs(errors - final) > tolerance)
    if np.any(outside[last]):
        raise ValueError("the phase is still moving in the run's last part")
    bad = np.flatnonzero(outside)
    settled = ref[bad[-1] + 1] if bad.size else ref[0]
    return float(settled), final


@dataclass
class ColdStart:
    """A cold start's figure: the time from reset's release to a settled phase, or the run's length after the
    release when the phase has not settled by its end."""
    time: float
    final: float      # phase error at the end, NaN when not settled
    band: int         # band at the end of the run
    declared: bool    # the control logic declared lock by the end
    settled: bool     # the phase settled within the run
    why: str = ""
    ref_loss: float | None = None    # last reference edge to lock and the pump off and error raised, where run
    ref_loss_why: str = ""
    ref_loss_vctrl: float = float("nan")    # lowest vctrl after the reference stopped


def cold_figure(found, ref, fb, run_length=COLD_RUN):
    """The cold start's figure from its detector edges and the logic levels at the end of its run."""
    declared = found["lock_end"] >= 0.5
    band = round(found["band_end"])
    # garbled edges fail here, before a run that merely has not settled is told apart
    cycle_errors(ref, fb)
    try:
        settled, final = settling_time(ref, fb, SETTLE_TOLERANCE, SETTLED_TAIL)
    except ValueError as error:
        return ColdStart(run_length - RESET_RELEASE, float("nan"), band, declared, False, str(error))
    if not declared:
        return ColdStart(run_length - RESET_RELEASE, final, band, False, False, "the control logic has not declared lock")
    return ColdStart(settled - RESET_RELEASE, final, band, True, True)


def reference_loss(found, ref_edges, stop=REF_LOSS_STOP):
    """Time from the last reference edge to the latest of lock falling, the pump stopping and error rising.

    found holds the deck's reference-loss measures, each the time of its signal's last crossing, NaN where it
    never crossed. Returns (seconds, ""), or (None, why) where the loop was not locked when the reference stopped
    or one of the three never came after it, so that the row has no figure and fails.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if ref.ndim != 1 or ref.size < 2 or not np.all(np.isfinite(ref)):
        raise BenchError("no reference edges before the reference stopped")
    last = float(ref[-1])
    if not stop - T_REF <= last < stop:
        raise BenchError(f"the last reference edge is at {last:.6e} s, not in the cycle before the stop at {stop:.6e} s")
    if found["lock_at_stop"] < 0.5:
        return None, "the loop was not locked when the reference stopped"
    late = [name for name in REF_LOSS_EVENTS if not found[name] >= last]
    if late:
        return None, f"{', '.join(late)} never came after the reference stopped"
    return max(found[name] for name in REF_LOSS_EVENTS) - last, ""


def cold_start(run, corner, n, library):
    """The cold start at N. A loop that does not settle within the run gives the run's length as its figure,
    so that a slow loop fails the row rather than the bench. At REF_LOSS_RATIO the reference then stops."""
    name = f"cold{n}"
    if n != REF_LOSS_RATIO:
        deck = ctrl_deck(run, corner, n, library, f"cold start at N = {n}", COLD_RUN)
        found, ref, fb = run_ctrl(run, name, deck, COLD_RUN)
        check_logic(found, n, name, lock=False)
        return cold_figure(found, ref, fb)
    stop = REF_LOSS_STOP + REF_LOSS_RUN
    deck = ctrl_deck(run, corner, n, library, f"cold start at N = {n}, then the reference stopped", stop,
                     ref_stop=REF_LOSS_STOP)
    extra = REF_LOSS.format(stop=REF_LOSS_STOP, end=stop).splitlines()
    found, ref, fb = run_ctrl(run, name, deck, stop, extra, REF_LOSS_NAMES, checked=REF_LOSS_STOP,
                              optional=REF_LOSS_EVENTS)
    check_logic(found, n, name, lock=False)
    figure = cold_figure(found, ref, fb[fb < REF_LOSS_STOP])
    figure.ref_loss, figure.ref_loss_why = reference_loss(found, ref)
    figure.ref_loss_vctrl = found["vctrl_low"]
    return figure


@dataclass
class ForcedStart:
    """A forced-band start from standby: times from the standby release, and what the logic did."""
    band: int
    vstart: float       # vctrl and vc1 at the start, the lock point
    releases: int       # pump releases after the standby release
    lock: float         # lock declared, NaN if never
    settled: float      # phase settled within SETTLE_TOLERANCE, NaN if not by the end
    error: bool         # error raised at any time
    vctrl_peak: float   # highest vctrl after the standby release
    vc1_release: float  # vc1 at the last pump release


FORCED = """meas tran standby_off when v(standby_flag)=0.5 fall=1
meas tran vctrl_peak max v(vctrl) from={release:.6e} to={end:.6e}
wrdata {name}_levels.txt v(pump_en) v(lock_flag) v(vc1)
"""
FORCED_NAMES = ["standby_off", "vctrl_peak"]


def rises(t, v, after):
    """Times of the rising crossings of 0.5 after a time."""
    edges = measure.crossings(np.asarray(t), np.asarray(v), 0.5, "rise")
    return edges[edges > after]


def forced_writes(n, band, release):
    """DIVIDE, BAND and CONTROL with the band forced and standby set after reset, then standby cleared at release."""
    start = first_write()
    return [(start, DIVIDE, n), (start + T_REF, BAND, band), (start + 2 * T_REF, CONTROL, FORCED_CONTROL | STANDBY_BIT),
            (release, CONTROL, FORCED_CONTROL)]


def forced_start(run, corner, n=FORCED_RATIO, library=None):
    """The loop set up in its fitted band at N with the band forced and standby set, standby released, and the
    ring held at the oscillator model's floor for FORCED_RING_LATE after the release."""
    ratio = corner.ratios[n]
    vstart, _ = lock_voltage(ratio.f0, ratio.kvco, ratio.kvco2, corner.vmid, ratio.target)
    release = first_write() + np.ceil((FORCED_RELEASE - first_write()) / T_REF) * T_REF
    ring_on = release + FORCED_RING_LATE
    # scale 0 puts the model ring at its 1 MHz floor, whose few edges before the release reach fb at most once
    drift = f"pwl(0 -1 {ring_on:.6e} -1 {ring_on + 10e-9:.6e} 0)"
    name = f"forced{n}"
    deck = ctrl_deck(run, corner, n, library, f"forced band {ratio.band} from standby at N = {n}, ring {FORCED_RING_LATE * 1e6:.1f} us late",
                     FORCED_RUN, drift=drift, writes=forced_writes(n, ratio.band, release),
                     initial={"vctrl": vstart, "vc1": vstart, "vtf": 32.0})
    extra = FORCED.format(release=release + T_REF, end=FORCED_RUN, name=name).splitlines()
    found, ref, fb = run_ctrl(run, name, deck, FORCED_RUN, extra, FORCED_NAMES)
    if not abs(found["standby_off"] - release - T_REF / 2) < T_REF:
        raise BenchError(f"{name}: standby fell at {found['standby_off']:.6e} s, not on the edge after {release:.6e} s")
    if found["bypass_max"] > 0.5 or found["standby_max"] < 0.5 or round(found["nsel_end"]) != (n - 8) // 2:
        raise BenchError(f"{name}: the register writes did not set N, the band and standby as intended")
    levels = measure.read_wrdata(run.folder / f"{name}_levels.txt", ["v(pump_en)", "v(lock_flag)", "v(vc1)"])
    (run.folder / f"{name}_levels.txt").unlink()
    pumped = rises(*levels["v(pump_en)"], release)
    vc1_last = float(np.interp(pumped[-1], *levels["v(vc1)"])) if pumped.size else float("nan")
    locks = rises(*levels["v(lock_flag)"], release)
    lock = float(locks[0]) - release if locks.size and found["lock_end"] >= 0.5 else float("nan")
    try:
        settled, _ = settling_time(ref, fb, SETTLE_TOLERANCE, SETTLED_TAIL)
        settled -= release
    except ValueError:
        settled = float("nan")
    return ForcedStart(round(found["band_end"]), vstart, pumped.size, lock, settled, found["error_max"] > 0.5,
                       found["vctrl_peak"], vc1_last)


def tracking_drift(ratio, corner, band=None):
    """A drift that, once the loop has locked, puts the lock point just inside the window edge, then ramps the
    ring out of it.

    band is the band that ctrl's search keeps, which may be a neighbour of the fit's nearest band.
    Returns the drift source text and the run's stop time.
    """
    factor = ratio.bands[band] / ratio.bands[ratio.band] if band is not None else 1.0
    vlock, _ = lock_voltage(factor * ratio.f0, factor * ratio.kvco, factor * ratio.kvco2, corner.vmid, ratio.target)
    upper = vlock >= corner.vmid
    aim = corner.vhi - TRACK_MARGIN if upper else corner.vlo + TRACK_MARGIN
    offset = float(ratio.frequency(vlock, corner.vmid) / ratio.frequency(aim, corner.vmid)) - 1
    # the ring slows to push vctrl up and out of the window, and speeds up to push it down
    rate = (-1 if upper else 1) * ratio.trim_lsb / CODE_INTERVAL
    stop = TRACK_START + (TRACK_CODES + TRACK_LAG) * CODE_INTERVAL
    points = [(0.0, 0.0), (OFFSET_RAMP[0], 0.0), (OFFSET_RAMP[1], offset), (TRACK_START, offset),
              (stop, offset + rate * (stop - TRACK_START))]
    source = "pwl(" + " ".join(f"{t:.6e} {value:.6e}" for t, value in points) + ")"
    return source, stop


def tracking(run, corner, n, library, cold=None):
    """The largest phase excursion while the ring drifts by TRACK_CODES trim codes and the tracker follows.

    cold is the cold-start run at N, whose kept band sets where the drift starts.
    """
    name = f"track{n}"
    ratio = corner.ratios[n]
    band = cold.result().band if cold is not None and cold.result().settled else None
    drift, stop = tracking_drift(ratio, corner, band)
    deck = ctrl_deck(run, corner, n, library, f"tracking at N = {n}", stop, drift=f"{drift}")
    extra = [f"meas tran trim_start find v(trim_code) at={TRACK_START:.6e}",
             f"meas tran lock_min min v(lock_flag) from={TRACK_START:.6e} to={stop:.6e}"]
    found, ref, fb = run_ctrl(run, name, deck, stop, extra, ["trim_start", "lock_min"])
    check_logic(found, n, name)
    if found["lock_min"] < 0.5:
        raise BenchError(f"{name}: lock dropped while the ring drifted")
    moved = abs(found["trim_end"] - found["trim_start"])
    if moved < TRACK_CODES - 0.5:
        raise BenchError(f"{name}: the trim followed the drift by {moved:.0f} codes, {TRACK_CODES} needed")
    times, errors = cycle_errors(ref, fb)
    before = (times > TRACK_START - 5e-6) & (times <= TRACK_START)
    after = times > TRACK_START
    if np.any(np.isnan(errors[before | after])) or np.count_nonzero(before) < 100:
        raise BenchError(f"{name}: the loop is not locked from {TRACK_START - 5e-6:.1e} s on")
    baseline = float(np.mean(errors[before]))
    return float(np.max(np.abs(errors[after] - baseline))), moved


def ctrl_library(run):
    library = run.root / "build" / "cosim" / "ctrl_cosim.so"
    if not library.is_file():
        raise BenchError(f"{library} is missing: run make ctrl-cosim first")
    return library

"""Model bench (python3 -m model.fit): blocks measured at the corner, the fitted behavioural loop and its figures."""

import heapq
import itertools
import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .behavioural import osdi_ready
from .blocks import trim_time_constant
from .cold_start import FORCED_RATIO, REF_LOSS_RATIO, cold_start, ctrl_library, forced_start, tracking
from .detector import GAIN_RATIOS, detector_gain
from .loop_filter import filter_values
from .parameters import Corner, Ratio
from .phase_step import phase_step
from .sim import BenchError, Setting, main, window_levels
from .tuning import (BAND_MISFIT, bands_alone, band_fit, band_table_from_bits, band_walk, hold_margin_pct,
                     kept_fit, worst_hold_pct)

RATIOS = (8, 10, 12, 14, 16)
JOBS = int(os.environ.get("MODEL_JOBS", "3"))
# threads, one a task; JOBS of them simulate at a time
TASKS = 40


# blocks at the corner

def shared_blocks(run, corner):
    """The corner's filter and trim filter, and the detector and pump gain at each N with vctrl at vmid."""
    corner.r, corner.c1, corner.c2, misfit = filter_values(run)
    if misfit > 2:
        raise BenchError(f"R, C1 and C2 fit the lpf cell's impedance only within {misfit:.1f} %")
    corner.trim_tau = trim_time_constant(run) * 1e-6


def ratio_blocks(run, corner, n, walk, alone, gains):
    """The ring's bands, the lock band's tuning curve and trim step, the pump and the detector gain at N.

    walk and alone are the band_walk and bands_alone runs at N, and gains maps the ratios of GAIN_RATIOS to
    their detector_gain runs, all started elsewhere.
    """
    try:
        bands, misfit = band_table_from_bits(walk.result() | alone.result())
    except ValueError as error:
        raise BenchError(f"band table at N = {n}: {error}") from None
    if misfit > BAND_MISFIT:
        raise BenchError(f"the band periods at N = {n} miss a sum of bit terms by up to {misfit:.2f} %")
    ratio = Ratio(n=n, bands=bands, band_misfit_pct=misfit)
    ratio = band_fit(run, corner, ratio, min(ratio.bands, key=lambda b: abs(ratio.bands[b] - ratio.target)))
    ends = {k: gains[k].result() for k in GAIN_RATIOS}
    ratio.kpd, ratio.treset = (float(np.interp(n, GAIN_RATIOS, [ends[k][j] for k in GAIN_RATIOS])) for j in range(2))
    return ratio


def window(run):
    levels = window_levels(run)
    corner = Corner(vmid=levels["vmid"], vhi=levels["vhi"], vlo=levels["vlo"])
    if not 0.7 < corner.vmid < 1.1:
        raise BenchError(f"vmid is {corner.vmid:.3f} V")
    return corner


class Slots:
    """At most a given number of ngspice runs at a time. A freed slot goes to the waiting run whose task
    was ranked first, so the longest chain of runs never queues behind the others."""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.tickets = itertools.count()
        self.condition = threading.Condition()
        self.task = threading.local()

    def ranked(self, rank, work, *args):
        self.task.rank = rank
        return work(*args)

    def limit(self, simulate):
        """simulate (a Run's ngspice) behind the slots."""
        def ngspice(name, deck):
            ticket = (getattr(self.task, "rank", math.inf), next(self.tickets))
            with self.condition:
                heapq.heappush(self.waiting, ticket)
                self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
                heapq.heappop(self.waiting)
                self.free -= 1
                self.condition.notify_all()
            try:
                return simulate(name, deck)
            finally:
                with self.condition:
                    self.free += 1
                    self.condition.notify_all()
        return ngspice


# the bench

def jitter(run, corner, n=16):
    """Integrated jitter through the fitted loop at N, an estimate from simulated sensitivities and device noise."""
    from . import noise

    ratio = corner.kept[n]
    ring = noise.ring_phase_noise(run, Setting(n=n, band=ratio.band), ratio.vlock)
    sources, _ = noise.source_spectra(run, ring, ratio.treset)
    return ring, noise.jitter_budget(corner.loop(n), ring, sources.values(), run.folder, run.corner)


def model_bench(run, library=None):
    # The transistor loop at the same corner is the longest run; this bench yields the cores to it.
    run.niceness = 10
    osdi_ready(run)
    library = library or ctrl_library(run)
    corner = window(run)

    # Every task has a thread of its own and waits for an ngspice slot only while it simulates, so a task
    # that waits on another holds no slot. Slots go to tasks in the order they are started here.
    slots = Slots(max(1, JOBS))
    run.ngspice = slots.limit(run.ngspice)
    with ThreadPoolExecutor(TASKS) as pool:
        order = itertools.count()

        def start(work, *args):
            return pool.submit(slots.ranked, next(order), work, *args)

        def fitted(n, task, *args):
            shared.result()
            corner.ratios[n] = ratios[n].result()
            return task(run, corner, n, *args)

        def kept_loop(n, task, *args):
            shared.result()
            corner.kept[n] = kept[n].result()
            return task(run, corner, n, *args)

        def band_runs(n):
            walk = start(band_walk, run, n, corner.vmid)
            alone = start(bands_alone, run, n, corner.vmid)
            return walk, alone

        # N = 16 first, with the tracking run and the noise budget, the bench's longest runs, right behind its fit
        walk, alone = band_runs(16)
        gains = {n: start(detector_gain, run, n, corner.vmid) for n in GAIN_RATIOS}
        shared = start(shared_blocks, run, corner)
        ratios = {16: start(ratio_blocks, run, corner, 16, walk, alone, gains)}
        colds = {16: start(fitted, 16, cold_start, library)}
        track = start(fitted, 16, tracking, library, colds[16])
        kept = {16: start(kept_fit, run, corner, 16, ratios[16], colds[16])}
        noise = start(kept_loop, 16, jitter)
        for n in RATIOS:
            if n != 16:
                walk, alone = band_runs(n)
                ratios[n] = start(ratio_blocks, run, corner, n, walk, alone, gains)
        colds |= {n: start(fitted, n, cold_start, library) for n in RATIOS if n != 16}
        kept |= {n: start(kept_fit, run, corner, n, ratios[n], colds[n]) for n in RATIOS if n != 16}
        steps = {n: start(kept_loop, n, phase_step) for n in RATIOS}
        failures = []

        def outcome(task):
            try:
                return task.result()
            except (BenchError, ValueError) as error:
                failures.append(error)
                return None

        tracked = outcome(track)
        noisy = outcome(noise)
        colds = {n: outcome(colds[n]) for n in RATIOS}
        agreement = {n: outcome(steps[n]) for n in RATIOS}
        # a cold start that failed is already among the failures, and leaves no kept band
        for n in RATIOS:
            if colds[n] and n not in corner.kept:
                found = outcome(kept[n])
                if found:
                    corner.kept[n] = found

    # every figure that was measured is printed before a failure ends the bench
    print_blocks(corner)
    print_figures(corner, colds, agreement, tracked, noisy)
    if failures:
        raise BenchError("; ".join(str(error) for error in failures))


def forced_bench(run):
    """The forced-band start from standby at the corner, on the loop fitted at its N alone. No row reads it."""
    osdi_ready(run)
    library = ctrl_library(run)
    corner = window(run)
    n = FORCED_RATIO
    with ThreadPoolExecutor(8) as pool:
        walk = pool.submit(band_walk, run, n, corner.vmid)
        alone = pool.submit(bands_alone, run, n, corner.vmid)
        gains = {k: pool.submit(detector_gain, run, k, corner.vmid) for k in GAIN_RATIOS}
        shared_blocks(run, corner)
        corner.ratios[n] = ratio_blocks(run, corner, n, walk, alone, gains)
    found = forced_start(run, corner, n, library)
    print(f"forced_band = {found.band}")
    print(f"forced_vstart_v = {found.vstart:.4f}")
    print(f"forced_releases = {found.releases}")
    print(f"forced_error = {int(found.error)}")
    print(f"forced_vctrl_peak_v = {found.vctrl_peak:.4f}")
    print(f"forced_vc1_release_v = {found.vc1_release:.4f}")
    for key, value in (("lock", found.lock), ("settled", found.settled)):
        if math.isnan(value):
            raise BenchError(f"the forced-band start has no {key} time by the end of its run")
        print(f"forced_{key}_us = {value * 1e6:.3f}")


def print_figures(corner, colds, agreement, tracked, noisy):
    """The loop's figures for every N that has them, and each row's figure once every N has its own."""
    loops = {n: corner.loop(n) for n in RATIOS if n in corner.kept}
    holds = {n: hold_margin_pct(corner.kept[n].target, corner.kept[n].reach) for n in loops}
    bandwidths = {n: loop.bandwidth() for n, loop in loops.items()}
    peaking = {n: loop.peaking_db() for n, loop in loops.items()}
    for n in RATIOS:
        if n in bandwidths:
            print(f"bw{n}_mhz = {bandwidths[n] / 1e6:.3f}")
            print(f"peaking{n}_db = {peaking[n]:.3f}")
        cold = colds.get(n)
        if cold:
            print(f"cold_start{n}_us = {cold.time * 1e6:.3f}")
            print(f"cold_settled{n} = {int(cold.settled)}")
            if cold.settled:
                print(f"final_phase{n}_ps = {cold.final * 1e12:.2f}")
            else:
                print(f"# cold start at N = {n} not settled by the end of its run: {cold.why}")
            print(f"cold_band{n} = {cold.band}")
            if n == REF_LOSS_RATIO:
                if cold.ref_loss is None:
                    print(f"# reference loss at N = {n}: no figure, {cold.ref_loss_why}")
                else:
                    print(f"ref_loss_ns = {cold.ref_loss * 1e9:.1f}")
                print(f"ref_loss_vctrl_min_v = {cold.ref_loss_vctrl:.4f}")
        if agreement.get(n) is not None:
            print(f"model_tf_error{n}_pct = {agreement[n]:.2f}")
    if len(bandwidths) == len(RATIOS):
        print(f"bw_min_mhz = {min(bandwidths.values()) / 1e6:.3f}")
        print(f"bw_max_mhz = {max(bandwidths.values()) / 1e6:.3f}")
        print(f"peaking_db = {max(peaking.values()):.3f}")
    if all(colds.get(n) for n in RATIOS):
        print(f"cold_start_us = {max(colds[n].time for n in RATIOS) * 1e6:.3f}")
    if len(holds) == len(RATIOS):
        print(f"hold_pct = {worst_hold_pct(holds):.3f}")
    if tracked:
        print(f"track_codes = {tracked[1]:.0f}")
        print(f"track_step_ps = {tracked[0] * 1e12:.2f}")
    if all(agreement.get(n) is not None for n in RATIOS):
        print(f"model_tf_error_pct = {max(agreement.values()):.2f}")
    if noisy:
        ring, budget = noisy
        print(f"ring_l1mhz_dbc = {ring.l1mhz_dbc:.2f}")
        print(f"# jitter: {noise_note()}")
        for name, share in budget.shares:
            print(f"jitter_{name}_ps = {share:.3f}")
        print(f"jitter_rms_ps = {budget.total_ps:.3f}")


def noise_note():
    from . import noise
    return noise.ESTIMATE_NOTE


def print_blocks(corner):
    if not corner.r:
        return
    print(f"vmid_v = {corner.vmid:.4f}")
    print(f"vhi_v = {corner.vhi:.4f}")
    print(f"vlo_v = {corner.vlo:.4f}")
    print(f"r_kohm = {corner.r / 1e3:.3f}")
    print(f"c1_pf = {corner.c1 * 1e12:.3f}")
    print(f"c2_pf = {corner.c2 * 1e12:.4f}")
    print(f"trim_tau_us = {corner.trim_tau * 1e6:.3f}")
    for n, ratio in corner.ratios.items():
        print(f"band{n} = {ratio.band}")
        print(f"band_misfit{n}_pct = {ratio.band_misfit_pct:.3f}")
    # the loop's figures, in the band that the cold start keeps
    for n, ratio in corner.kept.items():
        print(f"loop_band{n} = {ratio.band}")
        print(f"vlock{n}_v = {ratio.vlock:.4f}")
        print(f"kvco{n}_mhz_per_v = {ratio.kvco_local / 1e6:.2f}")
        print(f"lock_band_misfit{n}_pct = {ratio.lock_band_misfit_pct:.3f}")
        print(f"trim_lsb{n}_pct = {ratio.trim_lsb * 100:.4f}")
        print(f"reach{n}_low_mhz = {ratio.reach[0] / 1e6:.2f}")
        print(f"reach{n}_high_mhz = {ratio.reach[1] / 1e6:.2f}")
        print(f"hold{n}_pct = {hold_margin_pct(ratio.target, ratio.reach):.3f}")
        print(f"iup{n}_ua = {ratio.iup * 1e6:.3f}")
        print(f"idn{n}_ua = {ratio.idn * 1e6:.3f}")
        print(f"kpd{n} = {ratio.kpd:.3f}")
        print(f"treset{n}_ps = {ratio.treset * 1e12:.1f}")


if __name__ == "__main__":
    sys.exit(main(forced_bench if sys.argv[1:] == ["forced"] else model_bench))

"""The behavioural loop deck with the corner's fitted parameters."""

import re

from .sim import BANDS, BenchError

MAX_STEP = 25e-12


def behavioural_deck(run, corner, n, title, tstop, logic=None, drift=None, initial=None, band_table=True, step=MAX_STEP,
                     ratio=None):
    """The behavioural loop with this corner's parameters at N, fitted in the nearest band unless ratio is given.

    logic replaces the fixed settings (band in the fitted band, mid trim code, pump on, no preset).
    initial maps nodes to starting voltages in place of the phase-step start.
    """
    ratio = ratio or corner.ratios[n]
    text = (run.root / "model" / "loop_behavioural.sp").read_text()
    factors = [ratio.bands[band] / ratio.bands[ratio.band] for band in BANDS] if band_table else [1.0] * len(BANDS)
    table = ", ".join(f"{band}, {factor:.6f}" for band, factor in zip(BANDS, factors))
    params = {"vdd": run.vdd, "n": n, "f0": ratio.f0, "kvco": ratio.kvco, "kvco2": ratio.kvco2, "vmid": corner.vmid,
              "vhi": corner.vhi, "vlo": corner.vlo, "iup": ratio.iup, "idn": ratio.idn, "kpd": ratio.kpd,
              "treset": ratio.treset, "trim_lsb": ratio.trim_lsb, "trim_tau": corner.trim_tau}
    replacements = [(r"^\.lib .*$", ""), (r"^\.option scale=1u$", ""), (r"^\.include \.\./spice/lpf\.spice$", ""),
                    (r"^pre_osdi ring\.osdi$", f"pre_osdi {run.root / 'build' / 'model' / 'ring.osdi'}"),
                    (r"^bband band_factor 0 .*$", f"bband band_factor 0 v = pwl(v(band), {table})"),
                    (r"^tran 25p \$tstop 0 25p$", f"tran {step:.3e} {tstop:.6e} 0 {step:.3e}")]
    replacements += [(rf"^\.param {name} = .*$", f".param {name} = {value:.8g}") for name, value in params.items()]
    replacements.append((r"^vband band 0 .*$", f"vband band 0 {ratio.band}"))
    if drift is not None:
        replacements.append((r"^vdrift drift 0 .*$", f"vdrift drift 0 {drift}"))
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, flags=re.M)
        if count != 1:
            raise BenchError(f"the behavioural deck has {count} lines for {pattern}, one expected")
    if logic is not None:
        text, count = re.subn(r"^\* logic: fixed settings\n.*?^\* end of logic\n", logic.replace("\\", "\\\\"), text, flags=re.M | re.S)
        if count != 1:
            raise BenchError("the behavioural deck has no fixed logic section")
    if initial is not None:
        start = " ".join(f"v({node})={value:.6g}" for node, value in initial.items())
        text, count = re.subn(r"^\.ic v\(vctrl\)=.*$", f".ic {start}", text, flags=re.M)
        if count != 1:
            raise BenchError("the behavioural deck has no .ic line for vctrl")
    lines = text.split("\n")
    return run.preamble(title) + "\n".join(lines[1:])


def osdi_ready(run):
    osdi = run.root / "build" / "model" / "ring.osdi"
    source = run.root / "model" / "ring.va"
    if not osdi.is_file() or osdi.stat().st_mtime < source.stat().st_mtime:
        raise BenchError(f"{osdi} is missing or older than {source}: run make model-osdi first")

"""The loop's parameters as the blocks give them at one corner."""

from dataclasses import dataclass, field

import numpy as np

from .sim import F_REF
from .transfer import Loop


@dataclass
class Ratio:
    """What the blocks give at one N."""
    n: int
    bands: dict = field(default_factory=dict)   # band -> Hz at vmid
    band: int = 0
    curve: dict = field(default_factory=dict)   # vctrl -> Hz in the lock band
    f0: float = 0.0
    kvco: float = 0.0
    kvco2: float = 0.0
    band_misfit_pct: float = 0.0
    lock_band_misfit_pct: float = 0.0
    vlock: float = 0.0
    kvco_local: float = 0.0
    trim_lsb: float = 0.0
    reach: tuple = ()   # lowest and highest Hz of the band over VCTRL_RANGE and trim 0 to TRIM_TOP
    iup: float = 0.0
    idn: float = 0.0
    kpd: float = 0.0
    treset: float = 0.0

    @property
    def target(self):
        return self.n * F_REF

    @property
    def icp(self):
        return 0.5 * (self.iup + self.idn)

    def frequency(self, vctrl, vmid):
        x = np.asarray(vctrl) - vmid
        return self.f0 + self.kvco * x + self.kvco2 * x * x


@dataclass
class Corner:
    """What the blocks give at the corner, for every N."""
    vmid: float
    vhi: float
    vlo: float
    r: float = 0.0
    c1: float = 0.0
    c2: float = 0.0
    trim_tau: float = 0.0
    ratios: dict = field(default_factory=dict)   # N -> fit in the band nearest N x 50 MHz, for the ctrl decks
    kept: dict = field(default_factory=dict)     # N -> fit in the band that the cold start keeps

    def loop(self, n):
        ratio = self.kept[n]
        return Loop(n=n, icp=ratio.icp, kpd=ratio.kpd, r=self.r, c1=self.c1, c2=self.c2, kvco=ratio.kvco_local)

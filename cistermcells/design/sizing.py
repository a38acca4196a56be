import math
from dataclasses import dataclass

CLOCK = 54e6


@dataclass(frozen=True)
class Capacitors:
    c1: float
    c2: float
    c3: float
    cq: float
    ch: float | None = None    # holding capacitor, GOC structure only

    def scaled(self, factor):
        return Capacitors(*(None if value is None else value * factor for value in self.values()))

    def values(self):
        return (self.c1, self.c2, self.c3, self.cq, self.ch)


# standard ratios of the source termination
STANDARD = Capacitors(c1=3.7037038, c2=5.8046478, c3=1.8518519, cq=1.8518519)


def _check_gain(gain):
    if not gain > 2:
        raise ValueError(f"gain: {gain} is not a finite amplifier gain above 2")


def pog_conventional(standard, gain):
    _check_gain(gain)
    s = standard
    c2 = s.c2 / (1 + 1 / gain)
    c3 = (s.c3 - (s.c1 + s.cq) / gain) / (1 + 1 / gain)
    return Capacitors(c1=s.c1, c2=c2, c3=c3, cq=s.cq)


def pog_goc(standard, gain):
    _check_gain(gain)
    s = standard
    c2 = s.c2 / (1 + 1 / gain) - (s.c1 + s.c3 + s.cq) / gain / (1 + 1 / gain) ** 2
    c3 = (s.c3 * (1 + 2 / gain) - (s.c1 + s.cq) / gain**2) / (1 + 1 / gain) ** 2
    return Capacitors(c1=s.c1, c2=c2, c3=c3, cq=s.cq, ch=c2)


def gain_frequency(standard=STANDARD, clock=CLOCK):
    return clock / (2 * math.pi) * math.acos(standard.c2 / (standard.c2 + standard.c3))


def phase_frequency(standard=STANDARD, clock=CLOCK):
    s = standard
    loop = 2 * s.c2 * (s.c2 + s.c3)
    return clock / (2 * math.pi) * math.acos(loop / (s.c3**2 + loop))


def quantize(capacitors, units_per_cq=16):
    """Whole units of Cq/units_per_cq for each capacitor."""
    if not (isinstance(units_per_cq, int) and units_per_cq > 0):
        raise ValueError(f"units_per_cq: {units_per_cq!r} is not a positive whole number")
    unit = capacitors.cq / units_per_cq
    return Capacitors(*(None if value is None else round(value / unit) for value in capacitors.values()))

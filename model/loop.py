"""Charge-pump loop analysis"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, minimize_scalar

REFERENCE_HZ = 250e6
# Loop filter of circuits/lpf.sp at the typical corner: R in series with C1, and C2 shunt
FILTER_R = 8.5e3
FILTER_C1 = 32e-12
FILTER_C2 = 2.4e-12


@dataclass(frozen=True)
class Loop:
    """Charge-pump PLL with R in series with C1 and C2 shunt.

    Units are SI, with Kvco in Hz/V. The detector delay is exact, as
    exp(-s delay), in every frequency sweep here, and a Pade form is used
    only by the state-space model from transfer_function().
    """

    icp: float
    kvco: float
    ratio: float
    r: float
    c1: float
    c2: float = 0.0
    delay: float = 0.0

    def __post_init__(self):
        for name in ("icp", "kvco", "ratio", "r", "c1"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"loop parameter {name} must be a positive number, got {value!r}")
        for name in ("c2", "delay"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ValueError(f"loop parameter {name} must be zero or positive, got {value!r}")

    def scaled(self, **factors):
        return replace(self, **{name: getattr(self, name) * factor for name, factor in factors.items()})

    # textbook second-order figures, C2 left out
    @property
    def omega_n(self):
        # Icp Kv / (2 pi N C1) with Kv = 2 pi Kvco
        return math.sqrt(self.icp * self.kvco / (self.ratio * self.c1))

    @property
    def natural_frequency(self):
        return self.omega_n / (2 * math.pi)

    @property
    def damping(self):
        return self.r * self.c1 * self.omega_n / 2

    @property
    def zero(self):
        return 1 / (2 * math.pi * self.r * self.c1)

    @property
    def third_pole(self):
        if self.c2 == 0:
            return math.inf
        return (self.c1 + self.c2) / (2 * math.pi * self.r * self.c1 * self.c2)

    # sweep with exact delay
    def impedance(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        ctotal = self.c1 + self.c2
        series_time = self.r * self.c1 * self.c2 / ctotal
        return (1 + s * self.r * self.c1) / (s * ctotal * (1 + s * series_time))

    def open_loop(self, f):
        # Icp/2pi A/rad times Z(s) times 2pi Kvco/s over N
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return self.icp * self.kvco * self.impedance(f) / (self.ratio * s) * np.exp(-s * self.delay)

    def closed_loop(self, f):
        """Output over N times the reference, so unity at DC."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def transfer_function(self, pade_order=4):
        # import here, because python-control takes seconds to load
        import control

        ctotal = self.c1 + self.c2
        series_time = self.r * self.c1 * self.c2 / ctotal
        filter_tf = control.tf([self.r * self.c1, 1], [ctotal * series_time, ctotal, 0])
        vco_tf = control.tf([self.kvco], [self.ratio, 0])
        loop_tf = self.icp * filter_tf * vco_tf
        if self.delay > 0:
            num, den = control.pade(self.delay, pade_order)
            loop_tf = loop_tf * control.tf(num, den)
        return loop_tf

    # crossover and phase margin
    def crossover(self):
        magnitude = lambda f: abs(self.open_loop(f)) - 1
        return brentq(magnitude, 1e2, 1e11, xtol=1e-3, rtol=1e-12)

    def phase_margin(self):
        omega = 2 * math.pi * self.crossover()
        lead = math.atan(omega / (2 * math.pi * self.zero))
        lag = 0.0 if math.isinf(self.third_pole) else math.atan(omega / (2 * math.pi * self.third_pole))
        return math.degrees(lead - lag - omega * self.delay)

    # closed-loop peaking and bandwidth
    def _peak(self):
        grid = np.logspace(math.log10(self.natural_frequency) - 3, math.log10(self.natural_frequency) + 2.5, 4000)
        magnitude = np.abs(self.closed_loop(grid))
        index = int(np.argmax(magnitude))
        if index in (0, len(grid) - 1):
            return grid[index], magnitude[index]
        result = minimize_scalar(lambda logf: -abs(self.closed_loop(10 ** logf)),
                                 bounds=(math.log10(grid[index - 1]), math.log10(grid[index + 1])),
                                 method="bounded", options={"xatol": 1e-9})
        return 10 ** result.x, -result.fun

    def peaking_db(self):
        return max(0.0, 20 * math.log10(self._peak()[1]))

    def peak_frequency(self):
        return self._peak()[0]

    def bandwidth(self):
        start = self._peak()[0]
        level = 1 / math.sqrt(2)
        excess = lambda f: abs(self.closed_loop(f)) - level
        upper = start
        while excess(upper) > 0:
            upper *= 1.25
            if upper > 1e12:
                raise ValueError("closed loop never falls 3 dB")
        return brentq(excess, upper / 1.25 if upper > start else start, upper, xtol=1e-3, rtol=1e-12)

    def summary(self):
        return {
            "fn_hz": self.natural_frequency,
            "damping": self.damping,
            "bandwidth_hz": self.bandwidth(),
            "peaking_db": self.peaking_db(),
            "phase_margin_deg": self.phase_margin(),
            "crossover_hz": self.crossover(),
            "zero_hz": self.zero,
            "third_pole_hz": self.third_pole,
        }


def nominal_loop(**changes):
    values = dict(icp=27.5e-6, kvco=1.35e9, ratio=12.0, r=FILTER_R, c1=FILTER_C1, c2=FILTER_C2,
                  delay=0.5 / REFERENCE_HZ)
    values.update(changes)
    return Loop(**values)

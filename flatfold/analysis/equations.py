from __future__ import annotations

import math
from dataclasses import dataclass

K_BOLTZMANN = 1.380649e-23  # J/K


class AnalysisError(ValueError):
    """An input to the hand analysis that is missing, not positive or out of range."""


def positive(**values) -> None:
    for name, v in values.items():
        if v is None or isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise AnalysisError(f"{name} must be a positive number, got {v!r}")


# DC GAIN, EQS. (3) TO (5)

def a0_required(bits: int, span: float, peak: float, beta: float = 1.0) -> float:
    """Least A0 for which peak / (1 + A0 beta) stays below half an LSB of span."""
    positive(bits=bits, span=span, peak=peak, beta=beta)
    half_lsb = span / 2 ** (bits + 1)
    return (peak / half_lsb - 1) / beta


def db(x: float) -> float:
    positive(x=x)
    return 20 * math.log10(x)


# SETTLING, EQS. (6) TO (9)

def gbw(dv: float, beta: float, t: float) -> float:
    """Eq. (8) with tau from Eqs. (6) and (7): the GBW that settles to a relative error dv within t."""
    positive(dv=dv, beta=beta, t=t)
    if dv >= 1:
        raise AnalysisError(f"dv must be below 1, got {dv!r}")
    return math.log(1 / dv) / (2 * math.pi * beta * t)


@dataclass(frozen=True)
class Split:
    name: str
    t: float          # s
    half_lsb: str
    dv: float
    gbw: float        # Hz


def splits(rate: float, bits: int, beta: float = 1.0) -> list[Split]:
    """Every time split that the reference states, with half an LSB as 2^-N and as 2^-(N+1)."""
    positive(rate=rate, bits=bits, beta=beta)
    period = 1 / rate
    times = [("T/6", period / 6), ("two thirds of the half period", period / 3), ("the half period", period / 2)]
    rows = []
    for name, t in times:
        for n in (bits, bits + 1):
            rows.append(Split(name, t, f"2^-{n}", 2.0 ** -n, gbw(2.0 ** -n, beta, t)))
    return rows


def nearest(rows: list[Split], target: float) -> tuple[Split, float]:
    """The split nearest a stated GBW and its relative distance."""
    if not rows:
        raise AnalysisError("no splits to compare")
    positive(target=target)
    best = min(rows, key=lambda r: abs(r.gbw - target))
    return best, (best.gbw - target) / target


# SLEWING AND LINEAR SETTLING

@dataclass(frozen=True)
class Settling:
    ugf: float        # Hz, in the hold configuration
    slew: float       # s
    linear: float     # s
    rate: float       # V/s per output

    @property
    def total(self) -> float:
        return self.slew + self.linear


def settling(ugf: float, beta: float, gm_id: float, step: float, tolerance: float,
             decay: float | None = None) -> Settling:
    """Slewing then single-pole settling of a differential step, on one half of the circuit.

    The pair steers its whole tail while the error at its input exceeds Id/gm, so each output slews at
    Id/C = 2 pi ugf / (gm/Id) until it is (Id/gm) / beta from its final value, then settles with
    tau = 1 / (2 pi beta ugf) to tolerance times the step. A booster whose loop decays slower than beta ugf
    (decay, Hz, from booster_decay) sets tau instead, since its doublet then settles last.
    """
    positive(ugf=ugf, beta=beta, gm_id=gm_id, step=step, tolerance=tolerance)
    if decay is not None:
        positive(decay=decay)
    if beta > 1:
        raise AnalysisError(f"beta must not exceed 1, got {beta!r}")
    half, error = step / 2, tolerance * step / 2
    rate = 2 * math.pi * ugf / gm_id
    start = min(half, 1 / (gm_id * beta))
    slew = (half - start) / rate
    linear = max(0.0, math.log(start / error)) / (2 * math.pi * min(beta * ugf, decay or math.inf))
    return Settling(ugf, slew, linear, rate)


def booster_decay(ugf: float, pole: float) -> float:
    """The slower decay rate (Hz) of a booster's loop closed around its cascode, one pole at its unity-gain
    frequency and one at `pole` (Hz): the real part of s^2 + p s + w_b p = 0."""
    positive(ugf=ugf, pole=pole)
    if pole < 4 * ugf:
        return pole / 2
    return pole / 2 - math.sqrt(pole ** 2 / 4 - ugf * pole)


def ugf_for(time: float, beta: float, gm_id: float, step: float, tolerance: float) -> float:
    """The hold-configuration ugf whose slewing plus linear settling takes `time`."""
    positive(time=time)
    # Both parts scale as 1/ugf.
    return settling(1.0, beta, gm_id, step, tolerance).total / time


# NOISE

def quantization_noise(bits: int, span: float) -> float:
    positive(bits=bits, span=span)
    return span / 2 ** bits / math.sqrt(12)


def ktc(c: float, temp_c: float) -> float:
    """Differential sampled noise 2kT/Cs, V rms."""
    positive(c=c)
    return math.sqrt(2 * K_BOLTZMANN * (temp_c + 273.15) / c)


def hold_noise(c_out: float, beta: float, gamma: float, excess: float, temp_c: float) -> float:
    """Differential output noise in hold, V rms: 2kT gamma excess / (beta C_out).

    The input-referred density 2 x 4kT gamma excess / gm, over the closed loop's noise bandwidth
    (pi/2) beta gm / (2 pi C_out), divided by beta squared.
    """
    positive(c_out=c_out, beta=beta, gamma=gamma, excess=excess)
    return math.sqrt(2 * K_BOLTZMANN * (temp_c + 273.15) * gamma * excess / (beta * c_out))


def cs_for(budget: float, hold: float, temp_c: float) -> float:
    """The least Cs whose 2kT/Cs fits beside the hold noise within a total noise budget."""
    positive(budget=budget, hold=hold)
    room = budget ** 2 - hold ** 2
    if room <= 0:
        raise AnalysisError(f"hold noise {hold * 1e6:.1f} uV leaves no room in {budget * 1e6:.1f} uV")
    return 2 * K_BOLTZMANN * (temp_c + 273.15) / room


# EQ. (10)

@dataclass(frozen=True)
class Window:
    low: float        # w_booster / (beta w_u), must be >= 1
    high: float       # w_p2 / w_booster, must be >= 1

    @property
    def inside(self) -> bool:
        return self.low >= 1 and self.high >= 1


def window(w_u: float, beta: float, w_booster: float, w_p2: float) -> Window:
    """Eq. (10): beta w_u < w_booster < w_p2, as the two margins that the window rows print."""
    positive(w_u=w_u, beta=beta, w_booster=w_booster, w_p2=w_p2)
    if beta > 1:
        raise AnalysisError(f"beta must not exceed 1, got {beta!r}")
    return Window(low=w_booster / (beta * w_u), high=w_p2 / w_booster)

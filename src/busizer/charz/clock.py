"""The four-phase trapezoidal power clock every characterisation run uses.

Each power-clock phase is one trapezoid per period: evaluate (ramp up),
hold (flat at VDD), recover (ramp down), wait (flat at 0). Neighbouring
phases are 90 degrees apart, i.e. shifted by a quarter period.

Choice: every interval is one ramp long (hold = wait = ramp), so the
period is T = 4 * ramp. This is the only choice with equal intervals for
which a quarter-period shift puts stage n+1's evaluate exactly on stage n's
hold and stage n+1's hold on stage n's recover: the driving rails are flat
while the next stage evaluates, and the next stage has latched before they
fall. A longer hold (e.g. T = 4 * (ramp + hold) with hold = ramp) would make
the 90-degree shift land the next evaluate ramp partly on the driver's
ramp, or force hold != wait; it adds nothing to the ramp-rate dependence
that is being measured.

The three fixed ramps span 10x in half-decade steps: 1, 3.16, 10 ns
(T = 4, 12.65, 40 ns; 250, 79, 25 MHz).
"""
from __future__ import annotations

from dataclasses import dataclass

from ..corners import CORNERS, PVT, VDD, Corner, pvt  # noqa: F401  (the corners live on the ground floor)

RAMPS: tuple[float, ...] = (1e-9, 10 ** -8.5, 1e-8)   # 1 ns, 3.162 ns, 10 ns
# The library is specified (Liberty, datasheets) for ramps of 3.16 ns and
# slower: at 1 ns the rail left near |Vtp| by the previous reset fights the
# next evaluate in the deep trees (see README, "Power clock").
SPECIFIED_RAMPS: tuple[float, ...] = RAMPS[1:]

PHASES = ("evaluate", "hold", "recover", "wait")


@dataclass(frozen=True)
class FourPhaseClock:
    ramp: float

    @property
    def hold(self) -> float:
        return self.ramp

    @property
    def wait(self) -> float:
        return self.ramp

    @property
    def period(self) -> float:
        return 4 * self.ramp

    def shift(self, phase: int) -> float:
        """Delay of power-clock phase `phase` (0..3) behind phase 0."""
        return phase * self.period / 4

    def trapezoid(self, start: float, vdd: float = VDD) -> list[tuple[float, float]]:
        """(t, v) corners of one trapezoid whose evaluate ramp starts at `start`."""
        r = self.ramp
        return [(start, 0.0), (start + r, vdd), (start + 2 * r, vdd), (start + 3 * r, 0.0)]


def pwl(points, vdd: float = VDD) -> str:
    """ngspice PWL text from (t, v) points (times strictly increasing)."""
    pts = [(0.0, 0.0)]
    for t, v in points:
        if t <= pts[-1][0] + 1e-16:
            if abs(v - pts[-1][1]) > 1e-12:
                raise ValueError(f"PWL step at t={t}")
            continue
        pts.append((t, v))
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"

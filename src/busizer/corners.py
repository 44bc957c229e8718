"""The PVT corners the library is characterised and shipped at, named as
the kit names its Liberty files. On the ground floor beside rules.py: the
benches (charz), the sign-off simulations (signoff.spice) and the views all
read them from here."""
from __future__ import annotations

from dataclasses import dataclass

VDD = 1.8   # the typical corner's supply; every run takes its corner's (pvt())


@dataclass(frozen=True)
class Corner:
    """A PVT corner: the model section of the kit's combined SPICE library,
    the temperature and the supply (VPWR and the power clock's amplitude)."""

    key: str          # short name used inside busizer: tt, ss, ff
    model: str        # section of libs.tech/combined/sky130.lib.spice
    temp_c: float
    vdd: float

    @property
    def tag(self) -> str:
        """Named as the kit names its Liberty files: tt_025C_1v80, ff_n40C_1v95."""
        t = f"n{-self.temp_c:02.0f}" if self.temp_c < 0 else f"{self.temp_c:03.0f}"
        return f"{self.model}_{t}C_{self.vdd:.2f}".replace(".", "v")


# The corners a team signs off with sky130_fd_sc_hd, with the kit's names.
PVT: dict[str, Corner] = {c.key: c for c in (
    Corner("tt", "tt", 25.0, 1.80),
    Corner("ss", "ss", 100.0, 1.60),
    Corner("ff", "ff", -40.0, 1.95),
)}
CORNERS = tuple(PVT)


def pvt(corner: str) -> Corner:
    if corner not in PVT:
        raise ValueError(f"corner {corner!r}: choose one of {', '.join(PVT)}")
    return PVT[corner]

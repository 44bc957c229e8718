"""busizer: adiabatic (PFAL) standard cells for SkyWater SKY130."""

__version__ = "0.1.0"

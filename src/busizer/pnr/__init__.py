"""Place and route of busizer cells in OpenROAD, and block sign-off."""
from .flow import BlockResult, run_block  # noqa: F401

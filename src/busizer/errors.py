"""The one error type the CLI turns into a single stderr line and exit status 2."""


class BusizerError(Exception):
    """A user-facing error: the message names what is wrong and what to do."""

"""Typed errors of the characterizer."""
from .. import SelWeaveError


class CharError(SelWeaveError):
    """Characterization could not run, or a measurement is not trustworthy."""

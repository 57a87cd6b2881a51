"""Errors of the routed-block flow."""
from .. import SelWeaveError


class FlowError(SelWeaveError):
    """The block could not be generated, run through OpenROAD-flow-scripts, or checked
    (a tool is missing, a stage failed, a report is absent or unreadable)."""

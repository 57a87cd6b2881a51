"""The row's vertical plan, derived from the template's measured row facts and rules.

N diffusion sits above the substrate-tie strip, P diffusion below the well-tie strip;
between them the channel carries three tracks (lo, mid, hi) for poly contacts,
Metal1 wires and Metal2 bridges. All values in dbu.
"""
from dataclasses import dataclass

from .. import tech as techmod
from ..cells.model import DescriptionError


@dataclass(frozen=True)
class Frame:
    nbot: int
    ntop: int
    pbot: int
    ptop: int
    lo: int
    mid: int
    hi: int

    def track(self, name: str) -> int:
        return {"lo": self.lo, "mid": self.mid, "hi": self.hi}[name]

    def row(self, row: str):
        return (self.nbot, self.ntop) if row == "n" else (self.pbot, self.ptop)


def _limits(t):
    """Lowest N-diffusion bottom and highest P-diffusion top the row allows."""
    vss_tap_top, vdd_tap_bot = t.row("vss_tap_activ")[1], t.row("vdd_tap_activ")[0]
    vss_rail_top, vdd_rail_bot = t.row("vss_rail_y")[1], t.row("vdd_rail_y")[0]
    gate_reach = t.rule("Gat.d") + t.rule("Gat.c")          # poly end cap clear of the tie
    pad_reach = t.rule("M1.b") - t.rule("Cnt.c") + t.rule("M1.c1")  # contact M1 clear of the rail
    nbot = max(vss_tap_top + t.rule("Act.b"), t.row("psd_tap")[1] + t.rule("pSD.d"),
               t.row("psd_tap")[1] + t.rule("pSD.j"),      # NFET gate clear of the tie's pSD
               vss_tap_top + gate_reach, vss_rail_top + pad_reach)
    ptop = min(vdd_tap_bot - t.rule("Act.b"), t.row("psd_pmos")[1] - t.rule("pSD.c"),
               t.row("psd_pmos")[1] - t.rule("pSD.i"),     # PFET gate enclosed by pSD
               vdd_tap_bot - gate_reach, vdd_rail_bot - pad_reach)
    ntop_max = min(t.row("nwell")[0] - t.rule("NW.d"), t.row("psd_pmos")[0] - t.rule("pSD.d"))
    pbot_min = max(t.row("nwell")[0] + t.rule("NW.c"), t.row("psd_pmos")[0] + t.rule("pSD.c"))
    return nbot, ptop, ntop_max, pbot_min


def channel_offset(t):
    """Distance from a diffusion edge to the nearest track centre: a poly contact must
    clear the Activ (Cnt.e), a track wire must clear the contact's Metal1 (M1.b)."""
    return max(t.rule("Cnt.e") + t.rule("Cnt.a") // 2,
               -t.rule("Cnt.c") + t.rule("M1.c1") + t.rule("M1.b") + t.rule("M1.a") // 2)


def min_channel(t):
    """lo..hi must hold a poly contact, a poly jog at mid and a poly contact (Gat.b twice)."""
    pad = t.rule("Cnt.a") + 2 * t.rule("Cnt.d")
    return 2 * (pad // 2 + t.rule("Gat.b") + t.rule("Gat.a") // 2)


def make(wn_um: float, wp_um: float, t=None) -> Frame:
    t = t or techmod.load()
    nbot, ptop, _, _ = _limits(t)
    ntop, pbot = nbot + t.to_dbu(wn_um), ptop - t.to_dbu(wp_um)
    off = channel_offset(t)
    lo, hi = ntop + off, pbot - off
    g = t.to_dbu(t.data["grid"])
    mid = (lo + hi) // 2 // g * g
    return Frame(nbot, ntop, pbot, ptop, lo, mid, hi)


def check_fit(cell: str, wn_um: float, wp_um: float):
    """Raise DescriptionError if the transistor widths do not fit the 3.78 um row."""
    t = techmod.load()
    nbot, ptop, ntop_max, pbot_min = _limits(t)
    f = make(wn_um, wp_um, t)
    um = lambda v: v / t.dbu
    if f.ntop > ntop_max or f.pbot < pbot_min or f.hi - f.lo < min_channel(t):
        room = um(ptop - nbot - 2 * channel_offset(t) - min_channel(t))
        raise DescriptionError(
            f"{cell}: wn={wn_um:.2f} um + wp={wp_um:.2f} um does not fit the row "
            f"(room for {room:.2f} um of N+P width per gate; a larger drive needs fingers)")
    return f

"""Typed access to the ONE row template measured from the kit (sg13g2_row.yaml).

Inside the library everything is integer database units; microns only at the edges.
"""
import functools
import os
from dataclasses import dataclass

import yaml

TEMPLATE = os.path.join(os.path.dirname(__file__), "sg13g2_row.yaml")


@dataclass(frozen=True)
class Tech:
    data: dict

    @property
    def dbu(self) -> int:
        return self.data["dbu_per_um"]

    def to_dbu(self, um: float) -> int:
        return int(round(um * self.dbu))

    def snap_up(self, dbu: int) -> int:
        """Round a length up to the manufacturing grid."""
        g = self.to_dbu(self.data["grid"])
        return -(-dbu // g) * g

    def rule(self, name: str) -> int:
        """A design rule in dbu, by the manual's name (e.g. 'M1.b')."""
        return self.to_dbu(self.data["rules"][name]["value"])

    def rule_um(self, name: str) -> float:
        return self.data["rules"][name]["value"]

    def layer(self, name: str, purpose: str = "drawing") -> tuple:
        return tuple(self.data["layers"][name][purpose])

    def row(self, key: str):
        """A row fact in dbu (lists stay lists)."""
        v = self.data["row"][key]
        return [self.to_dbu(x) for x in v] if isinstance(v, list) else self.to_dbu(v)

    @property
    def site_width(self) -> int:
        return self.to_dbu(self.data["site"]["width"])

    @property
    def row_height(self) -> int:
        return self.to_dbu(self.data["site"]["height"])

    @property
    def site_name(self) -> str:
        return self.data["site"]["name"]


@functools.lru_cache(maxsize=None)
def load(path: str = TEMPLATE) -> Tech:
    with open(path) as f:
        return Tech(yaml.safe_load(f))

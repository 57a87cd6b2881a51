"""Measure the kit's row facts and write sel-weave's ONE row template.

Reads (never copies) from $PDK_ROOT/ihp-sg13g2:
  - libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef      grid, Metal1/Metal2 track pitch
  - libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef   site size
  - libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds   rails, tap strips, NWell/pSD edges
  - libs.tech/klayout/tech/sg13g2.lyp                 GDS layer numbers by kit layer name
  - libs.tech/klayout/tech/drc/rule_decks/*.json      rule values, named as in the manual

The GDS facts are taken as the value shared by every CORE cell in the kit, so a
one-off cell cannot skew the template.  Usage:
    python scripts/extract_row_template.py OUT.yaml
"""
import collections
import os
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as kdb
import yaml

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELL = os.path.join(KIT, "libs.ref", "sg13g2_stdcell")
DRC_DIR = os.path.join(KIT, "libs.tech", "klayout", "tech", "drc")

LAYER_NAMES = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell", "pSD",
               "prBoundary"]
PURPOSES = ["drawing", "pin", "text", "boundary"]

# Rules the compactor uses, by the manual's name (JSON uses '_' for '.'); LU.a and LU.b, the
# longest reach among the rules on the layers our cells draw, set the gap between layouts in
# the library's one DRC run (verify.library).
RULES = ["Act.a", "Act.b", "Act.c", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
         "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "M1.a", "M1.b", "M1.c",
         "M1.c1", "M1.d", "V1.a", "V1.b", "V1.c", "V1.c1", "Mn.a", "Mn.b", "Mn.c", "Mn.d",
         "M2.c1", "NW.c", "NW.d", "NW.e", "pSD.c", "pSD.d", "pSD.i", "pSD.j", "LU.a", "LU.b"]


def read_layers():
    root = ET.parse(os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")).getroot()
    found = {}
    for props in root.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "." not in name:
            continue
        layer, purpose = name.split(".", 1)
        m = re.match(r"(\d+)/(\d+)", source)
        if layer in LAYER_NAMES and purpose in PURPOSES and m:
            found.setdefault(layer, {})[purpose] = [int(m.group(1)), int(m.group(2))]
    missing = [n for n in LAYER_NAMES if n not in found]
    if missing:
        raise SystemExit(f"layers not in sg13g2.lyp: {missing}")
    return {k: found[k] for k in LAYER_NAMES}


def read_rules():
    import json
    with open(os.path.join(DRC_DIR, "rule_decks", "sg13g2_tech_default.json")) as f:
        values = json.load(f)["drc_rules"]
    # The rule's own description, where a deck states it, keeps the name honest.
    text = ""
    for dirpath, _, files in os.walk(DRC_DIR):
        for fn in files:
            if fn.endswith(".drc"):
                with open(os.path.join(dirpath, fn), errors="replace") as f:
                    text += f.read()
    rules = {}
    for name in RULES:
        key = name.replace(".", "_")
        m = re.search(r"output\(\s*['\"]" + re.escape(name) + r"['\"]\s*,\s*['\"]([^'\"]+)", text)
        desc = m.group(1) if m else ""
        if key in values:
            value = values[key]
        else:  # rules of the maximal deck state their value in the description only
            v = re.search(r"=\s*([\d.]+)\s*$", desc)
            if not v:
                raise SystemExit(f"rule {name} is neither in the kit's rule table nor stated in its deck")
            value = float(v.group(1))
        desc = re.sub(r"^[\d.]+\s*", "", desc).replace(name, "").strip(" :")
        desc = re.sub(r"#\{[^}]*\}", "", desc)
        desc = re.sub(r"[\s:=]*(\(?[µμ]m²?\)?\.?)?[\s:=]*$", "", desc)
        rules[name] = {"value": value, "desc": desc}
    return rules


def read_lef_facts():
    with open(os.path.join(STDCELL, "lef", "sg13g2_tech.lef")) as f:
        tech = f.read()
    with open(os.path.join(STDCELL, "lef", "sg13g2_stdcell.lef")) as f:
        cells = f.read()
    grid = float(re.search(r"MANUFACTURINGGRID\s+([\d.]+)", tech).group(1))
    dbu = int(re.search(r"DATABASE MICRONS\s+(\d+)", tech).group(1))
    site = re.search(r"SITE\s+(\S+)\s+(.*?)END\s+\1", cells, re.S)
    w, h = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", site.group(2)).groups()
    tracks = {}
    for layer in ("Metal1", "Metal2"):
        body = re.search(r"LAYER\s+" + layer + r"\s+(.*?)END\s+" + layer, tech, re.S).group(1)
        tracks[layer] = {
            "direction": re.search(r"DIRECTION\s+(\w+)", body).group(1).lower(),
            "pitch": float(re.search(r"PITCH\s+([\d.]+)", body).group(1)),
            "offset": float(re.search(r"OFFSET\s+([\d.]+)", body).group(1)),
            "width": float(re.search(r"WIDTH\s+([\d.]+)", body).group(1)),
        }
    return {"grid": grid, "dbu": dbu, "site": {"name": site.group(1), "width": float(w),
                                                "height": float(h)}, "tracks": tracks}


def mode(values):
    """The value most kit cells share (ties broken by the smaller value)."""
    counts = collections.Counter(values)
    best = max(counts.values())
    return min(v for v, c in counts.items() if c == best)


def read_gds_facts(layers, height_um):
    ly = kdb.Layout()
    ly.read(os.path.join(STDCELL, "gds", "sg13g2_stdcell.gds"))
    um = ly.dbu
    li = {n: ly.layer(*layers[n]["drawing"]) for n in ("Activ", "Cont", "Metal1", "NWell", "pSD")}
    top_y = round(height_um / um)
    facts = collections.defaultdict(list)
    for cell in ly.each_cell():
        if not cell.name.startswith("sg13g2_") or cell.is_empty():
            continue
        bnd = cell.bbox_per_layer(ly.layer(*layers["prBoundary"]["boundary"]))
        if bnd.empty() or bnd.height() != top_y:
            continue
        width = bnd.width()

        def boxes(name):
            return [b for b in kdb.Region(cell.begin_shapes_rec(li[name])).merged().each()]

        for poly in kdb.Region(cell.begin_shapes_rec(li["Metal1"])).merged().each():
            bb = poly.bbox()
            if bb.left > 0 or bb.right < width:
                continue
            # A rail merges with the straps that join it; its own edge is the
            # horizontal edge nearest to the rail's centre line.
            for centre, key in ((0, "vss_rail"), (top_y, "vdd_rail")):
                if not bb.bottom < centre < bb.top:
                    continue
                ys = [e.p1.y for e in poly.each_edge() if e.p1.y == e.p2.y]
                below = max(y for y in ys if y < centre)
                above = min(y for y in ys if y > centre)
                facts[key].append((below * um, above * um))
        for b in boxes("Activ"):
            bb = b.bbox()
            if bb.bottom < 0 < bb.top:
                facts["vss_tap"].append((bb.bottom * um, bb.top * um, bb.left * um, (bb.right - width) * um))
            if bb.bottom < top_y < bb.top:
                facts["vdd_tap"].append((bb.bottom * um, bb.top * um, bb.left * um, (bb.right - width) * um))
        for b in boxes("NWell"):
            bb = b.bbox()
            facts["nwell"].append((bb.bottom * um, bb.top * um, bb.left * um, (bb.right - width) * um))
        for b in boxes("pSD"):
            bb = b.bbox()
            key = "psd_tap" if bb.bottom < 0 < bb.top else "psd_pmos"
            facts[key].append((bb.bottom * um, bb.top * um, bb.left * um, (bb.right - width) * um))
        for s in cell.shapes(li["Cont"]).each():
            c = s.bbox().center()
            if c.y == 0:
                facts["tap_cont_x"].append(c.x * um)
        facts["cells"].append(cell.name)
    r = lambda t: [round(v, 3) for v in t]
    tap_pitch_hits = collections.Counter(round(x % 0.48, 3) for x in facts["tap_cont_x"])
    return {
        "measured_cells": len(facts["cells"]),
        "vss_rail": r(mode(facts["vss_rail"])),
        "vdd_rail": r(mode(facts["vdd_rail"])),
        "vss_tap_activ": r(mode(facts["vss_tap"])),
        "vdd_tap_activ": r(mode(facts["vdd_tap"])),
        "tap_cont_offset": tap_pitch_hits.most_common(1)[0][0],
        "nwell": r(mode(facts["nwell"])),
        "psd_tap": r(mode(facts["psd_tap"])),
        "psd_pmos": r(mode(facts["psd_pmos"])),
    }


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    layers = read_layers()
    lef = read_lef_facts()
    gds = read_gds_facts(layers, lef["site"]["height"])
    template = {
        "source": "measured from the IHP SG13G2 kit by scripts/extract_row_template.py",
        "grid": lef["grid"],
        "dbu_per_um": lef["dbu"],
        "site": lef["site"],
        "tracks": lef["tracks"],
        "layers": layers,
        "row": {
            "measured_kit_cells": gds["measured_cells"],
            "vss_rail_y": gds["vss_rail"],          # Metal1 [bottom, top]
            "vdd_rail_y": gds["vdd_rail"],
            # [bottom, top, left overhang, right overhang] relative to the cell edges
            "vss_tap_activ": gds["vss_tap_activ"],  # substrate tie, under pSD
            "vdd_tap_activ": gds["vdd_tap_activ"],  # well tie, in NWell, no pSD
            "tap_cont_offset_x": gds["tap_cont_offset"],  # contact centre modulo the site
            "nwell": gds["nwell"],
            "psd_tap": gds["psd_tap"],
            "psd_pmos": gds["psd_pmos"],
        },
        "rules": read_rules(),
    }
    out = sys.argv[1]
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write("# Generated by scripts/extract_row_template.py from the kit; do not edit.\n")
        yaml.safe_dump(template, f, sort_keys=False, default_flow_style=None, width=100)
    os.replace(tmp, out)


if __name__ == "__main__":
    main()

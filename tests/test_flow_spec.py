"""The routed block's constraints and ORFS configuration come from flow/spec.yaml alone.

The generated files are READ BACK (Tcl words and Make assignments parsed here, independently
of the writer) and every value is compared with the spec: the design SDC, the 6_final.sdc
that ORFS wrote at the end of the flow, the config.mk, the router's own command line, and the
corner -> RC corner -> rules -> SPEF chain down to what each STA log read. Generation alone
(SDC and config.mk written into tmp, also from a spec with every value changed) needs no
flow run; the rest uses the session's sign-off block (build/signoff/flow).
"""
import json
import re
from pathlib import Path

import pytest
import yaml

from sel_weave.flow import orfs
from sel_weave.flow import spec as specmod
from sel_weave.flow.block import make_block

SPEC = specmod.load()
WRITE_SDC_STEP = 1e-4       # OpenSTA's write_sdc (ORFS 6_final.sdc) writes 4 decimals


# ----------------------------------------------------------------------------- Tcl / SDC
def tcl_words(line: str):
    """Words of one Tcl command: {..} and [..] kept whole (nesting counted), "..." joined."""
    words, cur, depth, quoted = [], "", 0, False
    for ch in line:
        if ch in "{[" and not quoted:
            depth += 1
        elif ch in "}]" and not quoted:
            depth -= 1
        elif ch == '"' and depth == 0:
            quoted = not quoted
        if ch.isspace() and depth == 0 and not quoted:
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    assert depth == 0 and not quoted, f"unbalanced Tcl: {line!r}"
    return words + ([cur] if cur else [])


def sdc_commands(text: str):
    text = re.sub(r"\\\n", " ", text)
    return [tcl_words(ln) for ln in text.splitlines() if ln.strip() and not ln.lstrip().startswith("#")]


# Options that take a value, per command; every other option is a flag.
VALUE_OPTIONS = {
    "create_clock": {"-name", "-period", "-waveform"},
    "set_input_delay": {"-clock", "-reference_pin"},
    "set_output_delay": {"-clock", "-reference_pin"},
    "set_driving_cell": {"-lib_cell", "-library", "-pin", "-from_pin", "-input_transition_rise",
                         "-input_transition_fall"},
    "set_load": {"-subtract_pin_load"},
}


def split_command(words):
    name, opts, flags, args = words[0], {}, set(), []
    takes = VALUE_OPTIONS.get(name, set())
    i = 1
    while i < len(words):
        w = words[i]
        if re.fullmatch(r"-[a-z_]+", w):
            if w in takes:
                opts[w] = words[i + 1]
                i += 1
            else:
                flags.add(w)
        else:
            args.append(w)
        i += 1
    return name, opts, flags, args


def unbrace(word: str) -> str:
    return word[1:-1] if word.startswith("{") and word.endswith("}") else word


def objects(word: str, ports):
    """The names an SDC object argument stands for: ports, clocks or the design."""
    assert word.startswith("[") and word.endswith("]"), word
    cmd = tcl_words(word[1:-1])
    if cmd[0] in ("get_ports", "get_clocks"):
        return {n for w in cmd[1:] for n in unbrace(w).split()}
    if cmd == ["all_inputs", "-no_clocks"]:
        return set(ports["in"]) - ports["clocks"]
    if cmd == ["all_outputs"]:
        return set(ports["out"])
    if cmd == ["current_design"]:
        return {"<design>"}
    raise AssertionError(f"object {word} not understood")


def read_sdc(text: str, ports_in, ports_out):
    """The constraints of an SDC as plain data, objects resolved to port names."""
    ports = {"in": ports_in, "out": ports_out, "clocks": set()}
    c = {"clocks": {}, "propagated": set(), "input_delay": {}, "output_delay": {},
         "driving_cell": {}, "load": {}, "derate": {}, "limits": {}, "other": []}
    for words in sdc_commands(text):
        name, opts, flags, args = split_command(words)
        if name == "current_design":
            c["design"] = args[0]
        elif name == "create_clock":
            c["clocks"][opts["-name"]] = (float(opts["-period"]), objects(args[0], ports))
            ports["clocks"] |= objects(args[0], ports)
        elif name == "set_propagated_clock":
            c["propagated"] |= objects(args[0], ports)
        elif name in ("set_input_delay", "set_output_delay"):
            clock = opts["-clock"]
            clock = objects(clock, ports).pop() if clock.startswith("[") else clock
            for p in objects(args[1], ports):
                c[name[4:]].setdefault(p, []).append((float(args[0]), clock))
        elif name == "set_driving_cell":
            for p in objects(args[0], ports):
                c["driving_cell"][p] = (opts["-lib_cell"], unbrace(opts.get("-pin", "")))
        elif name == "set_load":
            for p in objects(args[1], ports):
                c["load"][p] = float(args[0])
        elif name == "set_timing_derate":
            for key in derate_keys(flags):
                c["derate"][key] = float(args[0])
        elif name in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            for o in objects(args[1], ports):
                c["limits"][(name, o)] = float(args[0])
        else:
            c["other"].append(words)
    return c


def derate_keys(flags):
    """(early/late, delay kind, path kind, rise/fall) that one set_timing_derate covers."""
    def pick(options, default):
        chosen = {o[1:] for o in flags if o in options}
        return chosen or default
    when = pick({"-early", "-late"}, {"early", "late"})
    kinds = pick({"-cell_delay", "-net_delay", "-cell_check"}, {"cell_delay", "net_delay"})
    paths = pick({"-data", "-clock"}, {"data", "clock"})
    edges = pick({"-rise", "-fall"}, {"rise", "fall"})
    return {(w, k, p, e) for w in when for k in kinds for p in paths for e in edges}


def verilog_ports(path: Path):
    """Input and output port bits of a structural Verilog module."""
    bits = {"input": [], "output": []}
    for d, msb, lsb, name in re.findall(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;",
                                        path.read_text(), re.M):
        if msb:
            lo, hi = sorted((int(msb), int(lsb)))
            bits[d] += [f"{name}[{i}]" for i in range(lo, hi + 1)]
        else:
            bits[d].append(name)
    return bits["input"], bits["output"]


def block_ports(b):
    expand = lambda ps: [n if w == 1 else f"{n}[{i}]" for n, w in ps for i in range(w)]  # noqa: E731
    return expand(b.ports_in), expand(b.ports_out)


# ----------------------------------------------------------------------------- checks
def close(value, want, step):
    """`step` 0: exactly; else within half of the writer's last digit."""
    return value == want if step == 0 else abs(value - want) <= step / 2 + 1e-12


def assert_sdc_is_spec(c, spec, top, ports_in, ports_out, step):
    assert c["design"] == top
    assert set(c["clocks"]) == {spec.clock_name}
    period, clock_ports = c["clocks"][spec.clock_name]
    assert close(period, spec.period_ns, step), (period, spec.period_ns)
    assert clock_ports == {spec.clock_port}
    data_in = set(ports_in) - {spec.clock_port}
    assert set(c["input_delay"]) == data_in, set(c["input_delay"]) ^ data_in
    assert set(c["output_delay"]) == set(ports_out), set(c["output_delay"]) ^ set(ports_out)
    for kind, want in (("input_delay", spec.input_delay_ns), ("output_delay", spec.output_delay_ns)):
        for port, delays in c[kind].items():
            assert len(delays) == 1, (kind, port, delays)
            value, clock = delays[0]
            assert clock == spec.clock_name and close(value, want, step), (kind, port, delays, want)
    assert set(c["driving_cell"]) == data_in
    assert set(c["driving_cell"].values()) == {(spec.driving_cell, spec.driving_pin)}
    assert set(c["load"]) == set(ports_out)
    assert all(close(v, spec.output_load_pf, step) for v in c["load"].values()), c["load"]
    want_derate = {k: spec.derate_early if k[0] == "early" else spec.derate_late
                   for k in derate_keys(set())}
    assert set(c["derate"]) == set(want_derate), set(c["derate"]) ^ set(want_derate)
    assert all(close(c["derate"][k], v, step) for k, v in want_derate.items()), c["derate"]
    want_limits = {("set_max_transition", "<design>"): spec.max_transition_ns,
                   ("set_max_capacitance", "<design>"): spec.max_capacitance_pf,
                   ("set_max_fanout", "<design>"): spec.max_fanout}
    assert set(c["limits"]) == set(want_limits), c["limits"]
    assert all(close(c["limits"][k], v, step) for k, v in want_limits.items()), c["limits"]


def read_config(text: str):
    """`export NAME = value` assignments of a config.mk (no Make functions expected)."""
    out = {}
    for ln in text.splitlines():
        m = re.match(r"^\s*export\s+(\w+)\s*=\s*(.*?)\s*$", ln)
        if m:
            assert m.group(1) not in out, f"{m.group(1)} assigned twice"
            out[m.group(1)] = m.group(2)
    return out


def assert_config_is_spec(cfg, spec):
    assert tuple(map(float, cfg["DIE_AREA"].split())) == spec.die_um
    assert tuple(map(float, cfg["CORE_AREA"].split())) == spec.core_um
    assert float(cfg["PLACE_DENSITY"]) == spec.place_density
    assert tuple(cfg["FILL_CELLS"].split()) == spec.fill_cells
    assert float(cfg["TNS_END_PERCENT"]) == spec.tns_end_percent
    assert int(cfg["OR_SEED"]) == spec.or_seed
    assert int(cfg["DETAILED_ROUTE_END_ITERATION"]) == spec.route_end_iteration
    for name in specmod.ORFS_CORNERS:
        want = str(spec.corners[name].our_liberty) if name in spec.corners else ""
        assert cfg[f"ADDITIONAL_{name.upper()}_LIBS"] == want, name


# ----------------------------------------------------------------------------- generation
def changed_spec(tmp_path) -> specmod.Spec:
    """flow/spec.yaml with every number changed (and the corners' RC pairing crossed)."""
    data = yaml.safe_load(specmod.SPEC_FILE.read_text())
    data["clock"].update(period_ns=7.25, name="other_clock")
    data["io"].update(input_delay_ns=1.3, output_delay_ns=1.7, output_load_pf=0.023,
                      driving_cell={"cell": "sg13g2_buf_2", "pin": "X"})
    data["derate"] = {"early": 0.91, "late": 1.07}
    data["limits"] = {"max_transition_ns": 0.8, "max_capacitance_pf": 0.15, "max_fanout": 7}
    data["floorplan"].update(die_um=[0, 0, 160, 170], core_um=[20, 25, 140, 145], place_density=0.41,
                             fill_cells=["sg13g2_fill_2", "sg13g2_fill_1"])
    data["orfs"] = {"tns_end_percent": 90, "or_seed": 7, "detailed_route_end_iteration": 9}
    rcs = [c["rc"] for c in data["corners"].values()]
    for c, rc in zip(data["corners"].values(), reversed(rcs)):
        c["rc"] = rc
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return specmod.load(path)


@pytest.mark.parametrize("which", ["committed", "changed"])
def test_sdc_written_from_spec(tmp_path, which):
    spec = SPEC if which == "committed" else changed_spec(tmp_path)
    b = make_block()
    sdc = tmp_path / "block.sdc"
    sdc.write_text(specmod.write_sdc(spec, b.top))
    c = read_sdc(sdc.read_text(), *block_ports(b))
    assert_sdc_is_spec(c, spec, b.top, *block_ports(b), step=0)
    assert c["other"] == [] and c["propagated"] == set()


@pytest.mark.parametrize("which", ["committed", "changed"])
def test_config_written_from_spec(tmp_path, which):
    spec = SPEC if which == "committed" else changed_spec(tmp_path)
    fields = set(re.findall(r"@([A-Z_]+)@", (orfs.FLOW_SRC / "config.mk.in").read_text()))
    others = {f: f"<{f}>" for f in fields - set(specmod.config_values(spec))}
    cfg = tmp_path / "config.mk"
    cfg.write_text(orfs.config_text(spec, others))
    assert "@" not in cfg.read_text()
    assert_config_is_spec(read_config(cfg.read_text()), spec)


def test_changed_spec_differs_everywhere(tmp_path):
    """The changed spec of the generation tests moves every value (else they prove nothing)."""
    new = changed_spec(tmp_path)
    for f in specmod.Spec.__dataclass_fields__:
        if f not in ("path", "clock_port", "corners", "rc_rules", "driving_pin"):
            assert getattr(new, f) != getattr(SPEC, f), f
    assert all(new.corners[n].rc != c.rc for n, c in SPEC.corners.items())


def test_period_is_the_only_change_of_a_cut_sdc():
    b = make_block()
    ports = block_ports(b)
    base = read_sdc(specmod.write_sdc(SPEC, b.top), *ports)
    cut = read_sdc(specmod.write_sdc(SPEC, b.top, SPEC.period_ns - 1.234), *ports)
    assert cut["clocks"][SPEC.clock_name][0] == SPEC.period_ns - 1.234
    cut["clocks"] = base["clocks"]
    assert cut == base


def test_every_rc_corner_has_kit_rules_and_every_corner_an_rc():
    for name, corner in SPEC.corners.items():
        assert corner.rc in SPEC.rc_rules, name
        assert corner.our_liberty.is_file(), corner.our_liberty
    for rc in SPEC.rc_rules:
        text = SPEC.rules_file(rc).read_text()
        assert text.startswith("Extraction Rules for OpenRCX"), rc
    # distinct corners read distinct rules
    assert len({SPEC.rc_rules[c.rc] for c in SPEC.corners.values()}) == len(SPEC.corners)


# ----------------------------------------------------------------------------- the flow's files
@pytest.fixture(scope="module")
def block(signoff):
    assert not signoff.block_error, signoff.block_error
    return signoff.block


@pytest.fixture(scope="module")
def ports(block):
    return verilog_ports(Path(block.paths["verilog"]))


def test_design_sdc_is_spec(block, ports):
    c = read_sdc(Path(block.paths["sdc"]).read_text(), *ports)
    assert_sdc_is_spec(c, SPEC, block.top, *ports, step=0)


def test_orfs_final_sdc_is_spec(block, ports):
    """What ORFS wrote after the flow (write_sdc): the same constraints, clocks propagated."""
    c = read_sdc((Path(block.paths["results"]) / "6_final.sdc").read_text(), *ports)
    assert_sdc_is_spec(c, SPEC, block.top, *ports, step=WRITE_SDC_STEP)
    assert c["propagated"] == {SPEC.clock_name}
    assert c["other"] == [], c["other"]


def test_config_is_spec(block):
    cfg = read_config(Path(block.paths["config"]).read_text())
    assert_config_is_spec(cfg, SPEC)
    assert cfg["SDC_FILE"] == block.paths["sdc"]


def test_router_ran_with_spec_seed_and_iteration_limit(block):
    """The detailed router's own command line in the ORFS route log."""
    log = (Path(block.paths["logs"]) / "5_2_route.log").read_text()
    cmds = [ln.split() for ln in log.splitlines() if ln.startswith("detailed_route ")]
    assert len(cmds) == 1, cmds
    words = cmds[0]
    opt = {w: words[i + 1] for i, w in enumerate(words[:-1]) if w.startswith("-")}
    assert int(opt["-or_seed"]) == SPEC.or_seed
    assert int(opt["-droute_end_iter"]) == SPEC.route_end_iteration
    iterations = re.findall(r"Start (\d+)\w\w (?:optimization|guides tiles) iteration", log)
    assert iterations and int(iterations[-1]) < SPEC.route_end_iteration, iterations


def test_floorplan_is_spec(block):
    assert tuple(block.die_um) == SPEC.die_um
    die = SPEC.die_um
    metrics = json.loads((Path(block.paths["logs"]) / "6_report.json").read_text())
    assert metrics["finish__design__die__area"] == pytest.approx((die[2] - die[0]) * (die[3] - die[1]),
                                                                 abs=1e-6)


def spef_total_cap(path: Path) -> float:
    return sum(float(m) for m in re.findall(r"^\*D_NET \S+ (\S+)", path.read_text(), re.M))


@pytest.mark.parametrize("corner", list(SPEC.corners))
def test_sta_read_the_spef_of_its_paired_rc_corner(block, corner):
    rc = SPEC.corners[corner].rc
    rules = SPEC.rules_file(rc)
    assert block.sta_rc[corner] == rc
    assert block.rc_rules[rc] == str(rules)
    spef = Path(block.rc_spef[rc])
    rcx_log = (spef.parent / f"{rc}.log").read_text()
    assert f"Reading extraction model file {rules} " in rcx_log       # OpenRCX's own message
    assert f"SW_RCX {rc} {rules} {spef}" in rcx_log.splitlines()
    sta_log = Path(block.paths[f"sta_{corner}"]).read_text()
    read = re.findall(r"^SW_SPEF read (\S+)$", sta_log, re.M)
    assert read == [str(spef)], read
    assert block.sta_spef[corner] == str(spef)
    # and the Liberty of that corner: the library our instances were linked to
    lib = re.search(r"^\s*library\s*\(\s*\"?(\w+)", SPEC.corners[corner].our_liberty.read_text(), re.M)
    assert {i["library"] for i in block.sta_ours[corner].values()} == {lib.group(1)}


def test_rc_corners_give_different_parasitics(block):
    """One SPEF per RC corner, each with its own rules: the totals differ (max above nom)."""
    caps = {rc: spef_total_cap(Path(p)) for rc, p in block.rc_spef.items()}
    assert set(caps) == set(SPEC.rc_rules)
    assert len(set(caps.values())) == len(caps), caps
    if {"nom", "max"} <= set(caps):
        assert caps["max"] > caps["nom"], caps

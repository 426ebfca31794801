"""`hapgem paths`: whole timed paths, OpenSTA with the written library against ngspice.

A path is a structural Verilog netlist of kit cells (tests/cases/path_<kit>*.v) with its constraints
in Tcl beside it (same name, .tcl): OpenSTA reads both as they are (hapgem/checks/templates/path_timing.tcl.j2)
and reports the arrival time at the end port for a rising and a falling start port. The same netlist
is simulated in ngspice from the kit's own cell netlists (hapgem/sim/decks/path_tran.sp.j2): the same
instances and fan-out loads, the tied ports at the rails set_case_analysis names, the start port
driven by a linear ramp of the set_input_transition, the set_load capacitor on the end port.
Bound (issue 3): the arrival times differ by at most 10%, worst over the paths and both edges.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from hapgem import HapgemError, PACKAGE_DIR
from hapgem.characterize import pipeline as ch
from hapgem.checks import flows
from hapgem.kit.kit import load_corner, liberty_view, load_kit
from hapgem.liberty import read as lr
from hapgem.liberty.write import atomic_write, library_name
from hapgem.sim import spice

CASES = PACKAGE_DIR.parent / "tests" / "cases"
BOUND = 0.10


@dataclass
class Netlist:
    top: str
    inputs: list
    outputs: list
    instances: list   # [(instance, cell, {pin: net})]


def read_verilog(path: Path) -> Netlist:
    """A flat structural netlist: one module, port and wire declarations, named-port instances."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    m = re.search(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise HapgemError(f"{path}: no module ... endmodule")
    top, body = m.group(1), m.group(3)
    inputs, outputs, instances = [], [], []
    for stmt in (s.strip() for s in body.split(";")):
        if not stmt:
            continue
        decl = re.fullmatch(r"(input|output|wire)\s+(.+)", stmt, re.S)
        if decl:
            names = [n.strip() for n in decl.group(2).split(",")]
            {"input": inputs, "output": outputs, "wire": []}[decl.group(1)].extend(names)
            continue
        inst = re.fullmatch(r"(\w+)\s+(\w+)\s*\((.*)\)", stmt, re.S)
        if not inst:
            raise HapgemError(f"{path}: cannot read statement '{' '.join(stmt.split())}'")
        conns = dict(re.findall(r"\.(\w+)\s*\(\s*(\w*)\s*\)", inst.group(3)))
        instances.append((inst.group(2), inst.group(1), conns))
    return Netlist(top, inputs, outputs, instances)


@dataclass
class Constraints:
    ties: dict            # port -> 0/1
    input_transition: dict  # port -> time units
    load: dict            # port -> capacitance units


_TIMING_ONLY = ("create_clock", "set_input_delay", "set_output_delay")


def read_constraints(path: Path) -> Constraints:
    """The lines of a path's Tcl that shape the stimulus; the timing-only ones are left to OpenSTA."""
    ties, tran, load = {}, {}, {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line or line.startswith(_TIMING_ONLY):
            continue
        m = re.fullmatch(r"(set_case_analysis|set_input_transition|set_load)\s+(\S+)\s+\[get_ports\s+(\w+)\]", line)
        if not m:
            raise HapgemError(f"{path}:{n}: hapgem paths cannot mirror '{line}' in ngspice")
        cmd, value, port = m.groups()
        {"set_case_analysis": ties, "set_input_transition": tran, "set_load": load}[cmd][port] = float(value)
    return Constraints({p: int(v) for p, v in ties.items()}, tran, load)


def path_cases(kit: str) -> list[tuple[Path, Path]]:
    """Every path of a kit in tests/cases: *path_<kit>*.v with its .tcl (ci_path_* is the CI one)."""
    found = sorted(CASES.glob(f"*path_{kit}*.v"))
    if not found:
        raise HapgemError(f"no path netlists tests/cases/*path_{kit}*.v")
    return [(v, v.with_suffix(".tcl")) for v in found]


def path_nets(kit, net: Netlist, start: str, end: str) -> list[str]:
    """Nets driven on the way from start to end (reachable from start, reaching end), in order."""
    edges = []   # (input net, output net) through each instance
    for _, cell, conns in net.instances:
        sub = kit.subckt(cell)
        for i in sub.inputs:
            for o in sub.outputs:
                if conns.get(i) and conns.get(o):
                    edges.append((conns[i], conns[o]))
    forward, frontier = [start], [start]
    while frontier:
        frontier = [b for a, b in edges if a in frontier and b not in forward]
        forward += frontier
    backward, frontier = {end}, {end}
    while frontier:
        frontier = {a for a, b in edges if b in frontier} - backward
        backward |= frontier
    on_path = [n for n in forward[1:] if n in backward]
    if end not in on_path:
        raise HapgemError(f"{net.top}: no path of instances from {start} to {end}")
    return on_path


def _ends(net: Netlist, cons: Constraints) -> tuple[str, str]:
    starts = [p for p in net.inputs if p not in cons.ties]
    if len(starts) != 1 or len(net.outputs) != 1:
        raise HapgemError(f"{net.top}: a path has one untied input and one output "
                          f"(untied inputs {starts}, outputs {net.outputs})")
    return starts[0], net.outputs[0]


# --- OpenSTA ------------------------------------------------------------------------------------------

_STAGE = re.compile(r"^\s*(?:[-\d.]+\s+)*?([-\d.]+)\s+([-\d.]+)\s+([v^])\s+(\S+)\s+\((\S+)\)\s*$")


def sta_arrivals(libs, verilog: Path, tcl: Path, top: str, start: str, end: str,
                 workdir: Path | None = None) -> dict:
    """{edge of the start port: {'arrival': time units, 'stages': {pin: arrival}}}."""
    log = flows.run_script("sta", "path_timing.tcl.j2", f"sta path timing of {top}", workdir,
                            liberty_paths=[Path(l).resolve() for l in libs], netlist=Path(verilog).resolve(),
                            top=top, constraints=Path(tcl).resolve(), start=start, end=end)
    problems = flows.count_problems(log)
    if problems:
        raise HapgemError(f"sta path timing of {top}: {problems[0]}")
    out = {}
    for edge, part in re.findall(r"^HAPGEM (rise|fall)\n(.*?)(?=^HAPGEM |\Z)", log, re.S | re.M):
        m = re.search(r"^\s*([-\d.]+)\s+data arrival time", part, re.M)
        if not m:
            raise HapgemError(f"sta path timing of {top}: no arrival time for a {edge} at {start}")
        stages = {}
        for line in part.splitlines():
            s = _STAGE.match(line)
            if s and "/" in s.group(4):
                stages[s.group(4)] = float(s.group(2))
        if "data arrival time" in part and "No paths found" not in part:
            out[edge] = {"arrival": float(m.group(1)), "stages": stages}
    if set(out) != {"rise", "fall"}:
        raise HapgemError(f"sta path timing of {top}: expected a rise and a fall path, got {sorted(out)}")
    return out


# --- ngspice ------------------------------------------------------------------------------------------

def path_deck(setup, net: Netlist, cons: Constraints, start: str, end: str) -> tuple[spice.Deck, list, dict]:
    """The deck, the nets the instances drive, and when the start port crosses its threshold."""
    kit, corner, c, v = setup.kit, setup.corner, setup.conv, setup.vdd
    if c.output_threshold_pct_rise != c.output_threshold_pct_fall:
        raise HapgemError("paths: the end port is measured at one threshold; the library's rise and fall differ")
    subckts, instances = {}, []
    for inst, cell, conns in net.instances:
        sub = kit.subckt(cell)
        subckts.setdefault(cell, sub.text)
        nets = []
        for p in sub.pins:
            if p in kit.pg_pins:
                nets.append(p)
            elif p in conns and conns[p]:
                nets.append(conns[p])
            elif p in sub.outputs:
                nets.append(f"{inst}_{p}_open")
            else:
                raise HapgemError(f"{net.top}: input {inst}.{p} is not connected")
        instances.append((inst, nets, cell))
    slew = cons.input_transition.get(start)
    if slew is None:
        raise HapgemError(f"{net.top}: no set_input_transition on {start}")
    r_rise, r_fall = setup.ramp(slew, "rise"), setup.ramp(slew, "fall")
    settle = max(setup.settle, 5e-9)
    t1 = 50e-12
    t2 = t1 + r_rise + settle
    tstop = t2 + r_fall + settle
    vth = c.output_threshold_pct_rise / 100 * v
    driven = path_nets(kit, net, start, end)
    points, t_in = [], {}
    for w, (edge, ws, we) in enumerate((("rise", t1, t2), ("fall", t2, tstop)), 1):
        vin = getattr(c, f"input_threshold_pct_{edge}") / 100 * v
        t_in[edge] = ws + (r_rise if edge == "rise" else r_fall) * vin / v
        meas, names = [], []
        meas.append(f"d_{w} trig v({start}) val={vin:.6g} {edge}=1 td={ws:.9g} "
                    f"targ v({end}) val={vth:.6g} cross=1 td={ws:.9g}")
        names.append(f"d_{w}")
        for n in driven:   # every net on the path: when it crosses, where it ends
            meas.append(f"x_{n}_{w} when v({n})={vth:.6g} cross=1 td={ws:.9g}")
            meas.append(f"v_{n}_{w} find v({n}) at={we - 1e-12:.9g}")
            names += [f"x_{n}_{w}", f"v_{n}_{w}"]
        points.append({"id": edge, "meas": meas, "names": [x.lower() for x in names]})
    load = cons.load.get(end, 0.0) * c.cap
    deck = spice.render(kit, corner, net.top, "path", "path_tran.sp.j2", title=f"path {net.top}",
                        subckts=list(subckts.values()),
                        supplies=[(p, kit.pg_voltage(p, corner)) for p in kit.pg_pins],
                        ties=[(p, v * b) for p, b in cons.ties.items()], start=start, end=end,
                        t1=t1, t2=t2, ramp_rise=r_rise, ramp_fall=r_fall, vdd=v,
                        instances=instances, load=f"{load:.6g}", points=points,
                        tstep=max(min(r_rise, r_fall) / 50, 0.2e-12), tstop=tstop,
                        tmax=setup.tmax(min(r_rise, r_fall)))
    return deck, driven, t_in


def spice_arrivals(setup, net: Netlist, cons: Constraints, start: str, end: str, use_cache: bool) -> dict:
    """{edge of the start port: {'arrival': time units, 'nets': {net: crossing after the input}}}."""
    c, v = setup.conv, setup.vdd
    deck, driven, t_in = path_deck(setup, net, cons, start, end)
    run = spice.run(deck, use_cache)
    out = {}
    for w, edge in ((1, "rise"), (2, "fall")):
        res = run.points[edge]
        for n in driven:
            vf = res[f"v_{n}_{w}".lower()]
            if min(abs(vf), abs(vf - v)) > 0.02 * v:
                raise HapgemError(f"path {net.top}: net {n} ends at {vf:.4g} V, not at a rail, after the "
                                  f"{edge} of {start} (deck {deck.path})")
        # Crossing times after the start port's own threshold crossing, in library time units.
        out[edge] = {"arrival": res[f"d_{w}"] / c.time, "deck": deck.path,
                     "nets": {n: (res[f"x_{n}_{w}".lower()] - t_in[edge]) / c.time for n in driven}}
    return out


# --- the command ----------------------------------------------------------------------------------------

def check_paths(kit_name: str, corner_name: str, libs, use_cache: bool = True, workdir: Path | None = None,
                cases=None):
    """One row per path and start edge: STA and ngspice arrival and their relative difference."""
    kit = load_kit(kit_name, view=liberty_view(libs[0]))
    corner = load_corner(kit, corner_name)
    rows = []
    for verilog, tcl in cases or path_cases(kit.name):
        net = read_verilog(verilog)
        cons = read_constraints(tcl)
        start, end = _ends(net, cons)
        cells = sorted({c for _, c, _ in net.instances})
        shipped = lr.read_library(kit.shipped_liberty(corner), sorted(set(cells) | {kit.reference_inverter}))
        setup, ratio, _ = ch.condition_setup(kit, corner, shipped, 1, use_cache)
        sta = sta_arrivals(libs, verilog, tcl, net.top, start, end,
                           None if workdir is None else Path(workdir) / net.top)
        sim = spice_arrivals(setup, net, cons, start, end, use_cache)
        out_pin = {conns[o]: f"{inst}/{o}" for inst, cell, conns in net.instances
                   for o in kit.subckt(cell).outputs if conns.get(o)}
        for edge in ("rise", "fall"):
            s, m = sta[edge]["arrival"], sim[edge]["arrival"]
            stages = []
            for n, t in sim[edge]["nets"].items():
                pin = out_pin.get(n)
                if pin in sta[edge]["stages"]:
                    stages.append((pin, sta[edge]["stages"][pin], t))
            rows.append({"kit": kit.name, "path": net.top, "stages": len(stages), "edge": edge,
                         "sta": s, "ngspice": m, "error": (s - m) / m, "stage_detail": stages,
                         "instances": len(net.instances), "deck": str(sim[edge]["deck"])})
    return rows


def default_libs(kit_name: str, corner_name: str, out: Path = Path("build/lib")) -> list[Path]:
    kit = load_kit(kit_name)
    path = Path(out) / f"{library_name(kit, load_corner(kit, corner_name))}.lib"
    if not path.is_file():
        raise HapgemError(f"no merged library {path}; run `hapgem merge {out} --kit {kit_name} --corner {corner_name}`")
    return [path]


def markdown(rows) -> str:
    lines = ["| kit | path | cells on path (+ loads) | start edge | OpenSTA arrival (ns) | ngspice arrival (ns) | error |",
             "|---|---|---:|---|---:|---:|---:|"]
    for r in rows:
        lines.append(f"| {r['kit']} | {r['path']} | {r['stages']} ({r['instances'] - r['stages']}) | {r['edge']} | "
                     f"{r['sta']:.4f} | {r['ngspice']:.4f} | {100 * r['error']:+.1f}% |")
    lines += ["", "Per stage (arrival at each stage's output, OpenSTA / ngspice, ns):", ""]
    for r in rows:
        lines.append(f"- {r['path']} {r['edge']}: " + ", ".join(
            f"{pin} {a:.4f}/{b:.4f}" for pin, a, b in r["stage_detail"]))
    return "\n".join(lines) + "\n"


def run(args) -> None:
    rows = []
    for kit in args.kits:
        libs = args.liberty if args.liberty and len(args.kits) == 1 else default_libs(kit, args.corner, args.lib_dir)
        rows += check_paths(kit, args.corner, libs, not args.no_cache, Path(args.out))
    for r in rows:
        print(f"{r['kit']:7s} {r['path']:14s} {r['edge']:4s} OpenSTA {r['sta']:.4f} ns  ngspice "
              f"{r['ngspice']:.4f} ns  error {100 * r['error']:+.1f}%")
    worst = max(abs(r["error"]) for r in rows)
    print(f"{'ok' if worst <= BOUND else 'FAIL'}: worst path arrival error {100 * worst:.1f}% (bound {100 * BOUND:.0f}%)")
    if args.report:
        atomic_write(Path(args.report), markdown(rows))
    if worst > BOUND:
        raise HapgemError(f"path arrival error {100 * worst:.1f}% over the {100 * BOUND:.0f}% bound")


def register(sub):
    p = sub.add_parser("paths", help="whole timed paths: OpenSTA with the written library against ngspice")
    p.add_argument("--kits", nargs="+", default=["sky130", "sg13g2"], choices=["sky130", "sg13g2"])
    p.add_argument("--corner", default="signoff-check")
    p.add_argument("--liberty", nargs="+", help="Liberty files to time with (one kit only); "
                                                "default: the merged library in --lib-dir")
    p.add_argument("--lib-dir", type=Path, default=Path("build/lib"))
    p.add_argument("--out", default="build/paths", help="where the sta scripts and logs go")
    p.add_argument("--report", help="markdown table to write")
    p.add_argument("--no-cache", action="store_true")
    p.set_defaults(func=run)

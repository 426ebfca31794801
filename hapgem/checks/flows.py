"""Thin runners for the external tools (OpenSTA `sta`, `yosys`), shared by the whole project.

Each runner renders a script from hapgem/checks/templates/*.j2, runs the tool in batch and
returns its log or the numbers parsed from it. A tool that fails (missing,
non-zero exit, timeout, or output we cannot parse) raises HapgemError with one line.
"""
import json
import os
import re
import shutil
import subprocess
import tempfile
from collections.abc import Iterable
from pathlib import Path

import jinja2

from hapgem import HapgemError

TEMPLATE_DIR = Path(__file__).resolve().parent / "templates"
DEFAULT_TIMEOUT_S = 900

# A warning or error line of sta ("Warning: ...", "Error: ...") or yosys ("Warning: ...", "ERROR: ...").
_PROBLEM_RE = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)


def _tcl_word(value) -> str:
    # Braces make a Tcl word literal: no $, [ ] or space substitution inside.
    text = str(value)
    if "{" in text or "}" in text:
        raise HapgemError(f"path not usable in a Tcl script: {text}")
    return "{" + text + "}"


def _ys_word(value) -> str:
    text = str(value)
    if '"' in text:
        raise HapgemError(f"path not usable in a yosys script: {text}")
    return f'"{text}"' if re.search(r"\s", text) else text


_ENV = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)
_ENV.filters["tcl"] = _tcl_word
_ENV.filters["ys"] = _ys_word


def render(template: str, **values) -> str:
    return _ENV.get_template(template).render(**values)


def tool_env() -> dict:
    # yosys's abc can hang with TERM unset and a long TMPDIR (see the project rules).
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    env.setdefault("TERM", "xterm")
    if not env["TERM"]:
        env["TERM"] = "xterm"
    return env


def _first_problem(log: str) -> str:
    problems = [line.strip() for line in log.splitlines() if re.match(r"^\s*error\b", line, re.I)]
    if problems:
        return problems[0]
    tail = [line.strip() for line in log.splitlines() if line.strip()]
    return tail[-1] if tail else "no output"


def run_tool(argv: list[str], cwd: Path, what: str, timeout_s: float = DEFAULT_TIMEOUT_S,
             log_path: Path | None = None) -> str:
    """Run one tool to completion; return stdout+stderr, or raise HapgemError naming what failed.

    The log is also written to log_path, if given, before any failure is raised.
    """
    if shutil.which(argv[0]) is None:
        raise HapgemError(f"{what}: `{argv[0]}` not found on PATH")
    try:
        proc = subprocess.run(
            argv, cwd=cwd, env=tool_env(), stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout_s,
        )
    except subprocess.TimeoutExpired:
        raise HapgemError(f"{what}: {argv[0]} timed out after {timeout_s:.0f} s") from None
    if log_path is not None:
        Path(log_path).write_text(proc.stdout)
    if proc.returncode != 0:
        raise HapgemError(f"{what}: {argv[0]} exited {proc.returncode}: {_first_problem(proc.stdout)}")
    return proc.stdout


def run_script(tool: str, template: str, what: str, workdir: Path | None, **values) -> str:
    """Render `template` and run it with `tool` ("sta" or "yosys") in workdir; return the log.

    With workdir None the script runs in a scratch directory that is removed afterwards;
    otherwise the script and its log stay in workdir for inspection.
    """
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="hapgem-", dir="/tmp") as scratch:
            return run_script(tool, template, what, Path(scratch), **values)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    script = workdir / template.removesuffix(".j2")
    script.write_text(render(template, **values))
    if tool == "sta":
        argv = ["sta", "-no_init", "-no_splash", "-exit", script.name]
    else:
        argv = ["yosys", "-s", script.name]
    return run_tool(argv, workdir, what, log_path=workdir / (script.name + ".log"))


def _paths(paths) -> list[Path]:
    if isinstance(paths, (str, os.PathLike)):
        paths = [paths]
    out = [Path(p).resolve() for p in paths]
    for p in out:
        if not p.is_file():
            raise HapgemError(f"no such file: {p}")
    return out


def count_problems(log: str) -> list[str]:
    """The warning and error lines of a sta or yosys log."""
    return [line.strip() for line in log.splitlines() if _PROBLEM_RE.match(line)]


def sta_read_liberty(lib_paths, workdir: Path | None = None) -> str:
    """Read Liberty files with OpenSTA in batch; return the log (see count_problems)."""
    libs = _paths(lib_paths)
    log = run_script("sta", "read_liberty.tcl.j2", "sta read_liberty", workdir, liberty_paths=libs)
    return log


def yosys_read_liberty(lib_path, workdir: Path | None = None) -> str:
    """Read Liberty file(s) with `yosys -p "read_liberty -lib ..."`; return the log."""
    libs = _paths(lib_path)
    log = run_script("yosys", "read_liberty.ys.j2", "yosys read_liberty", workdir, liberty_paths=libs)
    return log


def yosys_map(liberty_path, verilog_paths, top: str, out_netlist, dont_use: Iterable[str] = (),
              workdir: Path | None = None) -> dict[str, int]:
    """Synthesise `top` onto the Liberty cells; write the netlist; return {cell: instance count}.

    `liberty_path` is one path or a list; `dont_use` holds cell names or glob patterns
    that dfflibmap and abc must not use.
    """
    libs = _paths(liberty_path)
    sources = _paths(verilog_paths)
    out_netlist = Path(out_netlist).resolve()
    out_netlist.parent.mkdir(parents=True, exist_ok=True)
    if workdir is None:
        workdir = out_netlist.parent / (out_netlist.stem + ".yosys")
    stat_json = Path(workdir).resolve() / "stat.json"
    run_script("yosys", "map.ys.j2", f"yosys map of {top}", workdir, liberty_paths=libs,
                verilog_paths=sources, top=top, dont_use=list(dont_use),
                stat_json=stat_json, out_netlist=out_netlist)
    try:
        stat = json.loads(stat_json.read_text())
        cells = stat["modules"]["\\" + top]["num_cells_by_type"]
    except (OSError, ValueError, KeyError) as exc:
        raise HapgemError(f"yosys map of {top}: cannot read cell counts from {stat_json}: {exc}") from None
    counts = {name: int(n) for name, n in cells.items()}
    unmapped = sorted(name for name in counts if name.startswith("$"))
    if unmapped:
        raise HapgemError(f"yosys map of {top}: cells left unmapped: {', '.join(unmapped)}")
    return counts


_POWER_ROW_RE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)


def parse_report_power(log: str) -> dict[str, float]:
    """The Total row of OpenSTA report_power: internal, switching, leakage, total (W)."""
    rows = _POWER_ROW_RE.findall(log)
    if len(rows) != 1:
        raise HapgemError(f"report_power: expected one Total row, found {len(rows)}")
    try:
        values = [float(v) for v in rows[0]]
    except ValueError:
        raise HapgemError(f"report_power: unreadable Total row {rows[0]}") from None
    return dict(zip(("internal", "switching", "leakage", "total"), values))


def raise_on_errors(log: str, what: str) -> None:
    """sta goes on after an error inside a script (an unknown port, a bad value); a report built on
    one is not a result: the first error, named with `what`."""
    errors = [p for p in count_problems(log) if p.lower().startswith("error")]
    if errors:
        raise HapgemError(f"{what}: {errors[0]}")


def report_power(liberty_paths, netlist, top: str, clock_port: str | None, period_ns: float,
                 global_activity: float | None, input_activity: float,
                 input_transition_ns: float | None = None, output_load_pf: float | None = None,
                 workdir: Path | None = None) -> dict[str, float]:
    """OpenSTA report_power of a mapped netlist at a fixed set_power_activity.

    Returns {"internal", "switching", "leakage", "total"} in W. clock_port None makes a
    virtual clock (only the activities' time base). global_activity None sets none: every net then
    takes what OpenSTA propagates from the inputs (a global activity overrides it on every pin). No
    parasitics are read.
    """
    libs = _paths(liberty_paths)
    (net,) = _paths([netlist])
    if not period_ns > 0:
        raise HapgemError(f"report_power: clock period must be positive, got {period_ns}")
    log = run_script("sta", "report_power.tcl.j2", f"sta report_power of {top}", workdir,
                         liberty_paths=libs, netlist=net, top=top, clock_port=clock_port,
                         period_ns=period_ns, global_activity=global_activity,
                         input_activity=input_activity, input_transition_ns=input_transition_ns,
                         output_load_pf=output_load_pf)
    raise_on_errors(log, f"sta report_power of {top}")
    return parse_report_power(log)


_ARRIVAL_RE = re.compile(r"^\s*(\S+)\s+data arrival time\s*$", re.MULTILINE)
_INSTANCE_RE = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def design_sta(liberty_paths, netlist, top: str, clock_port: str, period_ns: float, activity: float,
               workdir: Path | None = None) -> dict:
    """OpenSTA on a mapped design (templates/design_sta.tcl.j2): {"arrival_ns": the worst path's data
    arrival time, "power": the Total row (W), "instances": {instance: (internal, switching, leakage,
    total)}}."""
    libs = _paths(liberty_paths)
    (net,) = _paths([netlist])
    log = run_script("sta", "design_sta.tcl.j2", f"sta timing and power of {top}", workdir,
                     liberty_paths=libs, netlist=net, top=top, clock_port=clock_port,
                     period_ns=period_ns, activity=activity)
    raise_on_errors(log, f"sta timing and power of {top}")
    timing, _, rest = log.partition("HAPGEM power")
    whole, _, per_instance = rest.partition("HAPGEM instances")
    arrivals = _ARRIVAL_RE.findall(timing)
    if not arrivals:
        raise HapgemError(f"sta timing and power of {top}: no timed path (is `{clock_port}` the clock port?)")
    instances = {}
    for line in per_instance.splitlines():
        m = _INSTANCE_RE.match(line)
        if m:
            try:
                instances[m.group(5)] = tuple(float(m.group(k)) for k in range(1, 5))
            except ValueError:
                continue   # the header lines
    return {"arrival_ns": float(arrivals[0]), "power": parse_report_power(whole), "instances": instances}


def design_power(liberty_paths, netlist, top: str, clock_port: str, period_ns: float, slew_ns: float,
                 load_pf: float, input_activity: dict, input_delay_ns: float = 0.0, tied: dict | None = None,
                 workdir: Path | None = None) -> dict[str, float]:
    """OpenSTA report_power of a mapped design as `hapgem design --spice` plays it
    (templates/design_power.tcl.j2): the clock at `period_ns`, every input and the clock at the
    transition `slew_ns`, `load_pf` on every output, each data input at its (activity, duty) of
    `input_activity` (port -> pair; activity in transitions per clock period), every instance pin
    of `tied` (instance/pin -> 0 or 1, the constant it is tied to) still at that level, no global
    activity. Returns {"internal", "switching", "leakage", "total"} in W."""
    libs, (net,) = _paths(liberty_paths), _paths([netlist])
    inputs = [(port, f"{a:.6g}", f"{d:.6g}") for port, (a, d) in input_activity.items()]
    what = f"sta report_power of {top} as played"
    log = run_script("sta", "design_power.tcl.j2", what, workdir, liberty_paths=libs, netlist=net, top=top,
                     clock_port=clock_port, period_ns=period_ns, slew_ns=slew_ns, load_pf=load_pf,
                     inputs=inputs, input_delay_ns=input_delay_ns, tied=sorted((tied or {}).items()))
    raise_on_errors(log, what)
    return parse_report_power(log)


_ACTIVITY_RE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def clocked_report_power(liberty_paths, netlist, top: str, instance: str, clock_port: str, period_ns: float,
                         data_port: str, activity: float, duty: float, tied, slew_ns: float, load_pf: float,
                         workdir: Path | None = None) -> tuple[dict[str, float], dict[str, tuple]]:
    """OpenSTA report_power of one clocked cell (templates/clocked_power.tcl.j2): a clock on
    `clock_port` at the period, the data port at `activity` transitions a period and `duty`, the
    instance's `tied` pins given density 0 and duty 0. Returns the Total row and, per pin of the
    instance, (density /s, duty, origin) as OpenSTA propagated it."""
    libs = _paths(liberty_paths)
    (net,) = _paths([netlist])
    if not period_ns > 0:
        raise HapgemError(f"report_power: clock period must be positive, got {period_ns}")
    log = run_script("sta", "clocked_power.tcl.j2", f"sta report_power of {top}", workdir, liberty_paths=libs,
                     netlist=net, top=top, instance=instance, clock_port=clock_port, period_ns=period_ns,
                     data_port=data_port, activity=activity, duty=duty, tied=list(tied), slew_ns=slew_ns,
                     load_pf=load_pf)
    raise_on_errors(log, f"sta report_power of {top}")
    report, _, pins = log.partition("HAPGEM activities")
    activities = {}
    for line in pins.splitlines():
        m = _ACTIVITY_RE.match(line)
        if m:
            try:
                activities[m.group(1)] = (float(m.group(2)), float(m.group(3)), m.group(4))
            except ValueError:
                raise HapgemError(f"sta report_power of {top}: unreadable activity line '{line.strip()}'") from None
    return parse_report_power(report), activities

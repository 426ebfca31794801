"""One entry point, `hapgem` / `python -m hapgem`. Each stage module registers its own sub-command."""
import argparse
import importlib
import os
import sys
import tempfile

from hapgem import HapgemError

# Each module has register(subparsers), which adds its sub-command with func=... set.
SUBCOMMAND_MODULES = ["characterize.pipeline", "checks.summary", "characterize.bench",
                      "characterize.bisect_bench", "estimate.report", "checks.compare", "checks.verify",
                      "checks.paths", "checks.power_study", "checks.view_study", "checks.function_check",
                      "estimate.playback", "estimate.design_check", "checks.leakage", "checks.independent",
                      "estimate.activity", "estimate.clocked"]


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog="hapgem", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    for name in SUBCOMMAND_MODULES:
        try:
            module = importlib.import_module(f"hapgem.{name}")
        except ModuleNotFoundError as exc:
            if exc.name == f"hapgem.{name}":
                continue  # stage not built yet
            raise
        module.register(sub)
    return parser


def main(argv=None) -> int:
    args = build_parser().parse_args(argv)
    try:
        if getattr(args, "jobs", 1) < 1:
            raise HapgemError(f"--jobs must be 1 or more, got {args.jobs}")
        # Every ngspice scratch folder of this run (hapgem-* in spice.run, made in pool workers that
        # inherit this environment) lives under one folder removed here on every way out: success,
        # error, Ctrl-C. ignore_cleanup_errors: a worker being stopped may still be emptying its own.
        with tempfile.TemporaryDirectory(prefix="hapgem-run-", ignore_cleanup_errors=True) as tmp:
            os.environ["HAPGEM_TMP"] = tmp
            try:
                args.func(args)
            finally:
                del os.environ["HAPGEM_TMP"]   # main() may be called again in this process
    except HapgemError as exc:
        print(f"hapgem: error: {exc}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("hapgem: interrupted; the results cached so far are kept, nothing half-written is left",
              file=sys.stderr)
        return 130
    return 0

"""One entry point, `hapgem` / `python -m hapgem`. Each stage module registers its own sub-command."""
import argparse
import importlib
import sys

from hapgem import HapgemError

# Each module has register(subparsers), which adds its sub-command with func=... set.
SUBCOMMAND_MODULES = ["characterize.pipeline", "checks.summary", "characterize.bench",
                      "characterize.bisect_bench", "estimate.report", "checks.compare", "checks.verify",
                      "checks.paths", "checks.power_study", "estimate.playback"]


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
        args.func(args)
    except HapgemError as exc:
        print(f"hapgem: error: {exc}", file=sys.stderr)
        return 1
    return 0

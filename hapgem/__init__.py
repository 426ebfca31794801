"""Hapgem: standard-cell characterisation with ngspice, written out as NLDM Liberty."""
import functools
import os
import subprocess
from pathlib import Path

PACKAGE_DIR = Path(__file__).resolve().parent


class HapgemError(Exception):
    """A one-line error about bad input or a failed run; the CLI prints it and exits 1."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def cache_dir() -> Path:
    """The result cache (deck results, extracted netlists): $HAPGEM_CACHE or ./cache."""
    return Path(os.environ.get("HAPGEM_CACHE", Path.cwd() / "cache"))


@functools.cache
def tool_version(*argv: str) -> str:
    """The first line a tool prints that names a version (it goes into cache keys and library headers);
    ngspice opens with a line of asterisks, so the first line with a digit."""
    try:
        out = subprocess.run(argv, capture_output=True, text=True, timeout=60).stdout
    except FileNotFoundError:
        raise HapgemError(f"{argv[0]} is not on PATH") from None
    return next((l.strip(" *") for l in out.splitlines() if any(ch.isdigit() for ch in l)), "unknown")

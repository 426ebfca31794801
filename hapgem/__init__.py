"""Hapgem: standard-cell characterisation with ngspice, written out as NLDM Liberty."""
import os
from pathlib import Path

PACKAGE_DIR = Path(__file__).resolve().parent


class HapgemError(Exception):
    """A one-line error about bad input or a failed run; the CLI prints it and exits 1."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def cache_dir() -> Path:
    """The result cache (deck results, extracted netlists): $HAPGEM_CACHE or ./cache."""
    return Path(os.environ.get("HAPGEM_CACHE", Path.cwd() / "cache"))

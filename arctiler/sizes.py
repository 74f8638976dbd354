# ============================================================================
# sizes.py   reader of the regulator's sizes for its cell files
# ============================================================================

import tomllib
from pathlib import Path

from .cell import DesignError

SIZES = Path(__file__).resolve().parents[1] / "design" / "ldo" / "sizes.toml"

DEVICE_KEYS = ("block", "model", "w", "l", "nf", "units")


def load(path=SIZES):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            sizes = tomllib.load(stream)
    except FileNotFoundError:
        raise DesignError(f"no sizes file at {path}; make sizing writes it") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    for section in ("bias", "pass", "device", "resistor", "capacitor"):
        if section not in sizes:
            raise DesignError(f"{path}: no [{section}] section")
    return sizes


def device(sizes, name):
    """One transistor's record, refusing a missing key."""
    return entry(sizes, "device", name, DEVICE_KEYS)


def entry(sizes, kind, name, keys):
    try:
        one = sizes[kind][name]
    except KeyError:
        raise DesignError(f"the sizes have no {kind} {name}") from None
    missing = [key for key in keys if key not in one]
    if missing:
        raise DesignError(f"the sizes of {kind} {name} have no {', '.join(missing)}")
    return one

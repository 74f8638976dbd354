# ============================================================================
# agreement.py   sizing predictions against the schematic's sign-off runs
# ============================================================================

import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import characterise

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "design" / "ldo" / "sizes.toml"
VALUES = ROOT / "build" / "signoff" / "ldo" / "spec" / "values.csv"
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
PENDING = ROOT / "signoff" / "pending"
MISS = "miss:ldo:agreement"     # pending key, then :ROW:CORNER for a listed miss

TOLERANCE = 0.30    # simulated over predicted, as a linear quantity

# figure of values.csv, its load and supplies, and the prediction it meets;
# the iq row runs at both ends of the supply range, against one prediction
FIGURES = (
    ("iq",      "iload=100u", (1.4, 1.8), "iq_ua",           False),
    ("ea_gain", "iload=100u", None,       "ea_gain_100u_db", True),
    ("ea_gain", "iload=10m",  None,       "ea_gain_10m_db",  True),
)


class AgreementError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    row: str
    corner: str
    where: str
    predicted: float
    simulated: float
    decibels: bool

    @property
    def ratio(self):
        """Simulated over predicted as a linear quantity."""
        if self.decibels:
            return 10 ** ((self.simulated - self.predicted) / 20)
        if self.predicted <= 0:
            raise AgreementError(f"{self.row} at {self.where}: the prediction {self.predicted} is not positive")
        return self.simulated / self.predicted

    @property
    def holds(self):
        return abs(self.ratio - 1) <= TOLERANCE


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def _toml(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise AgreementError(f"no file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise AgreementError(f"{path}: {error}") from None


def read_corners(path=LIMITS):
    """The corner names of the limits file, through the characterisation's reader."""
    try:
        corners = characterise.read_corners(path)
    except characterise.CharacteriseError as error:
        raise AgreementError(str(error)) from None
    if not corners:
        raise AgreementError(f"{path} has no [[corner]]")
    return list(corners)


def read_predictions(path=SIZES):
    predictions = _toml(path).get("prediction")
    if not predictions:
        raise AgreementError(f"{path} has no [prediction] sections; make sizing writes them")
    return predictions


def read_values(path=VALUES):
    """Figures of a sign-off run keyed by (row, where)."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"no values file at {path}; signoff run signoff/ldo.toml writes it")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise AgreementError(f"{path} lacks the columns row, where and value")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise AgreementError(f"{path}, line {line}: '{record['value']}' is not a number") from None
            if math.isnan(value):
                raise AgreementError(f"{path}, line {line}: the value is not a number")
            values[(record["row"], record["where"])] = value
    if not values:
        raise AgreementError(f"{path} holds no figures")
    return values


def read_listed(path=PENDING):
    """(row, corner) of every miss of the agreement that the pending list holds."""
    path = Path(path)
    if not path.is_file():
        raise AgreementError(f"no pending list at {path}")
    listed = set()
    for line in path.read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith(MISS + ":"):
            parts = key.split(":")
            if len(parts) != 5 or not parts[3] or not parts[4]:
                raise AgreementError(f"{path}: '{key}' is not {MISS}:ROW:CORNER")
            listed.add((parts[3], parts[4]))
    return listed


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(predictions, values, corners):
    """Every prediction against its figures; a missing one is an error."""
    found = []
    for corner in corners:
        if corner not in predictions:
            raise AgreementError(f"the sizes have no prediction for the corner {corner}")
        for row, load, supplies, key, decibels in FIGURES:
            if key not in predictions[corner]:
                raise AgreementError(f"the prediction for {corner} has no {key}")
            places = [f"{corner} {load}"] if supplies is None else [f"{corner} {load} vdd={vdd:g}" for vdd in supplies]
            for where in places:
                if (row, where) not in values:
                    raise AgreementError(f"the run has no {row} at {where}")
                found.append(Comparison(row, corner, where, float(predictions[corner][key]), values[(row, where)],
                                        decibels))
    return found


def table(comparisons):
    lines = [f"{'row':10s} {'where':32s} {'predicted':>10s} {'simulated':>10s} {'ratio':>7s}  holds"]
    for one in comparisons:
        lines.append(f"{one.row:10s} {one.where:32s} {one.predicted:10.4g} {one.simulated:10.4g} "
                     f"{one.ratio:7.3f}  {'yes' if one.holds else 'no'}")
    return "\n".join(lines)


def verdict(comparisons, listed):
    """Misses not on the pending list, and listed misses that no longer miss."""
    missed = {(one.row, one.corner) for one in comparisons if not one.holds}
    compared = {(one.row, one.corner) for one in comparisons}
    unlisted = sorted(missed - listed)
    stale = sorted((listed & compared) - missed)
    return unlisted, stale


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold the sizing's predictions to a sign-off run of the schematic")
    parser.add_argument("--values", default=str(VALUES))
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    try:
        comparisons = compare(read_predictions(args.sizes), read_values(args.values), read_corners(args.limits))
        listed = read_listed(args.pending)
    except AgreementError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2
    print(table(comparisons))
    held = sum(1 for one in comparisons if one.holds)
    print(f"agreement: {held} of {len(comparisons)} within {TOLERANCE:.0%}")
    unlisted, stale = verdict(comparisons, listed)
    for row, corner in unlisted:
        print(f"agreement: {row} at {corner} misses and is not in {args.pending}")
    for row, corner in stale:
        print(f"agreement: {MISS}:{row}:{corner} is listed but holds; remove the row")
    return 1 if unlisted or stale else 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# figures.py   agreement of a figure with its reference
# ============================================================================


class FigureError(ValueError):
    pass


def relative_error(value, reference):
    """(value - reference) / reference, refusing what is not a finite number."""
    for label, number in (("value", value), ("reference", reference)):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or number != number or abs(number) == float("inf"):
            raise FigureError(f"{label} must be a finite number, got {number!r}")
    if reference == 0:
        raise FigureError("a reference of zero has no relative error")
    return (value - reference) / reference


def agree(value, reference, tolerance):
    """True when value lies within tolerance (a fraction) of reference."""
    if not 0 < tolerance < 1:
        raise FigureError(f"tolerance must lie between 0 and 1, got {tolerance!r}")
    return abs(relative_error(value, reference)) <= tolerance

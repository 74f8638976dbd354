# ============================================================================
# cell.py   cell description shared by the layout, netlist and LEF
# ============================================================================

from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech


class DesignError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Netlist records
# ----------------------------------------------------------------------------

@dataclass
class Device:
    """One kit device: nets in the model's terminal order, sizes in um."""
    name: str
    model: str
    nets: tuple
    params: dict
    role: str = "unit"


@dataclass
class Pin:
    port: str
    layer: str
    box: kdb.Box


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

@dataclass
class Cell:
    name: str
    ports: list
    source: str = ""
    params: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    layout: kdb.Layout = None
    top: kdb.Cell = None

    def __post_init__(self):
        if self.layout is None:
            self.layout = kdb.Layout()
            self.layout.dbu = tech.DBU
            self.top = self.layout.create_cell(self.name)

    # shapes in dbu
    def box(self, layer_name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise DesignError(f"{self.name}: empty {layer_name} box ({x0}, {y0}, {x1}, {y1})")
        layer, datatype = tech.layer(layer_name)
        index = self.layout.layer(layer, datatype)
        shape = kdb.Box(int(x0), int(y0), int(x1), int(y1))
        self.top.shapes(index).insert(shape)
        return shape

    def pin(self, port, layer_name, box):
        if port not in self.ports:
            raise DesignError(f"{self.name}: pin {port} is not a port of the cell")
        layer, datatype = tech.layer(f"{layer_name}.pin")
        self.top.shapes(self.layout.layer(layer, datatype)).insert(box)
        layer, datatype = tech.layer(f"{layer_name}.label")
        self.top.shapes(self.layout.layer(layer, datatype)).insert(kdb.Text(port, kdb.Trans(box.center())))
        self.pins.append(Pin(port, layer_name, box))

    def add_device(self, name, model, nets, role="unit", **params):
        self.devices.append(Device(name, model, tuple(nets), dict(params), role))

    # origin at the lower-left corner of everything drawn
    def normalise(self):
        box = self.top.bbox()
        shift = kdb.Trans(-box.left, -box.bottom)
        self.top.transform(shift)
        for pin in self.pins:
            pin.box = pin.box.transformed(shift)

    def count(self, role):
        return sum(1 for one in self.devices if one.role == role)


# ----------------------------------------------------------------------------
# Parameter checks
# ----------------------------------------------------------------------------

def checked(cell_name, check, *args):
    """Run a tech check, giving its refusal the cell's name."""
    try:
        return check(*args)
    except tech.TechError as error:
        raise DesignError(f"{cell_name}: {error}") from None


def need(params, name, kind, cell_name, positive=True):
    """Fetch one cell parameter, refusing a missing, mistyped or non-positive value."""
    if name not in params:
        raise DesignError(f"{cell_name}: parameter '{name}' is missing")
    value = params[name]
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise DesignError(f"{cell_name}: parameter '{name}' must be a whole number, got {value!r}")
    elif kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value:
            raise DesignError(f"{cell_name}: parameter '{name}' must be a number, got {value!r}")
    elif not isinstance(value, kind):
        raise DesignError(f"{cell_name}: parameter '{name}' must be {kind.__name__}, got {value!r}")
    if positive and kind in (int, float) and value <= 0:
        raise DesignError(f"{cell_name}: parameter '{name}' must be above zero, got {value!r}")
    return value

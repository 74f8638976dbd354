<!-- ========================================================================
     README.md   arctiler, set-up and sign-off
     ======================================================================== -->

# arctiler

arctiler is a layout-primitive compiler for SKY130, written in Python on klayout.db. It draws
unit devices and matched arrays, writes their netlists and LEF views, and is the base of two
blocks, a 1.2 V LDO regulator fed from 1.4 V to 1.8 V and a 0 dB to 31 dB step attenuator on
that rail. The primitive library holds unit MOS, native, resistor and MIM tiles, guard rings,
the 1:3 mirror, the 1:2 divider, the 12 pF C1 array, the common-centroid input pair, the
pass and sense finger array and the 16:1 sample mirror, each signed off in
`signoff/primitives.toml`. The regulator's schematic is held to its specification in
`signoff/ldo.toml`.

## 1 Set-up

Two commands do all the set-up on a fresh machine, from the repository's root. The first
installs the Python packages that are missing into `.venv` and builds every cell (the main
job). The second runs the tests.

```
make all
make test
```

Each cell in `cells/` becomes `build/gds/NAME.gds`, `build/spice/NAME.spice` and
`build/lef/NAME.lef`. `make cells` rebuilds only what changed.

## 2 What the project needs

The machine provides Python 3.11, make, ngspice, Magic, Netgen, KLayout and the sky130A kit
under `$PDK_ROOT`. The Python packages are pinned in `requirements.txt`, and the registry serves each at
the pinned version. scipy solves the rail network of the pass and sense array
(`arctiler/rails.py`), so it is pinned there too.

The project also needs the sign-off command `signoff`, which the machine provides. It judges
DRC, LVS, extraction, the LEF views and the specification's rows over corners and mismatch.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`.

```
make signoff          # signoff run signoff/primitives.toml
make extract          # signoff's extracted netlists into build/extracted/
make check-layout     # the compiler's own layout check of every built cell
make rails            # rail budget of both pass and sense arrays from their drawn metal
make sizing           # the regulator's hand analysis into design/ldo/sizes.toml and doc/ldo_sizing.rst
make signoff-ldo      # signoff run signoff/ldo.toml, the regulator's schematic until its layout exists
make agreement        # the sizing's iq and error-amplifier gain against the last ldo sign-off run
```

`make cells` also writes the regulator's schematic, `build/spice/ldo.spice`, from
`cells/ldo/ldo.py`, which reads `design/ldo/sizes.toml`. The regulator has no layout yet.
Its benches run through `benches/settle.sh`, which first lets the circuit settle and then
runs the deck from that state (doc/ldo_schematic.rst, section 4). The startup, overload, load
and line benches take their figures from their waveforms with `python -m arctiler.waveform`.
The clamp bench opens the clamp's loop on a copy of the netlist that `python -m
arctiler.netcopy` writes, and the tempco and rails benches run op, ilim, dropout and sense on
copies that it writes with res_xhigh_po scaled for the corner's temperature and with the pass
array's drawn rails. The rails copy reads `build/rails/pass_wide.spice`, so `make rails` runs
before the regulator's sign-off.

`make cells` also writes Magic's merged extraction of both pass and sense arrays into
`build/merged/`, and the arrays are signed off on those netlists.

`make rails` runs `python -m arctiler rails` on pass_array and on pass_wide, the same array in
wide fingers, with `--build build`. It computes each array's rail resistance and the rail
differences between its pass and sense fingers from the GDS, judges them against the budget of
3 ohm and 1 mV, and writes `build/rails/NAME.spice`, the merged netlist with those resistances
added. It exits non-zero when a figure fails or cannot be computed.

## 3 Layout of the repository

The folders follow the plan. `arctiler/` is the compiler, `cells/` holds one cell a file, each
declaring as `KIND` the array kind whose rules the layout check applies to it,
`benches/` the ngspice decks, `design/` the studies (the pass array's sense study, its wide-finger study, the regulator's
second-cut attempts on the first cut's committed netlist and its sizing with its device table and loop model), `signoff/` the configurations, the locked limits files and the
pending list, `doc/` the datasheets and the review table, and `tests/` the pytest tests with
their own inputs in `tests/cases/`. The limits files in `signoff/` are exact copies of the
locked specification and are never edited here.

## 4 Continuous integration

`.ci/run` installs what it uses, builds every cell from source, runs `make test`, the layout
check, the rail budget and `make sizing-check`, which holds the committed sizes and sizing
report to a fresh run, runs `signoff run signoff/primitives.toml`, `signoff run
signoff/ldo.toml` and `make agreement`, and fails when any of them fails, then prints
`signoff/pending` and its own run time.

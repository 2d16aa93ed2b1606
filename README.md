# bluprim

## 1 Description

bluprim is a Python library of SKY130 layout primitives and the analog blocks
built from them. Every layout is drawn layer by layer with klayout.db, and every
schematic is written from the devices that a primitive was asked for, never
from its drawing. The primitives are MOS finger rows, guard rings,
interdigitated differential pairs, common-centroid current mirrors, MiM
capacitor arrays, the complementary sampling switch with its dummies, the
transmission gate, the res_xhigh_po resistor and logic gates. The first block
is a 1.8 V ping-pong autozero operational amplifier after the thesis "Design
of a Low-power Precision Op Amp with Ping-pong Autozero Architecture". Its
neighbour is a beta-multiplier current reference on res_xhigh_po. Of the
amplifier, the sampling path ppaz_azswitch, the amplifier half ppaz_half and
the clock ppaz_clock are built through layout, and so is the reference
bias_ref. The amplifier ppaz_amp, which holds them, is built as a schematic
of their symbols and is held to its rows there until it is laid out.

## 2 Use

Two commands build and check everything from source, and each first installs
what it needs on a fresh machine.

| Command | Set-up | Action |
|---------|--------|--------|
| `make` | the bluprim package and klayout, by pip | builds every view of every cell under build/: GDS, schematic netlists, block symbols, block pictures, the two sizing reports and the equation-check report |
| `make test` | pytest by pip, and patch from Debian's packages after reading the package lists | runs the pytest suite, the layout check and the three `signoff run` configurations, then prints signoff/pending |

The `bluprim` command also serves alone. Its subcommands are listed in the
table below.

| Subcommand | Action |
|------------|--------|
| `bluprim gallery [CELL ...]` | draws gallery cells to build/gds and build/spice |
| `bluprim check-layout GDS NETLIST` | the layout check: MOS and MiM centroids, end dummies, switch dummies, and guard rings closed and tied to the body of every MOS and resistor inside |
| `bluprim expand SOURCE TARGET` | expands the bluprim symbols of an xschem netlist into kit devices |
| `bluprim symbols [FOLDER]` | writes the xschem symbols of xschem/bluprim from their table |
| `bluprim symbols FOLDER --block SCH ...` | writes the xschem symbol of each block schematic from its ports, as make does into build/symbols/bluprim |

A block is entered in xschem under blocks/, netlisted by xschem, expanded by
`bluprim expand`, and drawn by its floorplan script from that netlist. A
block that holds other blocks places their symbols, and xschem netlists each
placed block's schematic as the subcircuit that its instances call. The
expansion names each primitive's cell after its enclosing subcircuit and its
instance. Every primitive refuses a cell name that SPICE, Magic and GDS would
not all read as one word before it draws anything. Such a name is a letter or
underscore followed by letters, digits and underscores, of 32 characters at
most, the longest structure name of the GDSII stream format. Five modules
also serve as commands, as listed in the table below.

| Command | Action |
|---------|--------|
| `python3 -m bluprim.sizing` | sizes the sampling switch and hold capacitor from kit operating points at the three corners, and prints the report |
| `python3 -m bluprim.sizing_half --folder F` | sizes ppaz_half's pairs, sinks, compensation capacitors and output stage from kit operating points at the three corners, and prints the report |
| `python3 -m bluprim.equationcheck --folder F` | compares the thesis's equations 2.4, 2.6, 3.2 and 3.3 with transients of a switch at the three corners |
| `python3 -m bluprim.picture GDS PNG` | draws a cell's layout to a PNG, as `make pictures` does for every block |
| `python3 -m bluprim.timing WAVES SVG` | draws a timing diagram around a clock's edges from an ngspice waveform file |

`make check-layout` runs the layout check on every gallery cell (`make
check-gallery`) and every block (`make check-blocks`),
`make reports` writes build/reports/, and `python3 -m pytest` runs the tests
alone. `make study-phase-step` runs the phase-change study of ppaz_half and
writes build/reports/phase_step.txt. It takes a few minutes and stays outside
`make test`. `make study-supply-ends` biases ppaz_half from bias_ref at the
fast-hot and slow-cold ends of the supply current, with the resistor's
temperature coefficient dropped and restored, and writes
build/reports/supply_ends.txt. `make study-amp-tc` runs ppaz_amp's supply
bench at 125 C and its loop bench at -40 C, with the resistor's coefficient
dropped and restored, and writes build/reports/amp_tc.txt. `make timing` runs the clock bench at tt and draws
build/pictures/ppaz_clock_timing.svg.

## 3 Sign-off

The project needs the `signoff` command installed on the machine. It runs the
kit's DRC decks in KLayout and Magic, LVS by Magic extraction and netgen,
parasitic extraction, and the project's benches over the specification's
corners and mismatch samples. A configuration is signed off only when the last
line of its `signoff run` is SIGNOFF PASS. SIGNOFF OPEN means that every miss
stands on the list of open items, signoff/pending, which is not a sign-off.

The configurations are listed in the table below.

| Configuration | Cells |
|---------------|-------|
| signoff/primitives.toml | the bp_* gallery |
| signoff/bias.toml | bias_ref |
| signoff/ppaz.toml | ppaz_amp, ppaz_half, ppaz_azswitch, ppaz_clock |

Each includes its locked limits file, signoff/NAME.limits.toml, which is the
specification and is never edited.

## 4 Tools

Besides `signoff`, the project uses the tools below from the machine's PATH.
It runs on Python 3.11, and the two make commands install its Python packages.

| Tool | Use |
|------|-----|
| KLayout (klayout.db) | drawing, and the kit's DRC deck |
| ngspice | benches and characterisation |
| Magic | DRC, device and parasitic extraction |
| netgen | LVS |
| xschem | schematic entry with the bluprim symbols |
| GNU make, patch | builds, and planted faults |

The process kit is sky130A under $PDK_ROOT.

## 5 Layout

The source folders are listed in the table below.

| Folder | Contents |
|--------|----------|
| bluprim/ | the base modules (tech, geometry, pattern, the cell record, the guard ring, netlist, spice, the netlist splice, the two sizings, the equation check and the layout check), then devices and primitives, and at the top the gallery, the block floorplan with its routing channels, the picture and timing-diagram writers and the `bluprim` command |
| blocks/ppaz/ | schematics and floorplan scripts of the amplifier's cells |
| blocks/bias/ | schematic and floorplan script of the reference |
| xschem/bluprim/ | xschem symbols of the primitives, written by `bluprim symbols`, and their xschemrc, which also finds the block symbols under build/symbols |
| benches/ | ngspice decks and command benches, one folder for each configuration, bench.py with the steps that the command benches share, and benches/ppaz/amp.py with those of the amplifier's benches |
| signoff/ | configurations, locked limits and the open items |
| tests/ | pytest tests, own cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | design documents, among them the design review and the block datasheets |

# erdstimlayout

## 1. Design

erdstimlayout ports the OTA-sharing current-copying stimulator driver of Shulyzki, Abdelhalim and Genov ("CMOS Current-Copying Neural Stimulator with OTA-Sharing") to SKY130. In the setup phase one OTA holds the drain of M1 at VIN while M1's gate voltage is stored on Cmem. In the active phase the same OTA regulates M2 as a cascode, so M1 sinks the stored current from OUT. Every device is a 5 V device of the kit (nfet_g5v0d10v5, pfet_g5v0d10v5, cap_mim_m3_1 and the kit's poly resistors), and the supply is 3.3 V.

The layouts are drawn by `stimlayout`, a Python library of layout primitives. Each primitive has a Magic Tcl generator, a SPICE netlist and an xschem symbol, and every parameter set gives a cell of its own name. Blocks built from the primitives, such as the OTA, have generators of their own in `stimblocks`, so the library that is reused for the next array holds only the primitives.

The project is to deliver the three blocks below, each signed off on its own. The table says what each holds today.

| Block             | Contents                                                                                    | State                                                                                  | Configuration           |
|-------------------|---------------------------------------------------------------------------------------------|----------------------------------------------------------------------------------------|-------------------------|
| Primitive library | matched pair, cascoded mirror, MIM unit array, poly resistor array, p-tap ring, n-well ring | layouts, netlists, symbols and benches built                                           | signoff/primitives.toml |
| Current driver    | OTA, M1, M2, switches, lead resistor, Cmem, Cc and the active-phase capacitor               | laid out whole around the OTA cell; rows judged after extraction, three still missed   | signoff/driver.toml     |
| Trim read path    | four power-up sense latches that read a fuse-style trim word against a reference resistor   | laid out; every row with a limit met after extraction, the margin rows printed         | signoff/trim.toml       |

The driver and the trim read path are to be handed over with a LEF view, a Verilog-A model of the copier and a datasheet. Of these the two datasheets exist: the driver's, with the figures of its schematic and of its extracted layout, and the trim read path's, with its layout and the figures of its schematic and of its extracted layout. The driver is laid out whole around the OTA cell, which is also signed off as a cell of its own, and every row of signoff/driver.toml is judged on the extracted netlists; the rows that the extracted driver still misses stand on signoff/pending with their figures. signoff/pending lists every cell, view, bench, row and planted fault that is still missing, with its reason.

## 2. Build and test

Two commands are run from the repository root.

| Command     | Result                                                                                                             |
|-------------|--------------------------------------------------------------------------------------------------------------------|
| `make`      | builds every layout, netlist and symbol in build/                                                                  |
| `make test` | runs pytest and the ring check, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`make primitives` and `make blocks` build the two halves of the layouts alone (the library's cells, and the blocks that signoff/driver.toml lists).

`make sizes` runs the sizing study again from the kit's models (device tables, then the OTA and M1/M2 sizes and the OTA schematic), and `make sizing-figures` prints the OTA's figures at the three corners. `make trim-sizes` does the same for the trim read path (its device curves, sizes and schematic). CI does not run them, because it reads the committed tables and sizes in sizing/, which say which command wrote them.

`make rout-study` runs the output-resistance study of the driver schematic at the three corners (the estimate A gm2 ro2 ro1, a DC sweep and .ac impedances, compared only where two describe the same circuit) and the budget of the capacitance from OUT to the Cmem net.

`make check-rings` runs the guard-ring check alone on every built cell that holds a ring. It reads each ring and each guarded cell with every cell below it, and proves each ring closed, at least 0.29 um wide (one contact row), tied through drawn metal to a pin of its net in the top cell, and around the devices it guards, because extraction cannot see a ring.

`make test` fails when a test fails, when the ring check fails, when pytest collects no test, or when any signoff run ends in FAIL or ERROR. The process kit is found through `PDK_ROOT` and `PDK` (`/opt/pdk` and `sky130A` on the build machines). CI runs `.ci/run`, which installs the Debian packages it uses, installs the project into a virtual environment (.venv) and then runs the two commands with an empty HOME.

## 3. Tools

The project needs the tools below. The KLayout module is installed with the project (`pip install -e '.[test]'`), and the others are expected on PATH.

| Tool                              | Use                                             |
|-----------------------------------|-------------------------------------------------|
| Magic                             | layout generators, extraction, LEF views        |
| Netgen                            | LVS                                             |
| ngspice                           | testbenches                                     |
| xschem                            | schematics, symbols and testbench schematics    |
| KLayout (`klayout` Python module) | reading GDS, guard-ring check                   |
| `signoff`                         | the machine's sign-off command (`signoff help`) |

## 4. Sign-off

The specification of each block is signoff/NAME.limits.toml, copied unchanged from the project's lock and included by signoff/NAME.toml. Limits are never changed in the project. signoff/pending is the one list of items that are not met yet, with a row and a reason for each.

Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failure of the run stands on a row of signoff/pending, so the block is not signed off while that list holds rows for it.

## 5. Repository layout

The repository is organised as follows.

| Folder          | Contents                                                                                    |
|-----------------|---------------------------------------------------------------------------------------------|
| stimlayout/     | the Python library: primitives, Tcl generators (stimlayout/tcl/), netlists, symbols, sizing |
| stimblocks/     | block generators (the OTA, rows of single devices), with their Tcl in stimblocks/tcl/       |
| xschem/         | schematics and symbols of the driver, the OTA and the trim read path                        |
| benches/        | ngspice decks and command benches for sign-off and the datasheets                           |
| sizing/         | device tables and the sizes file, both generated by the sizing code                         |
| signoff/        | the three configurations, the locked limits and pending                                     |
| doc/            | datasheets, the sizing study, the output-resistance study and the design review table       |
| tests/          | pytest                                                                                      |
| tests/cases/    | test inputs that the project writes                                                         |
| tests/faults/   | planted-bug patches, each applied to a copy                                                 |

Files taken from elsewhere are to go in tests/fixtures/, which does not exist yet because no test uses such a file. The Verilog-A model (va/) and the LEF views (lef/) are added with the blocks they describe.

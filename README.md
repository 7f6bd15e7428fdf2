# ebes

ebes sizes receiver blocks on open process kits. A specification goes in, and transistor sizes come out of gm/ID tables and closed-form design equations. Every answer is then simulated in ngspice on the same kit and corner. Two blocks of a direct-conversion front end are carried to signed-off layout: the tail-less double-balanced Gilbert mixer and the gm-C channel filter, on IHP SG13G2 and on SKY130.

This release holds the gm/ID tables of both kits at every corner, with their lookup, the mixer sizer for both kits, the sized mixer drawn on SG13G2, and the mixer's benches. The sizer sizes the tail-less Gilbert cell with its replica bias, coupling capacitors and gate bias resistors from `designs/mixer.toml`, predicts its figures at every corner and writes its schematic, symbol and netlist. On SG13G2 the layout script draws the sized design, with its replica, bias resistors and MIM coupling capacitors, from the project's own layout primitives, as a half and its mirror image with the IF crossover and the LO straps drawn once over the whole cell. Two more sizes, a low-current and a high-linearity one, are drawn by the same script and held to drc, lvs and pex. signoff judges it and runs the conversion gain, two-tone, compression and supply current benches on the block's own reduction of Magic's extraction at five corners. The SKY130 design is judged on its schematic with the same benches. The SG13G2 block is handed over with its symbol, its LEF abstract, a Verilog-A model compiled by OpenVAF and a datasheet generated from a signoff run. The filter comes in a later release. Every figure of the specification that is not met yet stands in `signoff/pending`, which CI prints at the end of each run.

## Set-up

| command | what it does |
|---|---|
| `make design` | the main job: builds the tables, sizes the mixer on SG13G2, draws it from source and signs it off |
| `make check` | the tests: builds every table, sizes both kits, builds every view, layout and bench, runs pytest, the guard ring rule, signoff's drc and lvs on the layout at the edges of its ranges, drc, lvs and pex on the two other sizes, and the CG prediction test, runs `signoff run` on every configuration, then the check of the Verilog-A model, and prints the pending list |

Both install what they need into a virtual environment in `.venv` on first use. `.ci/run` calls `make check` and passes on a fresh clone with an empty HOME.

## Commands

| command | what it does |
|---|---|
| `ebes tables --kit KIT [--corner NAME]` | sweeps the kit's NMOS and PMOS in ngspice into gm/ID tables under `build/tables/KIT`, one for each corner of the locked limits files; `--kit` may repeat, and `make tables` builds both kits |
| `ebes charts --kit KIT` | draws ID/W, gm/gds and fT against gm/ID at tt into `build/charts`; it needs the optional `charts` extra (matplotlib), which `make install` installs |
| `ebes size mixer --kit KIT` | sizes the mixer from `designs/mixer.toml`, the locked limits and the tables, and writes `build/sized/mixer_KIT.json` with the predicted figures of every corner; it exits non-zero after writing when a prediction misses a binding limit |
| `ebes views mixer --kit KIT` | writes the schematic, symbol and netlist of a sized block under `build/views` |
| `ebes benches mixer --kit KIT` | renders the signoff decks of the cg, iip3, idd and p1db benches from a sized json into `build/benches/KIT`, with the predicted P1dB of each corner for the p1db sweep |
| `ebes reduce NETLIST --kit KIT --cell CELL --out FILE` | reduces Magic's extraction of a block to the project's own, which signoff simulates: the VSS wiring reduced exactly to the pieces that carry current, and couplings summed by pair of nets |
| `ebes model mixer --kit KIT --sized JSON [--figures VALUES_CSV] [--corner tt]` | writes the Verilog-A model of a sized block at one corner, with CG, IIP3, P1dB and current from signoff's `spec/values.csv` where it is given, and a spice wrapper named after the cell, and compiles the model with OpenVAF into `build/model`; `make model` builds the SG13G2 block's from the last signoff run |
| `make test-model` | fails, naming the figure, where the model's CG or IIP3 at tt lies more than 0.5 dB from signoff's figure after extraction, its IF phase more than 60 degrees from the reduced block's, or its current or IF common mode off the figures it was built from |
| `ebes datasheet mixer --kit sg13g2 [--run DIR]` | writes `doc/datasheet_mixer_sg13g2.rst` from a signoff run folder (by default `build/signoff/mixer_sg13g2`), with the layout plot and the gain chart in `doc/images`; `make datasheet` runs it |
| `make gain-sweep` | runs the conversion gain at tt on the reduced block with the LO fixed and one RF tone from 1140 to 3140 MHz, outside CI, into `doc/images/mixer_sg13g2_gain.csv` |
| `make test-cg-prediction` | simulates the schematic of both kits at every corner with the cg bench and fails, printing "CG prediction", where the simulated CG lies more than 1.5 dB from the sizer's prediction |
| `make nf-long` | runs the nf bench of both kits at every corner with a 3 us record (75 bins) in place of CI's 1 us, on the reduced SG13G2 block and the SKY130 schematic, outside CI, into `build/nf_long/KIT` |
| `make iip2` | runs the stretch iip2 row of the SG13G2 block with its ten mismatch samples at tt on the reduced block, outside CI, with `signoff/stretch/mixer_sg13g2_iip2.toml`, into `build/signoff/mixer_sg13g2_iip2` |
| `make crossings` | runs the long cg bench and the idd bench at every crossing of the operating range on both kits, outside CI, into `build/crossings/KIT` |
| `make designs` | sizes the low-current and high-linearity SG13G2 designs from `designs/mixer_low_current.toml` and `designs/mixer_high_linearity.toml` into `build/designs/NAME`, draws them and runs signoff's drc, lvs and pex on each with `signoff/designs/mixer_NAME.toml` |

`layout/mixer.py --sized JSON --out GDS` draws a sized SG13G2 design, and `make gds` draws the sizer's. `layout/lef.py` writes the LEF abstract of the drawn block, with a pin on each port's metal and every other piece of metal as an obstruction, and `make lef` writes the block's. `doc/tables.rst` describes the tables and the lookup that the sizer queries, `ebes.mos.Lookup`. `doc/mixer_sizer.rst` describes the sizer, its procedure and the predicted figures of both designs, `doc/mixer_layout.rst` the layout, `doc/mixer_benches.rst` the benches and the figures they give, `doc/mixer_noise.rst` the noise figure bench, `doc/crossings.rst` the crossings study, `doc/mixer_model.rst` the Verilog-A model, and `doc/ci_budget.rst` the cost of a simulation step and the time of CI. `doc/datasheet_mixer_sg13g2.rst` is the block's datasheet, and its first paragraph names the block that it describes.

## Sign-off

The block is judged by `signoff`, the machine's tested sign-off command. It runs the kit's DRC, Magic and Netgen for LVS, the extraction, the specification's benches, the rebuilt views and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and the block is not signed off. `signoff/edges/` holds two configurations that `make check` runs with `--only drc,lvs` on the layout redrawn at the edges of its ranges.

## Tools

| tool | version used | role |
|---|---|---|
| signoff | 1.6c | sign-off of the block |
| ngspice | 45 | simulation |
| KLayout | 0.30.8, and the klayout Python module 0.30.12 | layout scripts and the guard ring rule |
| xschem | 3.4.7 | schematics and their netlists |
| Magic | 8.3.629 | extraction, called by signoff |
| Netgen | 1.5.321 | LVS, called by signoff |
| OpenVAF-reloaded | as installed on the machine, which prints its version as unknown | compiles the Verilog-A model for ngspice |
| Python | 3.11 | ebes itself, with numpy, scipy, pandas, jinja2 and klayout from PyPI, and matplotlib for the charts |
| GNU make, patch, rsync | from Debian | the build and the planted faults |

The process kits are read from `$PDK_ROOT` (ihp-sg13g2 and sky130A). The layout scripts run in the virtual environment, whose klayout module comes from PyPI, and so do the tests that draw. Every package that pyproject.toml names is served by PyPI, so none is replaced.

## Layout of the repository

| path | holds |
|---|---|
| ebes/ | the package: kit modules, the gm/ID tables and their lookup, the sized design loader, view writers, the command line |
| designs/ | the mixer's specification for the sizer |
| layout/ | klayout.db primitives, the router and the mixer's layout script |
| rules/ | the project's own layout rule for the guard ring |
| benches/ | bench templates with their post scripts and the p1db sweep, the CG prediction test, the cost measurements of a simulation step and of the tables, and the operating-point comparison of the extracted block, and the side-by-side comparison of extracted netlists |
| xschem/, netlist/, lef/ | committed copies of the generated views, refreshed by `make views` |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | pytest, with own cases (among them the hand-sized core of the first release and the writer of the edge designs), fixtures and planted faults |
| doc/ | design notes, and the generated datasheet with its pictures in doc/images |

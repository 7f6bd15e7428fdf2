import argparse
import os
import sys

from ebes import kits, sized, tables
from ebes.errors import EbesError
from ebes.mixer import views as mixer_views

BLOCKS = ("mixer",)


class Parser(argparse.ArgumentParser):
    """Report a usage error in the same one line as any other failure."""

    def error(self, message):
        raise EbesError(message)


def sized_block(arguments):
    """The cell name and the sized design that a command's block, kit and --sized name."""
    if arguments.block not in BLOCKS:
        raise EbesError(f"unknown block {arguments.block!r}, expected one of {', '.join(BLOCKS)}")
    kits.load(arguments.kit)
    cell = f"{arguments.block}_{arguments.kit}"
    return cell, sized.load(arguments.sized or os.path.join("build", "sized", f"{cell}.json"))


def views(arguments):
    _, design = sized_block(arguments)
    for written in mixer_views.build(design, arguments.kit, arguments.out):
        print(written)


def size(arguments):
    from ebes.mixer import size as mixer_size

    if arguments.block not in BLOCKS:
        raise EbesError(f"unknown block {arguments.block!r}, expected one of {', '.join(BLOCKS)}")
    if arguments.jobs is not None and arguments.jobs < 1:
        raise EbesError(f"--jobs must be at least 1, got {arguments.jobs}")
    kits.load(arguments.kit)
    out = arguments.out or os.path.join("build", "sized", f"{arguments.block}_{arguments.kit}.json")
    missed = mixer_size.run(arguments.kit, arguments.design, arguments.limits, arguments.tables, out,
                            arguments.jobs)
    if missed:
        rows = ", ".join(sorted({f"{m['row']} at {m['corner']}" for m in missed}))
        raise EbesError(f"the design written to {out} is predicted to miss binding limits: {rows}")


def benches(arguments):
    from ebes.mixer import benches as mixer_benches

    _, design = sized_block(arguments)
    out = arguments.out or os.path.join("build", "benches", arguments.kit)
    for written in mixer_benches.write(design, out):
        print(written)


def model(arguments):
    from ebes.mixer import model as mixer_model

    cell, design = sized_block(arguments)
    out = arguments.out or os.path.join("build", "model", f"{cell}.va")
    written, found, model_parameters = mixer_model.build(design, arguments.kit, arguments.corner, arguments.limits,
                                                         arguments.figures, out)
    for path in written:
        print(path)
    note = mixer_model.early_compression(found, model_parameters)
    if note:
        print(note)


def reduce(arguments):
    from ebes import extraction

    try:
        with open(arguments.netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise EbesError(f"cannot read {arguments.netlist}: {error.strerror}") from None
    kit = kits.load(arguments.kit)
    reduced, summary = extraction.reduce(text, arguments.cell, kit.quiet_terminals, arguments.ground)
    os.makedirs(os.path.dirname(arguments.out) or ".", exist_ok=True)
    with open(arguments.out, "w") as handle:
        handle.write(reduced)
    print(f"{arguments.out}: {summary.devices} devices; {summary.resistors_out} of {summary.resistors_in} resistors, "
          f"{summary.ground_resistors} of them between {summary.ground_terminals} pieces of {arguments.ground} "
          f"and its port; {summary.couplings_kept} couplings kept by pair, {summary.couplings_grounded} of "
          f"{summary.capacitors_in} capacitors split to {arguments.ground}")


def build_tables(arguments):
    tables.build_all(arguments.kit, arguments.corner, arguments.out, arguments.limits, arguments.jobs)


def charts(arguments):
    from ebes import charts as design_charts

    kits.load(arguments.kit)
    for written in design_charts.write(arguments.kit, arguments.tables, arguments.out):
        print(written)


def datasheet(arguments):
    from ebes import datasheet as sheet

    if arguments.block not in BLOCKS:
        raise EbesError(f"unknown block {arguments.block!r}, expected one of {', '.join(BLOCKS)}")
    cell = f"{arguments.block}_{arguments.kit}"
    run = arguments.folder or os.path.join("build", "signoff", cell)
    out = arguments.out or os.path.join("doc", f"datasheet_{cell}.rst")
    sweep = arguments.sweep or os.path.join(arguments.images, f"{cell}_gain.csv")
    for written in sheet.build(arguments.kit, run, out, arguments.images, sweep):
        print(written)


def parser():
    top = Parser(prog="ebes", description="Sizing of receiver blocks on open process kits.")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("views", help="write the schematic, symbol and netlist of a sized block")
    command.add_argument("block", help="block name, such as mixer")
    command.add_argument("--kit", required=True, help="process kit, such as sg13g2")
    command.add_argument("--sized", help="sized json (default build/sized/BLOCK_KIT.json)")
    command.add_argument("--out", default=os.path.join("build", "views"), help="output folder (default build/views)")
    command.set_defaults(run=views)

    command = commands.add_parser("benches", help="render the signoff benches of a sized block")
    command.add_argument("block", help="block name, such as mixer")
    command.add_argument("--kit", required=True, help="process kit, such as sg13g2")
    command.add_argument("--sized", help="sized json (default build/sized/BLOCK_KIT.json)")
    command.add_argument("--out", help="output folder (default build/benches/KIT)")
    command.set_defaults(run=benches)

    command = commands.add_parser("model", help="write and compile the Verilog-A model of a sized block at one corner")
    command.add_argument("block", help="block name, such as mixer")
    command.add_argument("--kit", required=True, help="process kit, such as sg13g2")
    command.add_argument("--sized", help="sized json (default build/sized/BLOCK_KIT.json)")
    command.add_argument("--figures", help="signoff's values.csv, whose cg, iip3, p1db and current replace the prediction")
    command.add_argument("--corner", default="tt", help="corner of the locked limits file (default tt)")
    command.add_argument("--limits", default="signoff", help="folder of the locked limits files (default signoff)")
    command.add_argument("--out", help="the model's .va file, with its .spice and .osdi beside it "
                                       "(default build/model/BLOCK_KIT.va)")
    command.set_defaults(run=model)

    command = commands.add_parser("reduce", help="reduce Magic's extraction of a block to the project's own")
    command.add_argument("netlist", help="Magic's netlist, such as build/extracted/mixer_sg13g2.spice")
    command.add_argument("--cell", required=True, help="the block's subcircuit")
    command.add_argument("--kit", required=True, help="process kit, such as sg13g2")
    command.add_argument("--ground", default="VSS", help="the net merged into one node (default VSS)")
    command.add_argument("--out", required=True, help="the reduced netlist")
    command.set_defaults(run=reduce)

    command = commands.add_parser("size", help="size a block from the gm/ID tables and write its sized json")
    command.add_argument("block", help="block name, such as mixer")
    command.add_argument("--kit", required=True, help="process kit, such as sg13g2")
    command.add_argument("--design", default=os.path.join("designs", "mixer.toml"),
                         help="specification (default designs/mixer.toml)")
    command.add_argument("--limits", default="signoff", help="folder of the locked limits files (default signoff)")
    command.add_argument("--tables", default=os.path.join("build", "tables"), help="table folder (default build/tables)")
    command.add_argument("--out", help="sized json (default build/sized/BLOCK_KIT.json)")
    command.add_argument("--jobs", type=int, help="worker processes (default the cores this process may use)")
    command.set_defaults(run=size)

    command = commands.add_parser("tables", help="sweep the kit's devices into gm/ID tables, one for each corner")
    command.add_argument("--kit", required=True, action="append", help="process kit, such as sg13g2; may repeat")
    command.add_argument("--corner", action="append", help="corner of the locked limits files (default all); may repeat")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default the cores this process may use)")
    command.add_argument("--limits", default="signoff", help="folder of the locked limits files (default signoff)")
    command.add_argument("--out", default=os.path.join("build", "tables"), help="output folder (default build/tables)")
    command.set_defaults(run=build_tables)

    command = commands.add_parser("charts", help="draw design charts from the tt tables (needs the charts extra)")
    command.add_argument("--kit", required=True, help="process kit, such as sg13g2")
    command.add_argument("--tables", default=os.path.join("build", "tables"), help="table folder (default build/tables)")
    command.add_argument("--out", default=os.path.join("build", "charts"), help="output folder (default build/charts)")
    command.set_defaults(run=charts)

    command = commands.add_parser("datasheet", help="write a block's datasheet from a signoff run (needs the charts extra)")
    command.add_argument("block", help="block name, such as mixer")
    command.add_argument("--kit", required=True, help="process kit, such as sg13g2")
    command.add_argument("--run", dest="folder", help="signoff's run folder (default build/signoff/BLOCK_KIT)")
    command.add_argument("--out", help="the page (default doc/datasheet_BLOCK_KIT.rst)")
    command.add_argument("--images", default=os.path.join("doc", "images"),
                         help="folder of the pictures (default doc/images)")
    command.add_argument("--sweep", help="the gain sweep's csv (default IMAGES/BLOCK_KIT_gain.csv)")
    command.set_defaults(run=datasheet)
    return top


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        arguments.run(arguments)
    except (EbesError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"ebes: {message}", file=sys.stderr)
        return 1
    return 0

import argparse
import os
import sys
from pathlib import Path

from mamlog import design as design_module
from mamlog import files, netlist
from mamlog.kit import KitError


def parser():
    top = argparse.ArgumentParser(prog="mamlog", description="Netlists and layout of the sized LMV tile.")
    commands = top.add_subparsers(dest="command", required=True)
    helps = {
        "build": "write the netlists and the GDS files",
        "netlist": "write the netlists only",
        "layout": "write the GDS files only",
    }
    for name, text in helps.items():
        command = commands.add_parser(name, help=text, description=text[0].upper() + text[1:] + ".")
        command.add_argument("design", nargs="?", default="designs/lmv.toml", help="sized instance (default: %(default)s)")
        command.add_argument("--cells", default="cells", help="folder for the SPICE netlists (default: %(default)s)")
        command.add_argument("--gds", default="build/gds", help="folder for the GDS files (default: %(default)s)")

    text = "sweep the devices in ngspice and fit monomials to them"
    command = commands.add_parser("fit", help=text, description=text[0].upper() + text[1:] + ".")
    command.add_argument("--sweeps", default="build/fit", help="folder for the sweep files and runs (default: %(default)s)")
    command.add_argument("--table", default="models/fits.toml", help="fit table (default: %(default)s)")
    command.add_argument("--report", default="doc/fits.md", help="fit report (default: %(default)s)")
    command.add_argument("--only", nargs="+", metavar="SWEEP", help="these sweeps alone (with --check or --no-run)")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time (default: %(default)s)")
    command.add_argument("--no-run", action="store_true", help="fit the sweep files already in --sweeps")
    command.add_argument("--check", action="store_true",
                         help="compare the fits with the table and write nothing; exit 1 on a difference")

    text = "size the tile by geometric programming over the fits and write the sized instance"
    command = commands.add_parser("size", help=text, description=text[0].upper() + text[1:] + ".")
    command.add_argument("--base", default="designs/hand.toml",
                         help="design whose records the GP does not size (default: %(default)s)")
    command.add_argument("--out", default="designs/lmv.toml", help="sized instance (default: %(default)s)")
    command.add_argument("--report", help="prediction table in Markdown")
    command.add_argument("--fits", default="models/fits.toml", help="fit table (default: %(default)s)")
    command.add_argument("--commutation", default="models/commutation.toml",
                         help="frozen commutation factor (default: %(default)s)")
    command.add_argument("--limits", default="signoff/lmv.limits.toml",
                         help="the specification's limits (default: %(default)s)")
    command.add_argument("--cross-check", type=int, default=0, metavar="TRIALS",
                         help="run the optuna cross-check with this many trials after the GP")
    command.add_argument("--trace", action="store_true", help="print the solver's progress")

    text = "fit the commutation factor of the gain model over its reference instances in ngspice"
    command = commands.add_parser("commutation", help=text, description=text[0].upper() + text[1:] + ".")
    command.add_argument("--design", default="designs/hand.toml",
                         help="base of the reference instances (default: %(default)s)")
    command.add_argument("--table", default="models/commutation.toml", help="factor table (default: %(default)s)")
    command.add_argument("--runs", default="build/commutation", help="folder for the runs (default: %(default)s)")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time (default: %(default)s)")
    command.add_argument("--check", action="store_true",
                         help="rerun, compare with the table and write nothing; exit 1 on a difference")

    text = "compare the MOS PCell instances of each layout with its netlist"
    command = commands.add_parser("check", help=text, description=text[0].upper() + text[1:] + ".")
    command.add_argument("names", nargs="*", metavar="CELL", help="cells to check (default: every cell of the tile)")
    command.add_argument("--gds", required=True, help="folder of the GDS files")
    command.add_argument("--cells", required=True, help="folder of the SPICE netlists")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    if arguments.command == "fit":
        return fit(arguments)
    if arguments.command == "check":
        return check(arguments)
    if arguments.command == "size":
        return size(arguments)
    if arguments.command == "commutation":
        return commutation(arguments)
    netlists = arguments.command in ("build", "netlist")
    layouts = arguments.command in ("build", "layout")

    # Check the design and the kit, draw the layout and format every file before the first
    # one is written, so a refused design or a failed write leaves no file behind.
    try:
        design = design_module.load(arguments.design)
        contents = {}
        if layouts:
            from mamlog import layout  # klayout and the kit's PCells load only when needed

            gds = Path(arguments.gds)
            contents.update({gds / name: data for name, data in layout.streams(design).items()})
        if netlists:
            source = netlist.source_name(arguments.design)
            spice = Path(arguments.cells)
            contents.update({spice / name: text for name, text in netlist.texts(design, source).items()})
        written = files.write(contents)
    except (design_module.DesignError, KitError) as error:
        return fail(error, 2)
    except files.WriteError as error:
        return fail(error, 1)
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        return fail(f"{where}{error.strerror or error}", 1)

    for path in written:
        print(path)
    return 0


def fit(arguments):
    from mamlog.fit import command

    try:
        return command.main(arguments)
    except (command.FitFailure, KitError) as error:
        return fail(error, 1)
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        return fail(f"{where}{error.strerror or error}", 1)


def size(arguments):
    from mamlog.gp import command

    try:
        return command.main(arguments)
    except command.SizeFailure as error:
        print("mamlog: " + str(error), file=sys.stderr)
        return 1
    except (KitError, files.WriteError) as error:
        return fail(error, 1)


def commutation(arguments):
    from mamlog import commutation as command

    try:
        return command.main(arguments)
    except design_module.DesignError as error:
        return fail(error, 2)
    except (command.CommutationError, KitError) as error:
        return fail(error, 1)
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        return fail(f"{where}{error.strerror or error}", 1)


def check(arguments):
    from mamlog.layout import CELLS
    from mamlog.layout import check as layout_check

    status = 0
    for name in arguments.names or CELLS:
        try:
            faults = layout_check.check(name, arguments.gds, arguments.cells)
        except (layout_check.CheckError, KitError) as error:
            faults = [f"not checked: {error}"]
        except Exception as error:  # a crash fails its own cell, and the other cells are still checked
            faults = [f"not checked: {type(error).__name__}: {error}"]
        for fault in faults or ["pass"]:
            print(f"{name}: " + " ".join(str(fault).split()))
        status = 1 if faults else status
    return status


def fail(error, status):
    print("mamlog: " + " ".join(str(error).split()), file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())

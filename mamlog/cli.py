import argparse
import sys

from mamlog import design as design_module
from mamlog import netlist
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
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    netlists = arguments.command in ("build", "netlist")
    layouts = arguments.command in ("build", "layout")

    # Check the design and the kit, and draw the layout, before any netlist is written, so a
    # refused design leaves no file behind.
    try:
        design = design_module.load(arguments.design)
        if layouts:
            from mamlog import layout  # klayout and the kit's PCells load only when needed

            written = layout.write(design, arguments.gds)
        else:
            written = []
        if netlists:
            written += netlist.write(design, arguments.cells, source=arguments.design)
    except (design_module.DesignError, KitError) as error:
        print(f"mamlog: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"mamlog: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1

    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ======================================================================
# stream.py                 DEF and cell GDS to the block's GDS
# ======================================================================
"""Streams a routed DEF into GDS with KLayout, taking each placed cell's
layout from its own GDS file.

usage: $PYTHON_EXE block/stream.py --def DEF --lef LEF... --gds GDS...
       --map MAP --out GDS
"""

import argparse
import os
import re
import sys

import klayout.db as db


class StreamError(Exception):
    pass


def read_file(path, what):
    if not os.path.isfile(path):
        raise StreamError(f"no {what} at {path}")
    with open(path) as handle:
        return handle.read()


def def_masters(text, path):
    """Masters of the DEF's COMPONENTS, in order of first use."""
    match = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not match:
        raise StreamError(f"{path} has no COMPONENTS section")
    count = int(match.group(1))
    found = re.findall(r"^\s*-\s+\S+\s+(\S+)", match.group(2), re.M)
    if len(found) != count:
        raise StreamError(f"{path} declares {count} components and lists {len(found)}")
    masters = []
    for master in found:
        if master not in masters:
            masters.append(master)
    return masters


def cell_layouts(gds_files, masters):
    """One layout per GDS file; every master must be in exactly one."""
    layouts = []
    source = {}
    for path in gds_files:
        if not os.path.isfile(path):
            raise StreamError(f"no cell GDS at {path}")
        layout = db.Layout()
        layout.read(path)
        layouts.append(layout)
        for cell in layout.each_cell():
            if cell.name in masters and cell.name in source:
                raise StreamError(f"{cell.name} is in both {source[cell.name]} and {path}")
            source.setdefault(cell.name, path)
    missing = [master for master in masters if master not in source]
    if missing:
        raise StreamError("no GDS holds " + ", ".join(missing))
    return layouts


def stream(def_path, lef_files, gds_files, map_path, out_path):
    text = read_file(def_path, "DEF")
    for path in lef_files:
        read_file(path, "LEF")
    read_file(map_path, "layer map")
    masters = def_masters(text, def_path)
    layouts = cell_layouts(gds_files, masters)

    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = os.path.abspath(map_path)
    config.lef_files = [os.path.abspath(path) for path in lef_files]
    config.read_lef_with_def = False
    config.macro_layouts = layouts
    # Every macro from its FOREIGN layout, never from its LEF geometry
    config.macro_resolution_mode = 2
    config.dbu = 0.001
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(def_path, options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_path} gives {len(tops)} top cells, not one")
    top = tops[0]

    # A master with no geometry means the GDS was not used
    for master in masters:
        cell = layout.cell(master)
        if cell is None or cell.bbox().empty():
            raise StreamError(f"{master} has no layout in the streamed block")

    layout.write(out_path)
    return top.name, len(masters)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DEF to GDS with the cells' own layouts")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--map", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        top, count = stream(args.def_path, args.lef, args.gds, args.map, args.out)
    except StreamError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    print(f"stream: {top} with {count} masters written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

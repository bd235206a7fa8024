#!/usr/bin/env python3
"""Copy the named kit standard cells out of the kit's SPICE library."""

import argparse
import sys


def extract(library_text, names):
    wanted = {name.lower() for name in names}
    found = {}
    current = None
    lines = []
    for line in library_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower() if words[1].lower() in wanted else None
            lines = []
        if current is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                found[current] = "\n".join(lines) + "\n"
                current = None
    missing = sorted(wanted - set(found))
    if missing:
        raise ValueError("cells not in the library: " + ", ".join(missing))
    return "".join(found[name.lower()] for name in names)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        with open(args.library) as handle:
            text = extract(handle.read(), args.cells)
    except (OSError, ValueError) as error:
        print(f"model_kit_cells: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("* kit cells copied from " + args.library + "\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

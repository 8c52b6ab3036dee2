import argparse
import re
import shutil
import sys
from pathlib import Path

from swarm_tally import FlowError, liberty


def corners_built(views, name):
    found = sorted(re.fullmatch(rf"{re.escape(name)}__(.+)\.lib", path.name).group(1)
                   for path in (Path(views) / name).glob(f"{name}__*.lib"))
    if not found:
        raise FlowError(f"{Path(views) / name}: no Liberty file; run python -m swarm_tally.views {name} first")
    return found


def gather(names, views="build/views", out="build"):
    """One library per corner holding every cell, and the LEF, Verilog and datasheet of each cell, under out."""
    views, out = Path(views), Path(out)
    corners = {name: corners_built(views, name) for name in names}
    expected = corners[names[0]]
    for name, found in corners.items():
        if found != expected:
            raise FlowError(f"{name} is built at {', '.join(found)}, {names[0]} at {', '.join(expected)}; "
                            "every cell of a library needs every corner")
    written = []
    for corner in expected:
        path = out / "lib" / f"swarm_tally_{corner}.lib"
        liberty.merge([views / name / f"{name}__{corner}.lib" for name in names], path)
        written.append(path)
    for name in names:
        for suffix, folder in ((".lef", "lef"), (".v", "verilog"), (".md", "datasheets"), (".png", "datasheets")):
            source = views / name / f"{name}{suffix}"
            if not source.is_file():
                raise FlowError(f"{source}: not built")
            (out / folder).mkdir(parents=True, exist_ok=True)
            shutil.copy(source, out / folder / source.name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swarm_tally.library",
                                     description="Merge the cells' views into one library per corner.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--views", default="build/views")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        for path in gather(args.cells, args.views, args.out):
            print(f"library: {path}")
    except FlowError as error:
        print(f"library: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

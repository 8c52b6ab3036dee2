import re
import sys
from pathlib import Path

from swarm_tally import FlowError
from swarm_tally import conventions as cv

LEAST_POINTS = 2


def parse_lef(text, source="LEF"):
    """Macros of a LEF text: size in nm and each pin's Metal1 rectangles in nm."""
    macros = {}
    macro = pin = layer = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        head = words[0]
        try:
            if head == "MACRO":
                macro = {"size": None, "pins": {}}
                macros[words[1]] = macro
            elif head == "SIZE" and macro is not None:
                macro["size"] = (_nm(words[1]), _nm(words[3]))
            elif head == "PIN" and macro is not None:
                pin = words[1]
                macro["pins"][pin] = []
            elif head == "LAYER":
                layer = words[1]
            elif head == "RECT" and pin is not None and layer == "Metal1":
                x1, y1, x2, y2 = (_nm(w) for w in words[1:5])
                macro["pins"][pin].append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            elif head == "END" and len(words) > 1 and pin is not None and words[1] == pin:
                pin = None
            elif head == "OBS":
                pin = None
        except (IndexError, ValueError):
            raise FlowError(f"{source}:{number}: unreadable line: {raw.strip()}") from None
    if not macros:
        raise FlowError(f"{source}: no MACRO")
    return macros


def _nm(word):
    return round(float(word) * 1000)


def covered_points(rects, width):
    """Access points of a cell of this width (nm) that any of the rectangles covers."""
    if width % cv.SITE_WIDTH:
        raise FlowError(f"width {width} nm is not a whole number of sites")
    points = cv.access_points(width // cv.SITE_WIDTH)
    return [p for p in points if any(x1 <= p[0] <= x2 and y1 <= p[1] <= y2 for x1, y1, x2, y2 in rects)]


def check(macros):
    """Messages for every signal pin that covers fewer than two access points."""
    problems = []
    for name, macro in macros.items():
        if macro["size"] is None:
            problems.append(f"{name}: no SIZE")
            continue
        signals = [pin for pin in macro["pins"] if pin not in cv.SUPPLIES]
        if not signals:
            problems.append(f"{name}: no signal pin")
        for pin in signals:
            count = len(covered_points(macro["pins"][pin], macro["size"][0]))
            if count < LEAST_POINTS:
                problems.append(f"{name}/{pin}: covers {count} access point(s), needs {LEAST_POINTS}")
    return problems


def main(argv=None):
    paths = argv if argv is not None else sys.argv[1:]
    if not paths:
        print("usage: python -m swarm_tally.pins LEF ...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            problems = check(parse_lef(Path(path).read_text(), path))
        except (FlowError, OSError) as error:
            print(f"pins: {error}", file=sys.stderr)
            return 1
        for problem in problems:
            print(f"pins: {path}: {problem}")
        failed = failed or bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

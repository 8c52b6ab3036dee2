import re
from pathlib import Path

from swarm_tally import FlowError


def subckt_ports(path, name):
    """Port order of a subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: schematic not found")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    raise FlowError(f"{path}: no .subckt {name}")

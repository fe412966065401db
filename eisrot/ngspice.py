import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^(error|.*\berror:|.*timestep too small|.*singular matrix|.*no such vector)",
                     re.IGNORECASE | re.MULTILINE)


def signoff_environment():
    """Header, cell netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
    return tuple(Path(os.environ[name]) for name in names)


def corner_parameter(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}", default)
    if value is None:
        raise RuntimeError(f"SIGNOFF_{name.upper()} unset")
    return float(value)


def run(deck, folder):
    """Run one deck in batch mode; any error in its log is a failed run."""
    deck = Path(deck)
    log = Path(folder) / (deck.stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {deck.name}, see {log}")
    found = FAILURE.search(text)
    if found:
        raise RuntimeError(f"ngspice failed on {deck.name}: {found.group(0).strip()} (see {log})")
    return text

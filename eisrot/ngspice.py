import os
import re
import subprocess
import threading
from pathlib import Path

# A singular matrix during the operating point is a warning that gmin stepping recovers from.
FAILURE = re.compile(r"^(?:error|.*\berror:|.*timestep too small|.*no such vector).*$",
                     re.IGNORECASE | re.MULTILINE)
# status lists saves and breakpoints under one numbering, e.g. "2    stop when time > 2e-08".
BREAKPOINT = re.compile(r"^\s*(\d+)\s+stop\b", re.MULTILINE)


# Batch runs at once in one bench. The sign-off gives each bench one core, so a bench that ran two
# decks side by side would slow the long benches beside it; a run by hand may raise it (make sim).
DECKS = threading.BoundedSemaphore(int(os.environ.get("EISROT_DECKS", "1")))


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
    with DECKS, open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if found:
        raise RuntimeError(f"ngspice failed on {deck.name}: {found.group(0).strip()} (see {log})")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode} on {deck.name}, see {log}")
    return text


class Session:
    """ngspice in pipe mode, so a script can pause a transient, read it and resume."""

    MARK = "@@eisrot-done"

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.log = open(self.folder / (Path(deck).stem + ".log"), "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.started = False

    def command(self, line):
        self.process.stdin.write(f"{line}\necho {self.MARK}\n")
        self.process.stdin.flush()
        text = []
        for output in self.process.stdout:
            if output.strip() == self.MARK:
                break
            text.append(output)
        else:
            raise RuntimeError(f"ngspice stopped during '{line}', see {self.log.name}")
        text = "".join(text)
        self.log.write(text)
        found = FAILURE.search(text)
        if found:
            raise RuntimeError(f"ngspice failed on '{line}': {found.group(0).strip()} (see {self.log.name})")
        return text

    def advance(self, until):
        """Run or resume the transient until the given time."""
        # delete all would drop the save list too, and the run would then keep every node.
        for number in BREAKPOINT.findall(self.command("status")):
            self.command(f"delete {number}")
        self.command(f"stop when time > {until:.6g}")
        self.command("resume" if self.started else "run")
        self.started = True

    def cpu_seconds(self):
        """User and system CPU of the running ngspice, from /proc."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait()
        self.log.close()
        if self.process.returncode != 0:
            raise RuntimeError(f"ngspice exited {self.process.returncode}, see {self.log.name}")

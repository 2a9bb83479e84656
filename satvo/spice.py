# ==============================================================================
# spice.py : netlist joining and ngspice output reading
# ==============================================================================

import re
import subprocess
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*(\S+)(.*)$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*\b(timestep too small|singular matrix|no convergence|"
                    r"could not find a valid modelname|unknown subckt|measure .* failed)\b.*$")


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def without_subcircuits(text, names):
    """The netlist less the named subcircuits, so that another definition of them is simulated."""
    drop = {name.lower() for name in names}
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in drop:
            skipping = True
        elif skipping and head == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    if skipping:
        raise ValueError("a subcircuit has no .ends")
    return "\n".join(kept) + "\n"


def subcircuit_ports(text, name):
    """The ports of one subcircuit, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return [word for word in match[1].split() if "=" not in word]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def read_values(text, names):
    """The named 'name = number' values that ngspice printed; every name must be there once, as a number."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match[1].lower() not in names:
            continue
        name = match[1].lower()
        if not NUMBER.fullmatch(match[2]):
            raise SimulationError(f"{name} is not a number: {line.strip()}")
        if name in found:
            raise SimulationError(f"{name} was printed twice")
        found[name] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"ngspice printed no value for {', '.join(missing[:5])}")
    return found


def run(deck, folder, name):
    """Run one deck in batch mode and return its output; any error is raised."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    if match := ERRORS.search(output):
        raise SimulationError(f"ngspice: {match[0].strip()}")
    return output

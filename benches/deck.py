# ============================================================================
# deck.py             runs a command bench's ngspice deck, reads figures
# ============================================================================

import os
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def figures(text, names):
    """The named `name = number` lines of a run's output; a missing name or a
    value that is no number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} = {match.group(2)} is no number")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the ngspice output")
    return found


def supplied():
    """The corner's header and the cells netlist that signoff hands a command
    bench."""
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        cells = handle.read()
    return header, cells


def servo_with_integrator(cells):
    """Ports and body of amrx_servo, checked to hold its integrator nodes a1
    and a2, which a bench brings out as ports."""
    match = re.search(r"(?ms)^\.subckt amrx_servo (.*?)$(.*?)^\.ends\b[^\n]*", cells)
    if not match:
        raise BenchError("no amrx_servo in the netlist")
    body = match.group(2)
    for node in ("a1", "a2"):
        if not re.search(rf"(?m)^\S+(\s+\S+)*\s+{node}(\s|$)", body):
            raise BenchError(f"amrx_servo has no node {node}")
    return match.group(1), body


def run_in(folder, files):
    """Writes files (name: text, run.sp among them) into folder and runs
    ngspice there. A failed run, an error line or an operating point from the
    transient fallback fails; the log is kept as run.log."""
    os.makedirs(folder, exist_ok=True)
    for name, content in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(content)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0 or "Error" in output:
        raise BenchError(f"ngspice failed in {folder}, see run.log")
    if "Transient op" in output:
        raise BenchError(f"the point in {folder} came from ngspice's transient fallback, see run.log")
    return result.stdout

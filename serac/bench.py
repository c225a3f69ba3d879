"""Renders the ngspice decks in benches/ and runs them in a folder of their own."""

import os
import shutil
import subprocess

import jinja2

from serac import measure, params

KIT = "ihp-sg13g2"
TIME_LIMIT = 600  # s, one run; a deck here takes a few seconds


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def ngspice_dir():
    return os.path.join(pdk_root(), KIT, "libs.tech", "ngspice")


def models():
    return os.path.join(ngspice_dir(), "models")


def render(template, folder, name="bench.sp", **values):
    """Write benches/TEMPLATE, filled in with VALUES, to FOLDER/NAME and return its path."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(os.path.join(params.ROOT, "benches")),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    text = environment.get_template(template).render(models=models(), **values)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def read_subcircuit(netlist):
    """Name, ports and instances (name, nodes, subcircuit) of the one .subckt in NETLIST."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {netlist}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1:
        raise measure.MeasureError(f"{netlist} has {len(heads)} .subckt lines, expected one")
    instances = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "Xx":
            instances.append((words[0], words[1:-1], words[-1]))
    return heads[0][1], heads[0][2:], instances


def run(deck, required=(), time_limit=TIME_LIMIT):
    """Run DECK in batch mode in its own folder and return its printed results.

    Raises MeasureError when ngspice is missing, fails, runs past TIME_LIMIT (seconds) or leaves
    out a result.
    """
    if shutil.which("ngspice") is None:
        raise measure.MeasureError("ngspice is not on PATH")
    spiceinit = os.path.join(ngspice_dir(), ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise measure.MeasureError(f"kit .spiceinit not found at {spiceinit}")
    folder = os.path.dirname(os.path.abspath(deck))
    shutil.copy(spiceinit, folder)

    # The kit .spiceinit finds the OSDI models through PDK_ROOT and PDK, so both are set here
    # whatever the calling shell holds.
    environment = dict(os.environ, PDK_ROOT=pdk_root(), PDK=KIT)
    try:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, env=environment,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=time_limit)
    except subprocess.TimeoutExpired:
        raise measure.MeasureError(f"ngspice ran past {time_limit} s on {deck}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice exited with {result.returncode} on {deck}\n{output[-3000:]}")
    try:
        return measure.parse_results(output, required)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{deck}: {error}\n{output[-3000:]}") from None

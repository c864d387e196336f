"""A second characterisation of afkeep_inv_1 at tt by CharLib, the open characteriser
on PyPI, from the netlist that signoff extracted, for afkeep.char.compare.

    python -m afkeep.studies.charlib_run --python VENV/bin/python [--netlist build/extracted/afkeep_inv_1.spice]
                                          [--out build/charlib] [--tries 2]

CharLib and PySpice are installed in a virtual environment of their own, whose
interpreter is given with --python (default: $CHARLIB_PYTHON). That interpreter runs
this module again with --inside in the run folder, where CharLib reads lib.yml.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ..char import compare
from ..files import write_atomic

ROOT = Path(__file__).resolve().parents[2]
CELL = "afkeep_inv_1"
PORTS = ("A", "Y", "VDD", "VSS")
LIBRARY = "afkeep_charlib_tt"
RESULT = f"{CELL}_tt.lib"
VDD = 1.2
TEMPERATURE = 27
SLEWS = (0.02, 0.06, 0.15, 0.4, 1.0)
LOADS = (0.001, 0.004, 0.01, 0.025, 0.06)
TRIES = 2

# CharLib takes a slew as the whole 0 to 100 % ramp, so a 20 to 80 % slew S is given as S / 0.6
RAMP = 0.6

# CharLib's own step, a quarter of the fastest ramp, puts 12 % on the fastest fall_transition.
# At 0.1 ps no value moves by more than 0.07 % from its value at 0.5 ps.
STEP = 0.0005

MODELS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
          ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"),
          ("sg13g2_bondpad.lib", None))

# psp103_nqs only defines the kit's rf models, which the cell does not use. It is loaded so
# that they parse cleanly and every error that is left in a run can stop it.
OSDI = ("psp103.osdi", "psp103_nqs.osdi")

MEASURED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class CharlibError(RuntimeError):
    pass


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def check_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CharlibError(f"{path}: no netlist (run signoff extract signoff/afkeep.toml {CELL} first)")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    heads = [words for words in lines if words[:1] and words[0].lower() == ".subckt"]
    if len(heads) != 1 or heads[0][1:2] != [CELL]:
        raise CharlibError(f"{path}: not a flat netlist of {CELL} alone")
    ports = [word for word in heads[0][2:] if "=" not in word]
    if [port.upper() for port in ports] != list(PORTS):
        raise CharlibError(f"{path}: {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if not any(words[:1] and words[0].lower() == ".ends" for words in lines):
        raise CharlibError(f"{path}: .subckt {CELL} has no .ends, so the file is incomplete")
    return path.resolve()


def models():
    found = []
    for name, section in MODELS:
        path = kit() / "models" / name
        if not path.is_file():
            raise CharlibError(f"{path}: no such model file")
        found.append(f"{path} {section}" if section else str(path))
    return found


def spiceinit():
    lines = []
    for name in OSDI:
        path = kit() / "osdi" / name
        if not path.is_file():
            raise CharlibError(f"{path}: no such OSDI module")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines + ["set num_threads=1"]) + "\n"


def ramps():
    return [slew / RAMP for slew in SLEWS]


def config(netlist):
    """CharLib's lib.yml, with strings and lists written as JSON, which YAML reads as well."""
    text = json.dumps
    lines = ["settings:", f"  lib_name: {LIBRARY}", "  results_dir: results", "  simulator: ngspice-shared",
             "  units: {time: ns, voltage: V, current: uA, pulling_resistance: Ohm, capacitive_load: pF, "
             "leakage_power: nW, energy: pJ}",
             "  named_nodes:", f"    vdd: {{name: VDD, voltage: {VDD}}}", "    vss: {name: VSS, voltage: 0}",
             "  logic_thresholds: {low: 0.2, high: 0.8, high_to_low: 0.5, low_to_high: 0.5}",
             f"  temperature: {TEMPERATURE}", f"  nom_voltage: {VDD}", f"  nom_temperature: {TEMPERATURE}",
             "cells:", f"  {CELL}:", f"    netlist: {text(str(netlist))}", "    models:"]
    lines += [f"      - {text(model)}" for model in models()]
    lines += ["    inputs: [A]", "    outputs: [Y]", "    functions: [Y=!A]",
              f"    slews: {text(ramps())}", f"    loads: {text(list(LOADS))}", f"    simulation_timestep: {STEP}"]
    return "\n".join(lines) + "\n"


def versions(python):
    script = "import importlib.metadata as m; print(m.version('charlib'), m.version('PySpice'))"
    try:
        done = subprocess.run([python, "-c", script], capture_output=True, text=True)
    except OSError as error:
        raise CharlibError(f"{python}: cannot run it ({error.strerror})") from None
    words = done.stdout.split()
    if done.returncode != 0 or len(words) != 2:
        last = (done.stderr.strip().splitlines() or ["no output"])[-1]
        raise CharlibError(f"{python}: has no CharLib and PySpice ({last})")
    return words


def attempt(python, files, folder):
    """One CharLib run in an emptied folder, and the text and path of the Liberty file that it wrote."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    log = folder / "charlib.log"
    environment = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1", MPLBACKEND="Agg")
    with open(log, "w") as handle:
        status = subprocess.run([python, "-m", "afkeep.studies.charlib_run", "--inside", str(folder)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT, env=environment).returncode
    if status != 0:
        last = (log.read_text(errors="replace").strip().splitlines() or ["no output"])[-1]
        raise CharlibError(f"{log}: CharLib ended with status {status} ({last})")
    result = folder / "results" / f"{LIBRARY}.lib"
    if not result.is_file():
        raise CharlibError(f"{result}: CharLib wrote no Liberty file")
    return result.read_text(errors="replace"), result


def rewrite(text, source):
    """CharLib's Liberty with the cell's own name and the 20 to 80 % slews on the first axis."""
    cells = re.compile(r"\bcell\s*\(\s*\"?" + CELL.upper() + r"\"?\s*\)")
    if len(cells.findall(text)) != 1:
        raise CharlibError(f"{source}: not exactly one cell {CELL.upper()}")
    text = cells.sub(f"cell ({CELL})", text)

    def slews(match):
        found = []
        for word in match[1].split(","):
            value = compare.number(word, f"{source}: index_1")
            slew = [slew for slew, ramp in zip(SLEWS, ramps()) if abs(value - ramp) <= 1e-9 * ramp]
            if not slew:
                raise CharlibError(f"{source}: index_1 holds {word.strip()}, which is not a ramp of the grid")
            found.append(f"{slew[0]:g}")
        return f'index_1 ("{", ".join(found)}")'

    try:
        text = re.sub(r'\bindex_1\s*\(\s*"([^"]*)"\s*\)', slews, text)
        scales = compare.units(compare.parse(text, source), source)
        timings = compare.arcs(text, source, CELL)
    except compare.LibertyError as error:
        raise CharlibError(str(error)) from None
    if scales != (1.0, 1.0):
        raise CharlibError(f"{source}: the units are not 1 ns and 1 pF")
    if sorted(timings) != [("A", "Y")] or sorted(timings["A", "Y"]) != sorted(compare.TABLES):
        raise CharlibError(f"{source}: {CELL} has not exactly the four tables of A to Y")
    for name, table in timings["A", "Y"].items():
        grid = [round(value, 9) for value in table.slews], [round(value, 9) for value in table.loads]
        if grid != (list(SLEWS), list(LOADS)):
            raise CharlibError(f"{source}: {name} is not on the grid of {SLEWS} ns by {LOADS} pF")
        if any(value <= 0 for row in table.values for value in row):
            raise CharlibError(f"{source}: {name} holds a value that is not positive")
    return text


def run(python, netlist, out, tries=TRIES):
    if not python:
        raise CharlibError("no interpreter with CharLib: give --python or set CHARLIB_PYTHON")
    if tries < 1:
        raise CharlibError(f"--tries {tries}: at least one try is needed")
    out = Path(out)
    result = out / RESULT
    if result.exists():
        result.unlink()
    given, netlist = netlist, check_netlist(netlist)
    files = {"lib.yml": config(netlist), ".spiceinit": spiceinit()}
    charlib, pyspice = versions(python)
    for count in range(1, tries + 1):
        try:
            text, source = attempt(python, files, out / "run")
            break
        except CharlibError as error:
            print(f"charlib_run: try {count} of {tries}: {error}", file=sys.stderr)
            if count == tries:
                raise CharlibError(f"CharLib failed {tries} times, the last with {error}") from None
    head = (f"/* generated by afkeep.studies.charlib_run with CharLib {charlib} and PySpice {pyspice} from "
            f"{given} at tt, {VDD} V and {TEMPERATURE} C. Its index_1 holds the 20 to 80 % input slews, "
            f"which CharLib was given as ramps of slew / {RAMP} */\n")
    write_atomic(result, head + rewrite(text, source))
    return result


def measurements(lines, wanted):
    """{name: value} of the wanted .meas results in ngspice's output, each given exactly once."""
    wanted = [name.lower() for name in wanted]
    found = {}
    for line in lines:
        match = MEASURED.match(line)
        if match and match[1].lower() in wanted:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    for name in wanted:
        if len(found.get(name, [])) != 1:
            raise CharlibError(f"ngspice gave {len(found.get(name, []))} values of the measurement {name}")
    return {name: values[0] for name, values in found.items()}


def inside(folder):
    """CharLib in this interpreter, with the measurements that PyPI's PySpice leaves out."""
    from PySpice.Probe.WaveForm import Analysis
    from PySpice.Spice.NgSpice.Shared import NgSpiceShared
    from PySpice.Spice.NgSpice.Simulation import NgSpiceSharedCircuitSimulator
    from charlib.characterizer import run as charlib

    load, simulate, lookup = NgSpiceShared.load_circuit, NgSpiceSharedCircuitSimulator._run, Analysis.__getitem__

    # PySpice logs ngspice's parse errors and goes on, so they stop the run here
    def checked_load(self, circuit):
        load(self, circuit)
        errors = [line for line in self._stderr if not line.startswith("Warning:")]
        if errors:
            raise CharlibError("ngspice: " + "; ".join(errors[:3]))

    # CharLib reads .meas results from the analysis, which PySpice 1.5 only prints
    def measured_run(self, method, *args, **kwargs):
        analysis = simulate(self, method, *args, **kwargs)
        wanted = [measure.parameters[1] for measure in self._measures]
        analysis.measurements = measurements(self._ngspice_shared._stdout, wanted)
        return analysis

    def measured_lookup(self, name):
        if isinstance(name, str) and name.lower() in getattr(self, "measurements", {}):
            return self.measurements[name.lower()]
        return lookup(self, name)

    NgSpiceShared.load_circuit = checked_load
    NgSpiceSharedCircuitSimulator._run = measured_run
    Analysis.__getitem__ = measured_lookup
    sys.argv = ["charlib", "run", str(folder)]
    charlib.main()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m afkeep.studies.charlib_run")
    parser.add_argument("--python", default=os.environ.get("CHARLIB_PYTHON"),
                        help="interpreter of CharLib's environment (default: $CHARLIB_PYTHON)")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--out", default="build/charlib")
    parser.add_argument("--tries", type=int, default=TRIES)
    parser.add_argument("--inside", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.inside:
        inside(args.inside)
        return 0
    try:
        result = run(args.python, args.netlist, args.out, args.tries)
    except (OSError, CharlibError) as error:
        print(f"charlib_run: {error}", file=sys.stderr)
        return 2
    print(f"wrote {result}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

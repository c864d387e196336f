import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_TYPICAL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CORNERS = ["tt", "ss", "fs"]

# ABC's own words when a library is too small for its mapper
TOO_FEW_CLASSES = "Library with only 2 cell classes cannot be used"

SMALL = """module small(input a, input b, output y, output z);
  assign y = ~a;
  assign z = a & b;
endmodule
"""


def kit_typical():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_TYPICAL)


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not installed")


@pytest.mark.parametrize("corner", CORNERS)
def test_abc_reads_the_library(tmp_path, corner):
    # the Liberty reader of ABC stops on an assertion when a table's index counts differ from its template's
    tool("yosys-abc")
    path = ROOT / f"lib/afkeep_{corner}.lib"
    assert path.exists(), f"{path} is missing"
    result = subprocess.run(["yosys-abc", "-c", f"read_lib {path}"], cwd=tmp_path, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and "Assertion" not in log, f"yosys-abc exited with {result.returncode}:\n{log}"


def synthesise(tmp_path, files):
    tool("yosys")
    for path in files:
        assert path.exists(), f"{path} is missing"
    (tmp_path / "small.v").write_text(SMALL)
    script = ("".join(f"read_liberty -lib {path}; " for path in files) + "read_verilog small.v; synth -top small; "
              + "abc " + " ".join(f"-liberty {path}" for path in files))

    # Yosys keeps converted libraries in a cache under TMPDIR, so each run gets its own to read the files afresh.
    # With TERM unset or dumb, Yosys and its ABC process wait on each other for good when the output is piped,
    # as in CI, so TERM is set.
    result = subprocess.run(["yosys", "-p", script], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR=str(tmp_path), TERM="xterm"))
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_maps_beside_the_kit(tmp_path, corner):
    code, log = synthesise(tmp_path, [ROOT / f"lib/afkeep_{corner}.lib", kit_typical()])
    assert code == 0, f"yosys exited with {code}:\n{log[-4000:]}"


@pytest.mark.parametrize("corner", CORNERS)
def test_yosys_maps_alone(tmp_path, corner):
    code, log = synthesise(tmp_path, [ROOT / f"lib/afkeep_{corner}.lib"])
    if code != 0 and TOO_FEW_CLASSES in log and "Assertion" not in log:
        pytest.xfail("listed miss library:liberty:abc_alone: afkeep_inv_1 and afkeep_and2dr_1 are too few cell "
                     "classes for ABC's mapper")
    assert code == 0, f"yosys exited with {code}:\n{log[-4000:]}"

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT_TYPICAL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

SMALL = """module small(input a, input b, output y, output z);
  assign y = ~a;
  assign z = a & b;
endmodule
"""

# ABC's own words when a library is too small for its mapper
TOO_FEW_CLASSES = "Library with only 2 cell classes cannot be used"


def kit_typical():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_TYPICAL)


@pytest.mark.parametrize("beside_kit", [False, True], ids=["alone", "beside_kit"])
@pytest.mark.parametrize("corner", ["tt", "ss", "fs"])
def test_yosys_maps_with_the_library(tmp_path, corner, beside_kit):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    files = [ROOT / f"lib/afkeep_{corner}.lib"] + ([kit_typical()] if beside_kit else [])
    for path in files:
        assert path.exists(), f"{path} is missing"
    (tmp_path / "small.v").write_text(SMALL)
    script = ("".join(f"read_liberty -lib {path}; " for path in files) + "read_verilog small.v; synth -top small; "
              + "abc " + " ".join(f"-liberty {path}" for path in files))

    # Yosys keeps converted libraries in a cache under TMPDIR, so each run gets its own to read the files afresh
    result = subprocess.run(["yosys", "-p", script], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR=str(tmp_path)))
    log = result.stdout + result.stderr
    if not beside_kit and result.returncode != 0 and TOO_FEW_CLASSES in log and "Assertion" not in log:
        pytest.xfail("ABC reads the file, but its mapper refuses a library of two cell classes, and the only "
                     "mappable Afkeep cells are afkeep_inv_1 and afkeep_and2dr_1")
    assert result.returncode == 0, f"yosys exited with {result.returncode}:\n{log[-4000:]}"

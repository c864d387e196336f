import os
import re
from pathlib import Path

import pytest

from afkeep import build
from afkeep.block import platform
from afkeep.studies import charlib_run, pinaccess, sizing

ROOT = Path(__file__).resolve().parents[1]
MODULES = sorted([*(ROOT / "afkeep/studies").glob("*.py"), *(ROOT / "afkeep/block").glob("*.py")])

NETLIST = """* afkeep_inv_1, written for a test
.subckt afkeep_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends afkeep_inv_1
"""

LEF = """MACRO cell
  SIZE 2.4 BY 5.46 ;
  PIN A
    USE SIGNAL ;
  END A
END cell
"""

POINTS = """units 1000
die 0 0 2400 10920
tracks Metal2 240 720 1200 1680 2160
master cell CORE 2400
inst cell_R0 cell R0 0 0
pin cell_R0 A 2
point cell_R0 A 240 2100 Metal1 U 1
point cell_R0 A 720 2100 Metal1 U 0
inst cell_MX cell MX 0 5460
pin cell_MX A 2
point cell_MX A 240 3360 Metal1 U 1
point cell_MX A 720 3360 Metal1 U 0
end
"""


def program(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return path


def touch(root, relatives):
    for relative in relatives:
        (root / relative).parent.mkdir(parents=True, exist_ok=True)
        (root / relative).write_text(f"{root.name} {relative}\n")
    return root


@pytest.mark.parametrize("path", MODULES, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_a_fixed_path_is_only_the_default_of_an_unset_variable(path):
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if "/opt/" in line:
            assert re.search(r'os\.environ\.get\("(PDK_ROOT|FLOW_HOME)", "/opt/[^"]+"\)', line), \
                f"{path.name} line {number}"


def test_the_defaults_hold_only_while_the_variables_are_unset(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert sizing.kit() == charlib_run.kit() == Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice")
    assert pinaccess.kit_tech_lef() == Path("/opt/orfs/flow") / pinaccess.TECH_LEF
    assert platform.kit_platform() == Path("/opt/orfs/flow") / platform.KIT_PLATFORM

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    assert sizing.kit() == charlib_run.kit() == tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice"
    assert pinaccess.kit_tech_lef() == tmp_path / "flow" / pinaccess.TECH_LEF
    assert platform.kit_platform() == tmp_path / "flow" / platform.KIT_PLATFORM


def test_sizing_writes_the_kit_of_pdk_root_into_its_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    (tmp_path / "log.txt").write_text("\n".join(f"{name} = 1.5" for name in sizing.FIGURES["chain8"]) + "\n")
    program(tmp_path / "bin", "ngspice", f"cat {tmp_path / 'log.txt'}")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    sizing.run(tmp_path / "run", "chain8", "tt", {})
    models = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice"
    assert f"\n.lib {models}/models/cornerMOSlv.lib mos_tt\n" in (tmp_path / "run/run.sp").read_text()
    assert (tmp_path / "run/.spiceinit").read_text().startswith(f"osdi '{models}/osdi/psp103.osdi'\n")


def test_charlib_run_writes_the_kit_of_pdk_root_into_its_run(tmp_path, monkeypatch):
    models = tmp_path / "pdk/ihp-sg13g2/libs.tech/ngspice"
    touch(models, [f"models/{name}" for name, _ in charlib_run.MODELS] + [f"osdi/{name}" for name in charlib_run.OSDI])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    netlist = tmp_path / "afkeep_inv_1.spice"
    netlist.write_text(NETLIST)

    # the stand-in answers the version question and fails the run, after the run folder is written
    python = program(tmp_path / "bin", "python", 'if [ "$1" = "-c" ]; then echo "1.0.0 1.5"; exit 0; fi\nexit 1')
    with pytest.raises(charlib_run.CharlibError, match="CharLib failed 1 times"):
        charlib_run.run(str(python), netlist, tmp_path / "out", tries=1)
    config = (tmp_path / "out/run/lib.yml").read_text()
    assert f'      - "{models}/models/cornerMOSlv.lib mos_tt"\n' in config
    assert f"osdi '{models}/osdi/psp103.osdi'\n" in (tmp_path / "out/run/.spiceinit").read_text()


def test_pinaccess_takes_the_technology_lef_from_flow_home(tmp_path, monkeypatch):
    tech = touch(tmp_path / "flow", [pinaccess.TECH_LEF]) / pinaccess.TECH_LEF
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    lef, tracks, points = tmp_path / "cells.lef", tmp_path / "tracks.tcl", tmp_path / "given.txt"
    lef.write_text(LEF)
    tracks.write_text("make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42\n")
    points.write_text(POINTS)
    openroad = program(tmp_path / "bin", "openroad",
                       f'[ "$PINACCESS_TECH_LEF" = "{tech.resolve()}" ] || exit 3\ncp {points} "$PINACCESS_POINTS"')
    arguments = ["--lef", str(lef), "--tracks", str(tracks), "--out", str(tmp_path / "run"), "--openroad", str(openroad)]
    assert pinaccess.main(arguments) == 0
    assert f" with {tech} and {tracks}," in (tmp_path / "run/report.txt").read_text()


@pytest.fixture(scope="module")
def views(library, tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    build.write(library, folder)
    return folder


def platform_arguments(views, out):
    return ["--out", str(out), "--lef", str(views / "lef/afkeep.lef"), "--tracks", str(views / "lef/afkeep_tracks.tcl"),
            "--gds", str(views / "gds"), "--lib", str(ROOT / "lib")]


def test_platform_copies_the_kit_platform_under_flow_home(views, tmp_path, monkeypatch):
    kit = touch(tmp_path / "flow" / platform.KIT_PLATFORM, platform.KIT_FILES)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    out = tmp_path / "platform"
    assert platform.main(platform_arguments(views, out)) == 0
    for relative in platform.KIT_FILES:
        assert (out / relative).read_text() == (kit / relative).read_text() == f"ihp-sg13g2 {relative}\n"


def test_platform_names_the_missing_kit_under_flow_home(views, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    out = tmp_path / "platform"
    assert platform.main(platform_arguments(views, out)) == 2
    missing = tmp_path / "nokit" / platform.KIT_PLATFORM
    assert f"the kit platform {missing} is not a folder" in capsys.readouterr().err
    assert not out.exists()

"""The behavioural loop (model/, benches/loop_bhv.sp) locks at tt from its preset with a 50 ps error."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
HEADER = [
    f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
    f".lib {KIT}/libs.tech/ngspice/models/cornerRES.lib res_typ",
    f".lib {KIT}/libs.tech/ngspice/models/cornerCAP.lib cap_typ",
    f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ".param vdd=2.5 vlogic=1.2",
]


@pytest.fixture(scope="module")
def run_folder():
    folder = ROOT / "build" / "loop_bhv"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    subprocess.run(["make", "-C", str(ROOT / "model"), "osdi", f"BUILD={folder}"], check=True)
    init = ["set num_threads=1"]
    init += [f"osdi '{KIT}/libs.tech/ngspice/osdi/{name}.osdi'" for name in ("psp103", "r3_cmc")]
    init += [f"osdi '{folder}/{name}.osdi'" for name in ("ring_bhv", "cp_bhv", "edge_watch")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    bench = (ROOT / "benches" / "loop_bhv.sp").read_text().splitlines()
    body = [line.replace("../model/", f"{ROOT}/model/").replace("../circuits/", f"{ROOT}/circuits/")
            for line in bench[1:]]
    (folder / "loop.sp").write_text("\n".join([bench[0]] + HEADER + body) + "\n")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loop.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, "ngspice failed on the behavioural loop"
    return folder


def test_behavioural_loop_locks(run_folder):
    figures = measure.loop_figures(measure.read_named(run_folder / "loop_bhv.dat"))
    assert abs(figures["initial_error_ps"]) >= 30
    assert figures["settled_ps"] <= 2.0
    assert figures["slip_v"] < 0.6

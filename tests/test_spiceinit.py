# ----------------------------------------------------------------------------
# test_spiceinit.py: the committed .spiceinit finds the kit through $PDK_ROOT
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

from onarx import spice

ROOT = Path(__file__).resolve().parent.parent


def run_at(folder, pdk_root):
    shutil.copy(ROOT / ".spiceinit", folder / ".spiceinit")
    (folder / "t.sp").write_text(
        "diode-connected hv nmos\n"
        f".lib {spice.MODELS / 'cornerMOShv.lib'} mos_tt\n"
        "v1 d 0 1\nxm d d 0 0 sg13_hv_nmos w=1u l=1u\n"
        ".control\nop\nprint i(v1)\n.endc\n.end\n")
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=60)


def test_kit_found_where_pdk_root_points(tmp_path):
    # the kit reached through a folder of another name still loads
    elsewhere = tmp_path / "kits"
    elsewhere.mkdir()
    (elsewhere / "ihp-sg13g2").symlink_to(spice.KIT)
    result = run_at(tmp_path, elsewhere)
    assert "i(v1) = -" in result.stdout
    assert "error" not in (result.stdout + result.stderr).lower()


def test_no_kit_under_pdk_root_fails(tmp_path):
    result = run_at(tmp_path, tmp_path / "nokit")
    assert "couldn't be loaded" in result.stdout + result.stderr

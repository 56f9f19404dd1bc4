# ----------------------------------------------------------------------------
# spice.py: run ngspice on the kit's models
# ----------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"


class SimulationError(RuntimeError):
    pass


def model_header(process="tt", res="typ", cap="typ"):
    """Model library lines of one corner, without mismatch."""
    return "\n".join([
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerMOShv.lib'} mos_{process}",
        f".lib {MODELS / 'cornerRES.lib'} res_{res}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_{cap}",
    ])


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in ("psp103.osdi", "r3_cmc.osdi")]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", limit=600):
    """Run one deck in batch mode in its own folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=limit)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "error" in log.lower().replace("errors: 0", ""):
        raise SimulationError(f"ngspice failed on {deck}, see {name}.log")
    return log

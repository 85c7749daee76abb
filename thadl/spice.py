"""ngspice runs with the kit's models"""

import os
import re
import shutil
import subprocess
from pathlib import Path


# ngspice exits 0 after many faults, so the log is read as well
FAULTS = re.compile(r"^\s*error\b|\berror:|ignored!|could not find|aborted|interrupted|"
                    r"timestep too small|singular matrix", re.I | re.M)


THREADS = "set num_threads=1"


class SpiceError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"PDK_ROOT is {root}, but {kit} does not exist")
    return kit


def run(deck, folder, files=None):
    """Run one deck in a clean folder of its own, on one thread; the log is folder/ngspice.log."""
    kit = kit_root()
    folder = Path(folder)
    if not Path(deck).is_file():
        raise SpiceError(f"no deck {deck}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # keep the kit's settings and add one thread, so that no deck has to carry the line
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(spiceinit.rstrip("\n") + "\n" + THREADS + "\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder,
                                env=environment, stdout=stream, stderr=subprocess.STDOUT)
    fault = FAULTS.search(log.read_text(errors="replace"))
    if result.returncode or fault:
        reason = fault.group(0).strip() if fault else f"exit code {result.returncode}"
        raise SpiceError(f"ngspice failed in {folder} ({reason}); see {log}")
    return folder

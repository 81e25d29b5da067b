import os
import shutil
import subprocess


def run_case(deck, folder):
    """Copy a hand-written deck into folder and run it there in batch mode."""
    shutil.copy(deck, folder)
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=environment, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return folder

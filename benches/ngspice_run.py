"""One ngspice batch run of a deck written into a run folder, failing on any simulator error."""

import os
import re
import subprocess

FAILED = re.compile(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted")


def run_deck(folder, name, text):
    """Writes NAME.cir, runs it in the folder and returns the log, or raises RuntimeError."""
    path = os.path.join(folder, name + ".cir")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    text = open(log, errors="replace").read()
    if done.returncode != 0 or FAILED.search(text):
        raise RuntimeError(f"ngspice failed in {log}")
    return text

# ============================================================================
# ac.py  static closed-loop gain against frequency
# ============================================================================
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from datasheet.sources import SourceError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

# The stab bench's own deck at each corner, with its control block replaced by
# one sweep of the static closed loop. Its chopping clock is held high, so the
# choppers are static.
CONTROL = [".control",
           "alterparam vsig=1",
           "reset",
           "ac dec 20 1 1meg",
           "wrdata gain_ac.txt v(outp)-v(outn) v(bsp)-v(bsn)",
           ".endc"]
TIME_LIMIT = 300


def make_deck(stab_run, folder):
    """The sweep deck of one corner, from the sign-off run's stab deck and its cells."""
    deck, cells = Path(stab_run) / "run.sp", Path(stab_run) / "cells.spice"
    for needed in (deck, cells):
        if not needed.is_file():
            raise SourceError(f"{needed}: no such file")
    lines = deck.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SourceError(f"{deck}: not one .control block")
    if not any(line.lower().startswith(".param") and "vsig=" in line for line in lines):
        raise SourceError(f"{deck}: no vsig parameter to turn the bridge signal on")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac.sp").write_text("\n".join(lines[:starts[0]] + CONTROL + lines[ends[0] + 1:]) + "\n")
    (folder / "cells.spice").write_text(cells.read_text())
    return folder / "ac.sp"


def closed_loop(path):
    """Frequencies and gain in dB of a sweep."""
    try:
        frequency, (output, source) = measure.read_wrdata(path, 2, complex_values=True)
    except measure.MeasureError as error:
        raise SourceError(str(error)) from None
    if np.any(np.abs(source) <= 0):
        raise SourceError(f"{path}: the source carries no signal at some frequency")
    return frequency, 20 * np.log10(np.abs(output) / np.abs(source))


def bandwidth(frequency, gain_db, reference=500.0):
    """The first frequency above the reference where the gain has fallen 3 dB under its value there."""
    frequency, gain_db = np.asarray(frequency, float), np.asarray(gain_db, float)
    index = int(np.argmin(np.abs(frequency - reference)))
    if abs(frequency[index] / reference - 1) > 0.05:
        raise SourceError(f"the sweep has no point near {reference:g} Hz")
    floor = gain_db[index] - 3
    for later in range(index + 1, len(frequency)):
        if gain_db[later] <= floor < gain_db[later - 1]:
            share = (gain_db[later - 1] - floor) / (gain_db[later - 1] - gain_db[later])
            return float(np.exp(np.log(frequency[later - 1]) + share * np.log(frequency[later] / frequency[later - 1])))
    raise SourceError("the gain never falls 3 dB within the sweep")


def run_decks(decks, spiceinit, jobs=3):
    """ngspice on each deck in its folder, a few at a time; a failed or slow run fails."""
    pending, running, seconds = list(decks), [], {}
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(spiceinit).resolve()), OMP_NUM_THREADS="1")
    while pending or running:
        while pending and len(running) < jobs:
            deck = pending.pop(0)
            log = open(deck.parent / "ac.log", "w")
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                       stderr=subprocess.STDOUT, env=environment)
            running.append((deck, process, log, time.monotonic()))
        time.sleep(0.5)
        for entry in list(running):
            deck, process, log, start = entry
            if process.poll() is None:
                if time.monotonic() - start > TIME_LIMIT:
                    process.kill()
                    process.wait()
                    log.close()
                    raise SourceError(f"{deck}: ngspice ran over {TIME_LIMIT} s")
                continue
            log.close()
            running.remove(entry)
            seconds[deck] = time.monotonic() - start
            text = (deck.parent / "ac.log").read_text(errors="replace")
            if process.returncode != 0 or re.search(r"^\s*error|error:", text, re.IGNORECASE | re.MULTILINE):
                raise SourceError(f"{deck}: ngspice failed, see {deck.parent / 'ac.log'}")
    return seconds

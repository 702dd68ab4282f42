# ============================================================================
# logic.py  trim logic testbench in Icarus, and its figures
# ============================================================================
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import boundary  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
KIT_VERILOG  = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES      = ["rtl/trim_ctrl.sv", "rtl/trim_cosim.sv", "rtl/tb/analog_path.sv", "rtl/tb/trim_bench.sv"]
TOP          = "trim_bench"
FIGURES      = ["cases", "failures", "reset_unknown_outputs"]
TIME_LIMIT   = 300

# The kit cells are compiled with their power pins, so that VPWR and VGND are
# checked as the netlist wires them.
DEFINES      = ["-DFUNCTIONAL", "-DUSE_POWER_PINS", "-DUNIT_DELAY=#1"]

# Icarus widens the sensitivity of always_comb blocks that select bits of a
# struct or a vector, and says so. That is harmless for a block whose result
# depends only on its inputs; any other "sorry" is a construct it left out.
HARMLESS     = re.compile(r"sorry: constant selects in always_\* processes are not (fully|currently) supported")


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading Icarus output
# ----------------------------------------------------------------------------

def check_compile(log):
    """Unsupported constructs other than the widened sensitivity void the build."""
    for line in log.splitlines():
        if re.search(r"\b(error|sorry)\b", line, re.I) and not HARMLESS.search(line):
            raise LogicError(f"iverilog: {line.strip()}")


def read_figures(log):
    """Figures of the testbench from its "logic:" lines; anything unread or missing fails."""
    figures, failures_listed, unknown_listed, ended = {}, 0, 0, False
    for line in log.splitlines():
        if re.match(r"^\s*(ERROR|FATAL|SORRY|Internal error|VVP error)", line, re.I):
            raise LogicError(f"vvp: {line.strip()}")
        if not line.startswith("logic:"):
            continue
        if ended:
            raise LogicError("output after the end line")
        text = line[len("logic:"):].strip()
        match = re.fullmatch(r"(\w+) = (\d+)", text)
        if match:
            if match[1] in figures:
                raise LogicError(f"{match[1]} printed twice")
            figures[match[1]] = int(match[2])
        elif text.startswith("fail "):
            failures_listed += 1
        elif text.startswith("unknown "):
            unknown_listed += 1
        elif text == "end":
            ended = True
        else:
            raise LogicError(f"unread line: {line.strip()}")
    if not ended:
        raise LogicError("the testbench did not reach its end")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LogicError(f"no figure for {', '.join(missing)}")
    if (figures["failures"] > 0) != (failures_listed > 0):
        raise LogicError(f"{figures['failures']} failures counted and {failures_listed} listed")
    if (figures["reset_unknown_outputs"] > 0) != (unknown_listed > 0):
        raise LogicError(f"{figures['reset_unknown_outputs']} unknown outputs counted and {unknown_listed} listed")
    return {name: figures[name] for name in FIGURES}


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def run(folder):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_VERILOG
    libraries = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for path in libraries:
        if not path.is_file():
            raise LogicError(f"{path}: no such file")
    netlist = folder / "hammer_slice.v"
    boundary.write(netlist)

    image = folder / "trim_bench.vvp"
    for stale in (image, folder / "iverilog.log", folder / "trim_bench.log"):
        stale.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", *DEFINES, "-s", TOP, "-o", str(image),
               *map(str, libraries), *(str(ROOT / source) for source in SOURCES), str(netlist)]
    built = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    (folder / "iverilog.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise LogicError(f"iverilog exited with {built.returncode}, see {folder / 'iverilog.log'}")
    check_compile(built.stdout + built.stderr)

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIME_LIMIT,
                         cwd=folder)
    log = ran.stdout + ran.stderr
    (folder / "trim_bench.log").write_text(log)
    if ran.returncode != 0:
        raise LogicError(f"vvp exited with {ran.returncode}, see {folder / 'trim_bench.log'}")
    return read_figures(log), log


def main(argv):
    options = argparse.ArgumentParser(description="trim logic testbench in Icarus")
    options.add_argument("--folder", help="working folder, $SIGNOFF_DIR when not given")
    options.add_argument("--report", action="store_true", help="the listed failures and unknown outputs first")
    arguments = options.parse_args(argv)
    try:
        folder = Path(arguments.folder or os.environ["SIGNOFF_DIR"])
        figures, log = run(folder)
    except (LogicError, boundary.BoundaryError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    if arguments.report:
        print("\n".join(line for line in log.splitlines() if line.startswith(("logic: fail ", "logic: unknown "))))
    print("\n".join(f"{name} = {value}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

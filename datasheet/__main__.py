# ============================================================================
# __main__.py  make datasheet: tables and plots from a sign-off run
# ============================================================================
import argparse
import shutil
import sys
from pathlib import Path

from datasheet import ac, tables
from datasheet.sources import SourceError


def main(argv):
    options = argparse.ArgumentParser(prog="python3 -m datasheet", description="datasheet tables and plots")
    options.add_argument("--signoff", type=Path, required=True, help="the folder that holds hammer_slice/ and gm1/")
    options.add_argument("--run", required=True, help="the run's name, as the tables cite it")
    options.add_argument("--out", type=Path, default=Path("doc/datasheet"))
    options.add_argument("--work", type=Path, default=Path("build/datasheet"))
    options.add_argument("--spiceinit", type=Path, required=True, help="the folder that holds .spiceinit")
    options.add_argument("--jobs", type=int, default=3)
    arguments = options.parse_args(argv)
    try:
        if not arguments.run.strip():
            raise SourceError("the run has no name")
        if not (arguments.spiceinit / ".spiceinit").is_file():
            raise SourceError(f"{arguments.spiceinit / '.spiceinit'}: no such file")
        if not (tables.ROOT / "layout/gm1.png").is_file():
            raise SourceError("layout/gm1.png is missing, make layout-png draws it")
        if not (arguments.out / "distortion.rst").is_file():
            raise SourceError(f"{arguments.out / 'distortion.rst'} is missing, make distortion writes it")

        # Tables
        run = tables.Run(arguments.signoff, arguments.run)
        specs, goals = tables.read_limits(tables.LIMITS, tables.CONFIG)
        written = {"run.rst": tables.run_rst(run),
                   "characteristics.rst": tables.characteristics_rst(run, specs, goals),
                   "logic.rst": tables.logic_rst(run, specs, goals),
                   "model.rst": tables.model_rst(run),
                   "codes.rst": tables.codes_rst(run),
                   "layout.rst": tables.layout_rst(run)}

        # Static gain against frequency
        decks = {corner: ac.make_deck(run.main / "spec/stab" / corner, arguments.work / "ac" / corner)
                 for corner in tables.CORNERS}
        seconds = ac.run_decks(list(decks.values()), arguments.spiceinit, arguments.jobs)
        curves = {corner: ac.closed_loop(deck.parent / "gain_ac.txt") for corner, deck in decks.items()}
        bandwidths = {corner: ac.bandwidth(*curve) for corner, curve in curves.items()}
        written["gain.rst"] = tables.gain_rst(run, bandwidths)

        # Plots, drawn into the work folder first so that a failure leaves the old set
        from datasheet import plots
        stage = arguments.work / "stage"
        shutil.rmtree(stage, ignore_errors=True)
        stage.mkdir(parents=True)
        plots.gain(run, curves, stage / "gain.png")
        plots.ripple(run, stage / "ripple.png")
        plots.offsets(run, stage / "offsets.png")
        for name, lines in written.items():
            (stage / name).write_text("\n".join(lines).rstrip("\n") + "\n")
    except SourceError as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for path in sorted(stage.iterdir()):
        shutil.copyfile(path, arguments.out / path.name)
        print(f"wrote {arguments.out / path.name}")
    for deck, time in seconds.items():
        print(f"{deck.parent.name:8s} .ac of the static closed loop, {time:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

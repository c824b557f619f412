import os
import sys
from pathlib import Path

from lanexp.measure import MeasureError, coherent_thd_from_file
from lanexp.spice import SpiceError, read_figures

# samples of the coherent window, a power of two
POINTS = 1024


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text(errors="replace")
        figures = read_figures(log, ("thd_frequency", "window_start", "window_stop"), "thd")
        thd = coherent_thd_from_file(folder / "thd_record.txt", figures["thd_frequency"],
                                     figures["window_start"], figures["window_stop"], POINTS)
    except (OSError, MeasureError, SpiceError) as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {thd:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

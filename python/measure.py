#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py    command line of the tayra measurements
# ---------------------------------------------------------------------------

"""Run one measurement of the tayra package on a file of a bench run.

A relative .txt or .csv file name is taken inside $SIGNOFF_DIR when that is
set, so a bench's post line can name the files that its deck wrote.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tayra import conversion, reading, trim  # noqa: E402

COMMANDS = {"conversion": conversion.main, "reading": reading.main, "trim": trim.main}


def main(argv: list[str]) -> int:
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: measure.py {{{'|'.join(COMMANDS)}}} ARGUMENTS", file=sys.stderr)
        return 2
    command, *rest = argv
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir:
        rest = [str(Path(run_dir) / item) if item.endswith((".txt", ".csv")) and not Path(item).is_absolute()
                else item for item in rest]
    return COMMANDS[command](rest)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py    command line of the tayra measurements
# ---------------------------------------------------------------------------

"""Run one measurement of the tayra package on a file of a bench run.

A relative file name is taken inside $SIGNOFF_DIR when that is set, so a
bench's post line can name the file that its deck wrote.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from tayra import conversion, trim  # noqa: E402

COMMANDS = {"conversion": conversion.main, "trim": trim.main}


def main(argv: list[str]) -> int:
    if len(argv) < 2 or argv[0] not in COMMANDS:
        print(f"usage: measure.py {{{'|'.join(COMMANDS)}}} FILE [options]", file=sys.stderr)
        return 2
    command, target, *rest = argv
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not Path(target).is_absolute():
        target = str(Path(run_dir) / target)
    return COMMANDS[command]([target, *rest])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

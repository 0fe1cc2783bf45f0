"""python3 -m binmod_meas BENCH [FOLDER]: figures of a bench's raw files, as 'name = value' lines."""

import os
import sys
from pathlib import Path

from . import MeasureError
from .density import BENCHES


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m binmod_meas {'|'.join(BENCHES)} [FOLDER]", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print(f"binmod_meas {bench}: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2

    # Print nothing until every file of the bench has been measured.
    try:
        figures = BENCHES[bench](Path(folder))
    except MeasureError as error:
        print(f"binmod_meas {bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"binmod_meas {bench}: failed with {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

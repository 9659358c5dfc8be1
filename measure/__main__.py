"""python3 -m measure BENCH [FOLDER]: print the figures of one run of a bench.

FOLDER defaults to $SIGNOFF_DIR, the run's folder that signoff gives a post script.
"""

import os
import sys

from .benches import BENCHES
from .runs import BenchError, CircuitFailure


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: python3 -m measure {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("measure: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    # A circuit that fails prints no figure, so that its row fails; a run that can't be read is an error.
    try:
        BENCHES[argv[0]](folder)
    except CircuitFailure as error:
        print(f"measure {argv[0]}: no figure, {error}")
    except (BenchError, KeyError) as error:
        print(f"measure {argv[0]}: no figure, {error}", file=sys.stderr)
        return 1
    return 0


sys.exit(main(sys.argv[1:]))

import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import issue4_run
from issue4_run import CaseError, parse_arguments
from isobleed import ROOT


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        sizes, decks = parse_arguments(argv)
    except CaseError as err:
        print(f"FAIL {err}")
        return 2
    if not decks:
        print("FAIL no deck named")
        return 2

    # own build folder, so that runs of the issue decks elsewhere are not disturbed
    build = ROOT / "build/review/cases"
    status = 0
    for deck in decks:
        before, start = child_seconds(), time.monotonic()
        try:
            found = issue4_run.run(deck.resolve(), build, sizes)
        except CaseError as err:
            print(f"FAIL {err}")
            status = 1
            continue
        cpu = child_seconds() - before
        label = "".join(f"-{device}{width:g}" for device, width in sorted(sizes.items()))
        output = (build / (deck.resolve().stem + label) / "run.out").read_text()
        transients = output.count("No. of Data Rows")
        print(deck.name)
        for name, value in found.items():
            print(f"  {name} = {value:.6g}")
        print(f"  transients = {transients}")
        print(f"  cpu_s = {cpu:.1f}")
        print(f"  wall_s = {time.monotonic() - start:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

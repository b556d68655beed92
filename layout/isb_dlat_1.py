import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from isobleed.domino import write

if __name__ == "__main__":
    write("isb_dlat_1")

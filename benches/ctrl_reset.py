import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ctrl_bench import simulate  # noqa: E402

if __name__ == "__main__":
    sys.exit(simulate("ctrl_reset", "unknown_outputs"))

"""The recovery time of cpf_start, from the file that its deck writes."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from prediction_post import fail, simulated  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    travel, = simulated(folder / "cpf_start_travel.txt", ["travel_ms"])
    if not travel > 0:
        fail(f"the recovery time is {travel:g} ms, not positive")
    print(f"travel_ms = {travel:.6g}")


if __name__ == "__main__":
    main()

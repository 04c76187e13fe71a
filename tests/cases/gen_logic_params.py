#!/usr/bin/env python3
"""Loop parameters of the logic's bench"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from vielo.model import Params  # noqa: E402

# The design's tt values (vielo.model.Params defaults): no fitted parameter file is kept yet.
OUT = HERE / "logic_params_tt.json"


def main():
    Params().to_json(OUT)
    print(f"wrote {OUT.relative_to(HERE.parents[1])}")


if __name__ == "__main__":
    main()

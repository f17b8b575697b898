"""Post-script of bench trim_ends: high-gain conversion gain at codes 0 and 15, as chain_post at code 8."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chain_post  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for code in (0, 15):
        cg, _, cm, _, _ = chain_post.convert(folder / f"chain_code{code}.txt")
        print(f"cg_code{code}_db = {cg:.4f}")
        print(f"if_cm_code{code}_v = {cm:.4f}")


if __name__ == "__main__":
    main()

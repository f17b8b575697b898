"""Bench untrimmed: the cascade model's conversion gain at code 8 at the trim point (27 C, 1.2 V), this
process and seed: the untrimmed spread that the trim must reach (R-13). The model only, no transient.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model_session  # noqa: E402
from murfrontend import measure, model  # noqa: E402

TRIM_TEMP, TRIM_VDD = 27.0, 1.2


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        trim_header = folder / "header_trim_point.spice"
        trim_header.write_text(model_session.header_at(Path(header).read_text(), TRIM_TEMP, TRIM_VDD))
        values = model_session.run(folder, model_session.deck(trim_header, netlist, codes=[8]))
        fig = model_session.figures(folder, values).check(every_code=False, mixer=False, lna=())
        print(f"cg_untrimmed_db = {model.cg_db(fig, 'hg', 8):.4f}")
        # for the record: the blocks' shares of the spread
        print("\n".join(model_session.block_lines(fig)))
        vbmix, branch = model_session.die_pair(values)
        print(f"die_vbmix_v = {vbmix:.6f}")
        print(f"die_branch_ua = {1e6 * branch:.5f}")
    except measure.MeasureError as error:
        sys.exit(f"untrimmed: {error}")


if __name__ == "__main__":
    main()

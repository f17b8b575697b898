"""Bench trim: the trim procedure on the cascade model at 27 C and 1.2 V, confirmed by one whole-chain
transient at the row's point with the chosen code.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import chain_transient  # noqa: E402
import model_session  # noqa: E402
from murfrontend import measure, model, trim  # noqa: E402

TRIM_TEMP, TRIM_VDD = 27.0, 1.2


def model_at(folder, header, netlist, codes, name):
    """BlockFigures of a model session in its own folder (the static gain at `codes`, no sweeps, no noise)."""
    folder.mkdir(parents=True, exist_ok=True)
    values = model_session.run(folder, model_session.deck(header, netlist, codes=codes), name=name)
    return model_session.figures(folder, values), values


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    try:
        # the row's process and seed, the header's temperature and supply moved to the trim point;
        # murfrontend.trim chooses the code from the model's if readings
        trim_header = folder / "header_trim_point.spice"
        trim_header.write_text(model_session.header_at(Path(header).read_text(), TRIM_TEMP, TRIM_VDD))
        fig, values = model_at(folder / "model_trim_point", trim_header, netlist, range(16), "model_session")
        # a lost operating point ends the session (model_session.run), so every code has its reading
        fig.check(every_code=True, mixer=False, lna=())
        result = trim.trim(lambda code: model.if_amplitude(fig, code))
        trim.write_code(folder / "trim_code.txt", result)
        # the model's cg at the chosen code, at the row's supply and temperature
        point, point_values = model_at(folder / "model_point", header, netlist, [result.code], "model_session")
        point.check(every_code=False, mixer=False, lna=())
        cg_model = model.cg_db(point, "hg", result.code)
        cg, cm, tran_pair = chain_transient.run(folder / "transient", header, netlist, result.code, vdd, temp)
        model_pair = model_session.die_pair(values)
        print(f"die_model_vbmix_v = {model_pair[0]:.6f}")
        print(f"die_model_branch_ua = {1e6 * model_pair[1]:.5f}")
        print(f"die_tran_vbmix_v = {tran_pair[0]:.6f}")
        print(f"die_tran_branch_ua = {1e6 * tran_pair[1]:.5f}")
        # the transient's session and the point's model session each print the die pair at code 8,
        # 27 C, 1.2 V: the trim point's die, or fail
        trim.same_die(model_pair, tran_pair)
        trim.same_die(model_pair, model_session.die_pair(point_values))
        for code, gain in result.readings.items():
            print(f"reading_code{code}_db = {gain:.4f}")
        print(f"code = {result.code}")
        print(f"cg_db = {cg:.4f}")
        # the model's code 8 at the trim point: the search's first reading
        print(f"cg_untrimmed_db = {model.cg_db(fig, 'hg', 8):.4f}")
        print(f"cg_model_trim_point_db = {result.gain_db:.4f}")
        print(f"cg_model_db = {cg_model:.4f}")
        print(f"trim_model_error_db = {abs(cg_model - cg):.4f}")
        print(f"if_cm_v = {cm:.4f}")
    except measure.MeasureError as error:
        sys.exit(f"trim: {error}")


if __name__ == "__main__":
    main()

"""Bench model_iip2: the cascade model's IIP2 at this corner and seed, high gain, code 8.

Tones at fLO + 10 and fLO + 12.5 MHz, IM2 at 2.5 MHz; the model takes each RF transconductor's a2 and
the LOP/LON duty cycles.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import model_session  # noqa: E402
from murfrontend import measure, model  # noqa: E402

# the duty loops settle in ~350 ns (bench lo_buffer): the session's transient runs on this long
# before its duty window of 100 lo periods (the model's other readings end at ~105 ns)
SETTLE_DUTY = 450e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        text = model_session.deck(header, netlist, codes=[8], mixer_sweeps=True, iip2=True, duty_settle=SETTLE_DUTY)
        values = model_session.run(folder, text)
        fig = model_session.figures(folder, values, duty_settle=SETTLE_DUTY).check(every_code=False, lna=())
        print(f"iip2_dbm = {model.iip2_dbm(fig):.3f}")
        # for the record
        print(f"duty_lop_pct = {100 * fig.duty['P']:.3f}")
        print(f"duty_lon_pct = {100 * fig.duty['N']:.3f}")
        for state, name in (("P", "m3"), ("N", "m4")):
            a1, a2, _ = fig.mixer_poly[state]
            print(f"a1_{name}_ms = {1e3 * a1:.5f}")
            print(f"a2_{name}_ma_per_v2 = {1e3 * a2:.5f}")
    except measure.MeasureError as error:
        sys.exit(f"model_iip2: {error}")


if __name__ == "__main__":
    main()

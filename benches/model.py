"""Bench model: the cascade model at this corner and seed, beside a whole-chain transient of the same die.

The model's parameters come from the session's block excitations (benches/model_session.py,
murfrontend/model.py); the transient (benches/chain_transient.py, bench chain's high-gain run at
code 8) is only compared with: cg_error_db is the row model_agreement's figure.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import chain_transient  # noqa: E402
import model_session  # noqa: E402
from murfrontend import measure, model, trim  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    try:
        text = model_session.deck(header, netlist, codes=[8], noise=True, mixer_sweeps=True, lna_sweeps=True)
        values = model_session.run(folder, text)
        fig = model_session.figures(folder, values, Path(netlist).read_text()).check(every_code=False)
        cg_model = model.cg_db(fig, "hg", 8)
        cg_tran, cm, tran_pair = chain_transient.run(folder / "transient", header, netlist, 8, vdd, temp)
        model_pair = model_session.die_pair(values)
        print(f"die_model_vbmix_v = {model_pair[0]:.6f}")
        print(f"die_model_branch_ua = {1e6 * model_pair[1]:.5f}")
        print(f"die_tran_vbmix_v = {tran_pair[0]:.6f}")
        print(f"die_tran_branch_ua = {1e6 * tran_pair[1]:.5f}")
        # the transient is bench chain's high-gain run at code 8, in a second session of the same
        # netlist, header and seed: the same die, or the bench fails
        trim.same_die(model_pair, tran_pair)
        print(f"cg_model_db = {cg_model:.4f}")
        print(f"cg_tran_db = {cg_tran:.4f}")
        print(f"cg_error_db = {abs(cg_model - cg_tran):.4f}")
        print(f"cg_model_lg_db = {model.cg_db(fig, 'lg', 8):.4f}")
        # the row's iip3: the stages' third-order terms in phase; the signed sum beside it, and each
        # stage's term referred to rfin (iip2 needs the duty loops settled: bench model_iip2)
        print(f"iip3_lg_dbm = {model.iip3_dbm(fig, 'lg', 8):.3f}")
        print(f"iip3_lg_signed_dbm = {model.iip3_signed_dbm(fig, 'lg', 8):.3f}")
        for mode in ("lg", "hg"):
            a3_lna, a3_mix, s_lna, s_mix = model.iip3_terms(fig, mode, 8)
            print(f"iip3_{mode}_lna_term_dbm = {model.amplitude_dbm(a3_lna):.3f}")
            print(f"iip3_{mode}_mixer_term_dbm = {model.amplitude_dbm(a3_mix):.3f}")
            print(f"iip3_{mode}_lna_sign = {s_lna:+.0f}")
            print(f"iip3_{mode}_mixer_sign = {s_mix:+.0f}")
        # high gain, for the datasheet
        print(f"iip3_hg_dbm = {model.iip3_dbm(fig, 'hg', 8):.3f}")
        print(f"iip3_hg_signed_dbm = {model.iip3_signed_dbm(fig, 'hg', 8):.3f}")
        # an estimate from .noise: the mixer is clocked
        print(f"nf_dsb_db = {model.nf_dsb_db(fig):.3f}")
        # for the record: the block figures
        print(f"mixer_noise_nv = {model.mixer_noise_nv(fig):.3f}")
        print(f"f_lna_db = {10 * math.log10(fig.f_lna):.3f}")
        print("\n".join(model_session.block_lines(fig)))
        print(f"a_lna_lg_db = {measure.gain_db(fig.a_lna['lg'], 1.0):.4f}")
        print(f"gate_probe_mv = {1e3 * fig.record['mix_gate']:.4f}")
        print(f"if_cm_tran_v = {cm:.4f}")
    except measure.MeasureError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()

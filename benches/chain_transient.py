"""Bench chain's high-gain transient at a trim code, in its own session at the header's supply and
temperature.

The same session then prints the die pair at code 8, 27 C and 1.2 V, as the model's session does (DR-8).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import chain_post  # noqa: E402
import model_session  # noqa: E402

# bench chain's high-gain transient (benches/chain.sp): the reference follows the chain's line
TRAN = "tran 10p 500n 90n 20p"

DECK = """* whole-chain transient of murfrontend, high gain, code {code}, {vdd:g} V, {temp:g} C
.include {header}
.include {netlist}
.include {root}/cells/murfrontend.spice
.include {root}/benches/fixture.spice
.include {root}/benches/tone_sources.spice
.control
set wr_vecnames
set wr_singlescale
* the point: the code by alters, no reset
op
{levels}save v(ifp) v(ifn) v(rfsrc) v(vdd) i(vvdd)
{tran}
wrdata chain_hg.txt v(ifp) v(ifn) v(rfsrc) v(vdd) i(vvdd)
* the die pair at code 8, 27 c, 1.2 v
alterparam code=8
alterparam vdd=1.2
reset
option temp=27
op
let die_vbmix = v(xdut.vbmix)
let die_branch = {branch}
echo "die_vbmix = $&die_vbmix"
echo "die_branch = $&die_branch"
.endc
.end
"""


def run(folder, header, netlist, code, vdd, temp):
    """(CG in dB, IF common mode in V, die pair) of the transient at `code`, `vdd`, `temp`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    branch = " + ".join(f"@n.xdut.xbias.{name}.nsg13_lv_pmos[ids]" for name in model_session.BRANCH)
    point = model_session.header_vdd(Path(header).read_text())
    if abs(point - vdd) > 1e-9:
        raise model_session.SessionError(f"the header's supply {point:g} V is not the point's {vdd:g} V")
    text = DECK.format(header=header, netlist=netlist, root=model_session.ROOT, code=code, vdd=vdd,
                       temp=temp, branch=branch, levels=model_session.levels(vdd, code=code), tran=TRAN)
    values = model_session.run(folder, text, name="chain_transient")
    cg, _, cm, _, _ = chain_post.convert(folder / "chain_hg.txt")
    return cg, cm, model_session.die_pair(values)

"""The cascade model's block figures from one ngspice session of the whole macro, probed in place.

The session simulates the netlist that every bench simulates, with the corner's header, so one seed
is one die (DR-8). Each block is excited on its own:

- the LNA from the RF source at RFIN, read at its output (LNAOUT) and at the mixer's gate;
- the mixer from a test current into its gate (rfg), the RF source quiet, read at the IF;

each once with the LO held (.ac, the static gains at every code) and once with the LO running (one
short transient, the two excitations one after the other). A whole-chain transient with the tone at
RFIN (benches/chain_transient.py) is the reference the model is judged against; nothing of it feeds
the model.
"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from murfrontend import measure, model

ROOT = Path(__file__).resolve().parents[1]
F_LO = 2442.5e6
PERIOD = 1.0 / F_LO
F_TONE = F_LO + 2.5e6
F_IIP2 = F_LO + 11.25e6            # middle of the IIP2 tones (fLO + 10 and + 12.5 MHz)
TONE_DBM = -45.0                   # the chain's and the trim's tone

# the transient, in LO periods from its start (the LO buffer let go in its first 10 ps): the mixer's
# window first, from 100 ns as bench chain's (the duty loops settle over ~100 ns at ss_cold, and the
# LO's start leaves a decaying fLO component on the gate for ~40 ns: design notes), then the lna's
N_MIX = 100                        # mixer window: IF at fLO/100, 100 LO periods (40.9 ns)
F_GATE = F_LO * (N_MIX + 1) / N_MIX
F_IF_PROBE = F_LO / N_MIX
MIX_START = 245                    # 100.3 ns
MIX_END = MIX_START + N_MIX
# the test current (from 0) stops at its first zero crossing after the window, a whole number of its
# periods, where a second source of the opposite sign starts
GATE_OFF = math.ceil(MIX_END * (N_MIX + 1) / N_MIX) / F_GATE
RF_ON = MIX_END + 2                # the rf tone starts (phase 0) two lo periods after the mixer's window
N_LNA = 50                         # lna window: tone at fLO 51/50, 51 of its periods in 50 LO periods
F_LNA = F_LO * (N_LNA + 1) / N_LNA
LNA_START = RF_ON + 6              # 2.5 ns after the tone starts: the tanks' q ~3 settle in ~0.4 ns
LNA_END = LNA_START + N_LNA
N_DUTY = 100                       # duty window (bench model_iip2): 100 LO periods at the run's end

BRANCH = ["xmpc4", "xmtc0", "xmtc1", "xmtc2", "xmtc3"]   # bias cascodes sourcing VBMIX
SWEEP_MIX = (10e-6, 0.25e-6)       # +/- current into rfg through Rb (10 kohm): +/- 100 mV
SWEEP_LNA = (5e-6, 0.125e-6)       # +/- current into g1 through R_B and VB1 (~25 kohm): +/- 125 mV
SPAN_MIX, SPAN_LNA = 0.06, 0.08    # fit spans at the gates, V
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#-]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NOISE_LINE = re.compile(r"^\s*(onoise_\S.*?)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NOISE_SUM_TOLERANCE = 1e-3         # devices' totals against the printed output total, in power

# probes at the top level draw no mismatch (only the kit's devices do)
CIRCUIT = """* model session of murfrontend: block figures of the whole macro, one die
.include {header}
.include {netlist}
.include {root}/cells/murfrontend.spice
.include {root}/benches/fixture.spice
.param flo={flo} flna={flna} fgate={fgate} prf_dbm={prf_dbm:g} plo_dbm=-6
* the conversion transients' truncation-error factor (as benches/tone_sources.spice)
.option trtol=14
vvdd vdd 0 {{vdd}}
* rf source: ac 1 for .ac and .noise; in the transient a tone at flna from rf_on (phase 0)
vrf rfsrc 0 dc 0 sin(0 {{2*sqrt(0.1*pwr(10, prf_dbm/10))}} {{flna}} {rf_on}n) ac 1
rrf rfsrc rfin 50 temp=16.85
vlo losrc 0 dc 0 sin(0 {{2*sqrt(0.1*pwr(10, plo_dbm/10))}} {{flo}})
rlo losrc lo 50
* test current into the mixer's rf gate: ac for the static gains; in the transient a tone at fgate
* from 0, cancelled from gate_off on by a second source of the opposite sign (a whole number of its
* periods later); the control section sets both amplitudes to give the gate what the tone gives it
iinj 0 xdut.xmix.rfg dc 0 sin(0 0 {{fgate}} 0) ac 0
iinjx 0 xdut.xmix.rfg dc 0 sin(0 0 {{fgate}} {gate_off}n)
* probes at rest
iqm 0 xdut.xmix.rfg dc 0
iql 0 xdut.xlna.g1 dc 0
vhp hp 0 dc 0
rhp ifp hp 1e12
vhn hn 0 dc 0
rhn ifn hn 1e12
* lo buffer held for every operating point, lop low and lon high (m4 on ifn), as v(gh) siemens:
* at rest its regenerative pair and duty loop have two dc states, and tt seed 1 lost the op near
* the middle one (design notes); a transient lets go in its first 10 ps
vgh gh 0 dc 100 pwl(0 100 10p 0)
vfp fp 0 dc 0
bfp xdut.lop fp i = v(gh)*(v(xdut.lop) - v(fp))
vfn fn 0 dc {{vdd}}
bfn xdut.lon fn i = v(gh)*(v(xdut.lon) - v(fn))
* the duty loop's integrator starts within its settled range (as benches/tone_sources.spice)
.ic v(xdut.xlo.vc)=0.5
"""

CONTROL_OP = """.control
set wr_vecnames
set wr_singlescale
op
let {name}_vbmix = v(xdut.vbmix)
let {name}_branch = {branch}
echo "{name}_vbmix = $&{name}_vbmix"
echo "{name}_branch = $&{name}_branch"
"""

# the die pair at code 8, 27 C, 1.2 V, when the session runs elsewhere (DR-8)
CONTROL_DIE = """alterparam vdd=1.2
reset
option temp=27
op
let die_vbmix = v(xdut.vbmix)
let die_branch = {branch}
echo "die_vbmix = $&die_vbmix"
echo "die_branch = $&die_branch"
"""

CONTROL_RF_POINT = """ac lin 1 {frequency} {frequency}
let alna = mag(v(xdut.lnaout))/0.5
let hgate = mag(v(xdut.xmix.rfg) - v(xdut.vbmix))/mag(v(xdut.lnaout))
let hgs = mag(v(xdut.xlna.g1) - v(xdut.xlna.s1))/0.5
echo "alna_{mode}_{point} = $&alna"
echo "hgate_{mode}_{point} = $&hgate"
echo "hgs_{mode}_{point} = $&hgs"
"""

CONTROL_IF_POINT = """ac lin 1 {frequency} {frequency}
let ifgain = mag(v(ifp) - v(ifn))/mag(v(xdut.xmix.rfg) - v(xdut.vbmix))
echo "a_static_{name} = $&ifgain"
"""

# the test current's amplitude: the gate voltage that the tone gives at the tone (high gain, per
# volt of emf, from the .ac above) over the gate's impedance to the test current at fgate
CONTROL_GATE_LEVEL = """ac lin 1 {fgate} {fgate}
let zgate = mag(v(xdut.xmix.rfg) - v(xdut.vbmix))
let igate_a = {emf}*$gate_per_emf/zgate
echo "igate_a = $&igate_a"
set igate = "$&igate_a"
"""

CONTROL_NOISE = """* noise with the lo held, code 8, high gain: the mixer's if noise by device, then the lna's
noise v(ifp, ifn) iinj lin 1 2.5meg 2.5meg 1
print all
alter vrf acmag=1
alter iinj acmag=0
noise v(xdut.xmix.rfg) vrf lin 1 2.44g 2.44g
let f_lna = inoise_spectrum^2/(4*1.380649e-23*290*50)
echo "f_lna = $&f_lna"
"""

CONTROL_DC_MIX = """* quasi-static polynomials of the rf transconductors, if held at its operating point, code 8
op
let hold_p = v(ifp)
let hold_n = v(ifn)
alter vhp dc = hold_p
alter vhn dc = hold_n
alter rhp = 0.01
alter rhn = 0.01
* lo held each way: lon high, m4 on ifn (the hold's rest state)
dc iqm -{mix_i} {mix_i} {mix_step}
wrdata dc_mix_n.txt v(xdut.xmix.rfg) i(vhp) i(vhn)
* lop high, m3 on ifp
alter vfp dc = {vdd}
alter vfn dc = 0
dc iqm -{mix_i} {mix_i} {mix_step}
wrdata dc_mix_p.txt v(xdut.xmix.rfg) i(vhp) i(vhn)
alter vfp dc = 0
alter vfn dc = {vdd}
alter rhp = 1e12
alter rhn = 1e12
"""

# the lna's output current, into lnaout through ld (ld's and rd's currents stand in a fixed ratio at
# dc), against m1's gate-source voltage: in low gain it holds the steering split too
CONTROL_DC_LNA = """* quasi-static polynomial of the lna, {mode_words}
{levels}dc iql -{lna_i} {lna_i} {lna_step}
wrdata dc_lna_{mode}.txt v(xdut.xlna.g1) v(xdut.xlna.s1) l.xdut.xlna.xld.l1#branch
"""

CONTROL_TRAN = """* lo running, code {code}: the mixer from its gate (rf quiet), then the lna from rfin (gate current off)
alter @iinj[sin] = [ 0 $igate {fgate} 0 ]
alter @iinjx[sin] = [ 0 -$igate {fgate} {gate_off}n ]
save {nodes}
tran 10p {stop:.4f}n 0 20p
wrdata tran.txt {nodes}
"""
TRAN_NODES = ["v(rfsrc)", "v(xdut.lnaout)", "v(xdut.xmix.rfg)", "v(xdut.vbmix)", "v(ifp)", "v(ifn)",
              "v(xdut.lop)", "v(xdut.lon)", "v(vdd)"]


def ns(periods):
    """LO periods from the transient's start, in ns."""
    return 1e9 * periods * PERIOD


def header_number(header_text, line):
    """The number of a header's one `line` (`.param vdd=` or `.temp`)."""
    found = re.findall(r"^" + re.escape(line) + r"\s*([0-9.eE+-]+)\s*$", header_text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SessionError(f"the header has {len(found)} `{line}` lines, not one")
    return float(found[0])


def header_vdd(header_text):
    """The supply of a header's `.param vdd=` line."""
    return header_number(header_text, ".param vdd=")


def levels(vdd, code=None, hg=None):
    """Alter lines that set the fixture's control sources (CTRLG, TRIM3..TRIM0) without a reset.

    An alter changes only the source, where a reset re-parses the deck; each analysis still finds its
    operating point afresh, with the lo buffer held at rest (CIRCUIT).
    """
    lines = []
    if hg is not None:
        lines.append(f"alter vctrlg dc = {vdd * hg:.6g}")
    if code is not None:
        if not 0 <= code <= 15:
            raise SessionError(f"trim code {code} outside 0..15")
        lines += [f"alter vtrim{bit} dc = {vdd * ((code >> bit) & 1):.6g}" for bit in range(4)]
    return "".join(line + "\n" for line in lines)


class SessionError(measure.MeasureError):
    """The session's simulation failed or left a figure out."""


def header_at(header_text, temp=None, vdd=None):
    """The corner's header with its temperature and supply set to another point (the trim point)."""
    text = header_text
    for pattern, value, line in ((r"^\.temp\s+\S+", temp, f".temp {temp:g}"),
                                 (r"^\.param\s+vdd\s*=\s*\S+", vdd, f".param vdd={vdd:g}")):
        if value is None:
            continue
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise SessionError(f"the header has {count} lines matching {pattern!r}, not one")
    return text


def tran_stop_periods(duty_settle=None):
    """The transient's end in LO periods: the lna window's, or a duty window's after duty_settle (s)."""
    if duty_settle is None:
        return LNA_END
    return max(LNA_END, math.ceil(duty_settle / PERIOD) + N_DUTY)


def deck(header, netlist, codes=range(16), noise=False, mixer_sweeps=False, lna_sweeps=False,
         iip2=False, duty_settle=None, code=8):
    """The session's deck: the circuit, then only the analyses whose figures the bench reads.

    `header` is the path of the corner's header; the supply of its `.param vdd` sets the control levels.
    codes: the static gain's trim codes; noise: the mixer's if noise and the lna's noise factor;
    mixer_sweeps / lna_sweeps: the quasi-static polynomials (the lna in both modes); iip2: the .ac
    points at the IIP2 tones; duty_settle: the transient runs on to a duty window after this (s).
    """
    text = Path(header).read_text()
    vdd = header_vdd(text)
    at_trim_point = abs(vdd - 1.2) < 1e-9 and abs(header_number(text, ".temp ") - 27.0) < 1e-9
    branch = " + ".join(f"@n.xdut.xbias.{name}.nsg13_lv_pmos[ids]" for name in BRANCH)
    codes = sorted(set(codes) | {code})
    parts = [CIRCUIT.format(header=header, netlist=netlist, root=ROOT, flo=F_LO, flna=F_LNA, fgate=F_GATE,
                            prf_dbm=TONE_DBM, rf_on=f"{ns(RF_ON):.6f}", gate_off=f"{1e9 * GATE_OFF:.6f}"),
             # op at code 8: the die pair (vbmix, and the branch current the bias block sources into it)
             CONTROL_OP.format(branch=branch, name="die" if at_trim_point else "op")]
    # .ac from the rf source, lo held: the lna at the tone and at its transient's tone (the ratio
    # moves the transient's reading to the tone), the pin-to-gate ratio, the gate-source ratio
    parts.append("* rf gain from the source (ac emf 1 V, available 0.5 V), lo held\n")
    points = [("tone", F_TONE), ("lna", F_LNA)] + ([("iip2", F_IIP2)] if iip2 else [])
    for mode, hg in (("hg", 1), ("lg", 0)):
        parts.append(levels(vdd, hg=hg))
        for point, frequency in (points if mode == "hg" else [("tone", F_TONE)]):
            parts.append(CONTROL_RF_POINT.format(mode=mode, point=point, frequency=frequency))
            if (mode, point) == ("hg", "tone"):
                parts.append("let gpe = mag(v(xdut.xmix.rfg) - v(xdut.vbmix))\nset gate_per_emf = \"$&gpe\"\n")
    # .ac from a test current at the transconductors' gate, lo held, each code: gm(code) r_side(code)
    # as the if over the gate's difference from vbmix (m4 on ifn against m6 on ifp; the current
    # reaches vbmix too through rb); at the gate, as rb and cc make a high-pass at the pin for 2.5 MHz
    parts.append("* mixer gain from its rf gate, lo held, at each code, from the centre outward\n" + levels(vdd, hg=1))
    parts.append("alter vrf acmag=0\nalter iinj acmag=1\n")
    for trim_code in sorted(codes, key=lambda c: (c < 8, abs(c - 8))):
        parts.append(levels(vdd, code=trim_code) + CONTROL_IF_POINT.format(frequency=2.5e6, name=trim_code))
    parts.append(levels(vdd, code=code))
    parts.append(CONTROL_IF_POINT.format(frequency=F_IF_PROBE, name="probe"))
    if iip2:
        parts.append(CONTROL_IF_POINT.format(frequency=F_IIP2 - F_LO, name="iip2"))
    parts.append(CONTROL_GATE_LEVEL.format(fgate=F_GATE, emf=2.0 * measure.available_amplitude(TONE_DBM)))
    # lo held: the mixer's if noise by device, the lna's noise factor to the mixer gate
    if noise:
        parts.append(CONTROL_NOISE)
    parts.append("alter vrf acmag=1\nalter iinj acmag=0\n")
    if mixer_sweeps:
        parts.append(CONTROL_DC_MIX.format(vdd=vdd, mix_i=SWEEP_MIX[0], mix_step=SWEEP_MIX[1]))
    if lna_sweeps:
        for mode, hg in (("hg", 1), ("lg", 0)):
            parts.append(CONTROL_DC_LNA.format(mode=mode, mode_words={"hg": "high gain", "lg": "low gain"}[mode],
                                               levels=levels(vdd, hg=hg), lna_i=SWEEP_LNA[0], lna_step=SWEEP_LNA[1]))
        parts.append(levels(vdd, hg=1))
    parts.append(levels(vdd, code=code))
    # half an lo period past the last window's end, so that the record holds it whole
    parts.append(CONTROL_TRAN.format(code=code, fgate=F_GATE, gate_off=f"{1e9 * GATE_OFF:.6f}", stop=ns(tran_stop_periods(duty_settle) + 0.5), nodes=" ".join(TRAN_NODES)))
    if not at_trim_point:
        parts.append(CONTROL_DIE.format(branch=branch))
    parts.append(".endc\n.end\n")
    return "".join(parts)


# a lost operating point: ngspice would go on with every later analysis from a transient op (a
# session of ss_hot seed 2 ran past 25 minutes so), so the first sign ends the run
FAILURE = re.compile(r"^\s*(Error|ERROR|error:)|simulation\(s\) aborted|doAnalyses:|Transient op started|Warning: source stepping failed")
POLL_S = 1.0
POLLS = 1800                       # the session's bound: 30 min of polls


def failures(log_text):
    """The lines of an ngspice log that void a session (errors, a lost operating point)."""
    return [line for line in log_text.split("\n") if FAILURE.search(line)]


def run(folder, text, name="model_session", polls=POLLS):
    """Run the deck in `folder`; returns {name: value} of what it echoed. Raises on any failure.

    stdout and stderr go to files as ngspice writes them, so a run that is stopped still leaves its
    log; the first failing line stops the run (ngspice's own process, by its id). The noise print's
    lines (names with spaces too) are returned under their full names.
    """
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    out_path, err_path = folder / f"{name}.out", folder / f"{name}.err"
    with open(out_path, "w") as out, open(err_path, "w") as err:
        process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=out, stderr=err, text=True)
        try:
            for _ in range(polls):
                try:
                    process.wait(timeout=POLL_S)
                    break
                except subprocess.TimeoutExpired:
                    pass
                early = failures(err_path.read_text(errors="replace")) + failures(out_path.read_text(errors="replace"))
                if early:
                    raise SessionError(f"ngspice stopped at {early[:3]}; see {folder / (name + '.log')}")
            else:
                raise SessionError(f"ngspice still ran after {polls} polls of {POLL_S:g} s; see {folder / (name + '.log')}")
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
            (folder / f"{name}.log").write_text(out_path.read_text(errors="replace") + "\n"
                                                + err_path.read_text(errors="replace"))
    stdout = out_path.read_text(errors="replace")
    errors = failures(stdout + "\n" + err_path.read_text(errors="replace"))
    if process.returncode or errors:
        raise SessionError(f"ngspice failed (exit {process.returncode}): {errors[:3]}; see {folder / (name + '.log')}")
    return {**echoed(stdout), **noise_print(stdout)}


def _named_numbers(stdout, pattern):
    """{name: value} of the lines of ngspice's stdout that `pattern` matches (name, number; names in lower case)."""
    values = {}
    for line in stdout.split("\n"):
        match = pattern.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def echoed(stdout):
    """{name: value} of the `name = number` lines of ngspice's stdout (names in lower case)."""
    return _named_numbers(stdout, FIGURE)


def noise_print(stdout):
    """{name: density} of the output-noise lines of a one-frequency .noise's `print all`.

    ngspice prints each device's total (`onoise_n.xdut.xmix.x4.nsg13_lv_nmos`) and each of its parts
    under the total's name and a suffix (`..._idid`, `..._flicker`, `..._body thermal noise`).
    """
    return _named_numbers(stdout, NOISE_LINE)


def noise_totals(values):
    """{device line: density} of each device's total, the parts left out; raises unless the totals
    add up in power to the printed output total (onoise_spectrum).

    A line is a part when another line's name and an underscore begin it; every other onoise_ line
    but onoise_spectrum is a device's total.
    """
    lines = {name: value for name, value in values.items() if name.startswith("onoise_") and name != "onoise_spectrum"}
    if "onoise_spectrum" not in values:
        raise SessionError("the noise print holds no onoise_spectrum (the output total)")
    if not lines:
        raise SessionError("the noise print holds no device")
    totals = {name: value for name, value in lines.items()
              if not any(name.startswith(other + "_") for other in lines if other != name)}
    summed = math.sqrt(sum(value ** 2 for value in totals.values()))
    printed = values["onoise_spectrum"]
    if not (math.isfinite(summed) and printed > 0 and abs(summed ** 2 / printed ** 2 - 1.0) <= NOISE_SUM_TOLERANCE):
        raise SessionError(f"the devices' noise totals add up to {summed:.6g} V/rtHz, the print's output total "
                           f"is {printed:.6g}: a device is counted twice or left out")
    return totals


def duty(t, v, level, frequency):
    """Mean duty cycle (0..1) of v above `level` over its whole periods in the record."""
    rises = measure.crossings(t, v, level, True)
    falls = measure.crossings(t, v, level, False)
    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        if abs((end - begin) * frequency - 1.0) > 0.25:
            raise SessionError(f"a period of {1e12 * (end - begin):.0f} ps, not {1e12 / frequency:.0f} ps")
        fall = falls[(falls > begin) & (falls < end)]
        if len(fall) != 1:
            raise SessionError(f"{len(fall)} falling crossings in one period")
        shares.append((fall[0] - begin) / (end - begin))
    if len(shares) < 10:
        raise SessionError(f"only {len(shares)} whole LO periods in the record")
    return float(np.mean(shares))


def mixer_signal_devices(netlist, cell="mixer_core", start=("ifp", "ifn"), stop=("vdd", "vss")):
    """Instance names inside `cell` on the mixer's signal path (lower case).

    The path is every net reached from the IF pins through resistor terminals and MOS drains and
    sources, stopping at the supplies; a device with such a terminal is on it. The rest of the core
    (Rb, the bias replica loop, Cb) is its bias path.
    """
    lines = netlist.replace("\n+", " ").split("\n")
    devices, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif first.startswith(".ends"):
            inside = False
        elif inside and first[0] == "x" and len(words) > 3:
            nets = [w.lower() for w in words[1:] if "=" not in w]
            kind = nets[-1]
            if "rppd" in kind or "rsil" in kind:
                conducting = nets[0:2]
            elif "mos" in kind:
                conducting = [nets[0], nets[2]]
            else:
                conducting = []
            devices.append((first, conducting))
    if not devices:
        raise SessionError(f"the netlist has no devices in .subckt {cell}")
    reached = set(start)
    for _ in range(len(devices)):
        grown = set(reached)
        for _, nets in devices:
            if any(n in reached for n in nets):
                grown.update(n for n in nets if n not in stop)
        if grown == reached:
            break
        reached = grown
    return {name for name, nets in devices if any(n in reached for n in nets)}


def mixer_if_noise(values, signal_devices, path="xdut.xmix"):
    """IF noise density (V/rtHz) of the mixer's signal-path devices: each device's total once."""
    total, found = 0.0, 0
    for name, density in noise_totals(values).items():
        parts = name[len("onoise_"):].split(".")
        if len(parts) < 4 or ".".join(parts[1:3]) != path:
            continue
        if parts[3] in signal_devices:
            total += density ** 2
            found += 1
    if found == 0:
        raise SessionError("the noise print holds no generator of the mixer's signal path")
    return math.sqrt(total)


def _need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise SessionError(f"the session printed no {name}")
    return values[name]


def transient_figures(folder, values, duty_settle=None):
    """The lo-running figures of the session's transient (tran.txt): {name: value}.

    Mixer window (the rf tone not started yet): the gate's tone at fgate and the if at fLO/100. Lna
    window (the test current stopped): the source's emf, lnaout and the gate at flna. Each DFT
    holds whole periods of its tone and of the LO, so the LO's harmonics and the mixing products drop out.
    """
    tran = measure.read_table(Path(folder) / "tran.txt", TRAN_NODES)
    t = tran["time"]
    stop = ns(tran_stop_periods(duty_settle)) * 1e-9
    if t[-1] < stop - 1e-12:
        raise SessionError(f"the transient ends at {t[-1] * 1e9:.3f} ns, before its windows do ({stop * 1e9:.3f} ns)")
    gate = tran["v(xdut.xmix.rfg)"] - tran["v(xdut.vbmix)"]
    mix = MIX_START * PERIOD
    lna = LNA_START * PERIOD
    out = {
        "mix_gate": abs(measure.tone(t, gate, F_GATE, mix, N_MIX + 1)),
        "mix_if": abs(measure.differential_tone(t, tran["v(ifp)"], tran["v(ifn)"], F_IF_PROBE, mix)),
        "lna_available": abs(measure.tone(t, tran["v(rfsrc)"], F_LNA, lna, N_LNA + 1)) / 2.0,
        "lna_pin": abs(measure.tone(t, tran["v(xdut.lnaout)"], F_LNA, lna, N_LNA + 1)),
        "lna_gate": abs(measure.tone(t, gate, F_LNA, lna, N_LNA + 1)),
    }
    # the rf source is quiet in the mixer's window (the test current stops before the rf tone starts)
    inside = (t >= mix) & (t <= MIX_END * PERIOD)
    out["mix_rf_source"] = float(np.max(np.abs(tran["v(rfsrc)"][inside]))) if inside.any() else math.nan
    if duty_settle is not None:
        start = t[-1] - N_DUTY * PERIOD
        keep = t >= start
        vdd = measure.average(t, tran["v(vdd)"], start, t[-1])
        out["duty_p"] = duty(t[keep], tran["v(xdut.lop)"][keep], vdd / 2, F_LO)
        out["duty_n"] = duty(t[keep], tran["v(xdut.lon)"][keep], vdd / 2, F_LO)
    return out


def figures(folder, values, netlist=None, duty_settle=None):
    """BlockFigures from the session's files and echoed values; raises SessionError on a gap."""
    folder = Path(folder)
    need = lambda name: _need(values, name)  # noqa: E731
    tran = transient_figures(folder, values, duty_settle)
    if not tran["mix_rf_source"] <= 1e-3 * tran["lna_available"]:
        raise SessionError("the rf source is not quiet in the mixer's window")
    # the lna with the lo running, moved from its transient's tone to the tone by the lo-held .ac
    a_lna_hg = tran["lna_pin"] / tran["lna_available"] * need("alna_hg_tone") / need("alna_hg_lna")
    h_gate = tran["lna_gate"] / tran["lna_pin"] * need("hgate_hg_tone") / need("hgate_hg_lna")
    # the mixer from its own gate: switched over (2/pi) times the lo-held gain at the same if
    k_lo = tran["mix_if"] / tran["mix_gate"] / (model.TWO_OVER_PI * need("a_static_probe"))
    a_static = {int(name.rsplit("_", 1)[1]): value for name, value in values.items()
                if re.fullmatch(r"a_static_\d+", name)}
    fig = model.BlockFigures(
        a_lna={"hg": a_lna_hg, "lg": a_lna_hg * need("alna_lg_tone") / need("alna_hg_tone")},
        a_lna_iip2=(a_lna_hg * need("alna_hg_iip2") / need("alna_hg_tone")) if "alna_hg_iip2" in values else math.nan,
        h_gate=h_gate,
        a_static=a_static,
        k_lo=k_lo,
        mixer_poly={},
        lna_poly={},
        h_gs_lna={"hg": need("hgs_hg_tone"), "lg": need("hgs_lg_tone")},
        if_ratio_iip2=(need("a_static_iip2") / a_static[8]) if "a_static_iip2" in values and 8 in a_static else math.nan,
        duty={"P": tran["duty_p"], "N": tran["duty_n"]} if "duty_p" in tran else {},
        f_lna=values.get("f_lna", math.nan),
    )
    fig.record = {**tran, "igate_a": values.get("igate_a", math.nan)}
    if (folder / "dc_mix_n.txt").is_file():
        for state, current in (("N", "i(vhn)"), ("P", "i(vhp)")):
            table = measure.read_table(folder / f"dc_mix_{state.lower()}.txt", ["v(xdut.xmix.rfg)", current])
            gate, drain = table["v(xdut.xmix.rfg)"], table[current]
            rest = middle(gate)
            a1, a2, a3 = model.taylor(gate - gate[rest], drain - drain[rest], SPAN_MIX)
            # the transconductor's drain current is what its hold source supplies: i = -(d i_hold)
            fig.mixer_poly[state] = (abs(a1), a2 * np.sign(a1), a3 * np.sign(a1))
    for mode in ("hg", "lg"):
        path = folder / f"dc_lna_{mode}.txt"
        if not path.is_file():
            continue
        table = measure.read_table(path, ["v(xdut.xlna.g1)", "v(xdut.xlna.s1)", "l.xdut.xlna.xld.l1#branch"])
        vgs = table["v(xdut.xlna.g1)"] - table["v(xdut.xlna.s1)"]
        drain = table["l.xdut.xlna.xld.l1#branch"]
        rest = middle(vgs)
        a1, a2, a3 = model.taylor(vgs - vgs[rest], drain - drain[rest], SPAN_LNA)
        fig.lna_poly[mode] = (abs(a1), a2 * np.sign(a1), a3 * np.sign(a1))
    if netlist is not None and any(name.startswith("onoise_") for name in values):
        fig.v_n_mix_out = mixer_if_noise(values, mixer_signal_devices(netlist))
    return fig


def middle(sweep):
    """Index of the sweep's rest point: the middle of a symmetric sweep of an odd number of points."""
    if len(sweep) < 9 or len(sweep) % 2 == 0:
        raise SessionError(f"a sweep of {len(sweep)} points has no middle rest point")
    return len(sweep) // 2


def block_lines(fig):
    """The block figures printed for the record (benches model and untrimmed): the LNA's high-gain gain,
    the pin-to-gate ratio, k_LO and the mixer's static gain at code 8, each in dB."""
    return [f"a_lna_hg_db = {measure.gain_db(fig.a_lna['hg'], 1.0):.4f}",
            f"h_gate_db = {measure.gain_db(fig.h_gate, 1.0):.4f}",
            f"k_lo_db = {measure.gain_db(fig.k_lo, 1.0):.4f}",
            f"a_static_8_db = {measure.gain_db(fig.a_static[8], 1.0):.4f}"]


def die_pair(values):
    """(VBMIX, branch current) that the session printed at its operating point."""
    if "die_vbmix" not in values or "die_branch" not in values:
        raise SessionError("the session printed no die pair (die_vbmix, die_branch)")
    return values["die_vbmix"], values["die_branch"]

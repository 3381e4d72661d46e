"""Block simulations that give the model its parameters, and the channel's own trip points."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
from autotrim_model import BITS, CODES, ModelError, Parameters  # noqa: E402

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SIMULATION_SECONDS = 600
NEGLIGIBLE_CURRENT = 1e-9

# Held level of the DAC's outputs before the masters' level is known. The DAC's
# cascoded sinks move by well under 0.1% over the tens of millivolts of the second pass.
FIRST_MASTER_DROP = 0.5


@dataclass
class Setting:
    """Everything a deck needs to know about the corner it runs at."""
    header: str
    netlist: str
    supply: float
    line: float


# ngspice

def spice_environment():
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(ROOT / "build" / "spiceinit")
    if not (Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit").is_file():
        raise ModelError(f"no .spiceinit in {environment['SPICE_USERINIT_DIR']} (make all builds it)")
    return environment


def run_deck(folder, name, text):
    """Runs one deck in folder, and fails on any ngspice error or a missing exit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=spice_environment(),
                                capture_output=True, text=True, timeout=SIMULATION_SECONDS)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck}: ngspice took over {SIMULATION_SECONDS} s") from None
    log.write_text(result.stdout + result.stderr)
    check_log(log, result.returncode)
    return log


ERRORS = re.compile(r"^\s*(error|.*\berror:|.*simulation\(s\) aborted|.*no such vector|"
                    r".*doAnalyses: .*|.*measure .* failed|.*singular matrix)", re.IGNORECASE)


def check_log(log, returncode):
    text = Path(log).read_text()
    if returncode != 0:
        raise ModelError(f"{log}: ngspice exited with {returncode}")
    for line in text.splitlines():
        if ERRORS.match(line):
            raise ModelError(f"{log}: {line.strip()}")
    if "model run done" not in text:
        raise ModelError(f"{log}: the control script did not reach its end")


def preamble(setting, title, levels=True):
    text = f"{title}\n.include {setting.header}\n.include {setting.netlist}\n"
    if levels:
        text += f".param vsup={setting.supply:.9g} vline={setting.line:.9g}\n"
    return text


CONTROL_START = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

CONTROL_END = """echo "model run done"
.endc
.end
"""


def code_sources(prefix="Vc", node="code"):
    return "".join(f"{prefix}{bit} {node}{bit} 0 0\n" for bit in range(BITS)) + "Vcal cal 0 0\n"


def set_code(code, calibrating, prefix="vc"):
    lines = [f"alter {prefix}{bit} dc = {'$&vh' if code >> bit & 1 else '0'}" for bit in range(BITS)]
    lines.append(f"alter vcal dc = {'$&vh' if calibrating else '0'}")
    return "\n".join(lines) + "\n"


# DAC groups at the masters' level

def dac_deck(setting, master):
    cases = [("all_p", 0, False), ("all_p_cal", 0, True)] + [(f"bit{bit}", 1 << bit, False) for bit in range(BITS)]
    body = "".join(f"{set_code(code, cal)}op\nwrdata dac_{name}.dat i(vtp) i(vtn)\n" for name, code, cal in cases)
    return (preamble(setting, "trim_dac groups at the masters' level")
            + "Vdd vdd 0 {vsup}\n"
            "Ibias ibias 0 17u\n"
            "Xbias vdd 0 ibias vbn idac idac_open bias_mirror\n"
            "Xdac vdd 0 idac code0 code1 code2 code3 code4 code5 cal trim_p trim_n trim_dac\n"
            f"Vtp trim_p 0 {master:.9g}\n"
            f"Vtn trim_n 0 {master:.9g}\n"
            + code_sources()
            + CONTROL_START
            + "let vh = @vdd[dc]\n"
            + body
            + CONTROL_END)


def read_scalar(path, name):
    return float(measure.column(measure.read_table(path, least_rows=1), name)[0])


def dac_currents(folder):
    """Each group's current, and the fixed and centring units, in amperes.

    The held sources supply what the DAC sinks, so a sink current is minus the source's.
    """
    folder = Path(folder)
    sink_p = lambda name: -read_scalar(folder / f"dac_{name}.dat", "i(vtp)")  # noqa: E731
    sink_n = lambda name: -read_scalar(folder / f"dac_{name}.dat", "i(vtn)")  # noqa: E731
    leak = sink_n("all_p")
    groups = [sink_n(f"bit{bit}") - leak for bit in range(BITS)]
    fixed = sink_p("all_p") - sum(groups)
    centring = sink_p("all_p_cal") - sink_p("all_p")
    # A group may sink nothing (a DAC built without its units), but never a negative
    # current, which would mean a held source read the wrong way round.
    names = [f"group {bit}" for bit in range(BITS)] + ["fixed unit", "centring unit"]
    for value, what in zip(groups + [fixed, centring], names):
        if not value > -NEGLIGIBLE_CURRENT:
            raise ModelError(f"{folder}: the {what} sinks {value:g} A")
    return groups, fixed, centring


# DAC unit gm/Id, from the reference line's move under a little extra current

def unit_deck(setting, master, extra):
    return (preamble(setting, "trim_dac reference line with a little extra current")
            + "Vdd vdd 0 {vsup}\n"
            "Ibias ibias 0 17u\n"
            "Xbias vdd 0 ibias vbn idac idac_open bias_mirror\n"
            "Xdac vdd 0 idac code0 code1 code2 code3 code4 code5 cal trim_p trim_n trim_dac\n"
            "Iextra vdd idac 0\n"
            f"Vtp trim_p 0 {master:.9g}\n"
            f"Vtn trim_n 0 {master:.9g}\n"
            + code_sources()
            + CONTROL_START
            + "op\nlet line = v(idac)\nset line_before = $&line\n"
            f"alter iextra dc = {extra:.9g}\n"
            "op\nlet line = v(idac)\n"
            'echo "line_before line_after" > unit.dat\n'
            'echo "$line_before $&line" >> unit.dat\n'
            + CONTROL_END)


def unit_gm_over_id(setting, folder, master, groups, fixed, share=0.02):
    """gm/Id of the DAC's units, from ln(1 + dI/I) over the move of their common gate.

    The reference diode holds 32 of the 64 units that the groups and the fixed unit hold,
    so its current is half of theirs. The bias mirror's output takes a little of the
    extra current, which reads gm/Id a fraction of a percent high.
    """
    reference = 0.5 * (sum(groups) + fixed)
    folder = Path(folder)
    run_deck(folder, "unit", unit_deck(setting, master, share * reference))
    table = measure.read_table(folder / "unit.dat", least_rows=1)
    move = measure.column(table, "line_after")[0] - measure.column(table, "line_before")[0]
    if not move > 0:
        raise ModelError(f"{folder}: the reference line moved {move:g} V under extra current")
    return float(np.log1p(share) / move)


# frontend with equal loads: systematic offset and the masters' level

FRONTEND_BENCH = """Vdd vdd 0 {vsup}
Ibias ibias 0 17u
Xbias vdd 0 ibias vbn idac idac_open bias_mirror
Vsense sense_src 0 {vline}
Rsense sense_src sense 10k noisy=0
Vthr thr_src 0 {vline}
Rthr thr_src thr 2k noisy=0
Vcalm cal 0 0
Xmux vdd 0 sense thr cal inp inn input_mux
Xfront vdd 0 inp inn ibias vbn trim_p trim_n gain frontend
Xout out gain vdd 0 sg13g2_inv_1
"""


def frontend_bench():
    """The frontend's bench with the kit's output inverter, which an extracted netlist of the
    drawn blocks no longer carries."""
    return kit_cell("sg13g2_inv_1") + FRONTEND_BENCH


def balance_deck(setting, load):
    return (preamble(setting, "frontend with equal loads on both masters")
            + frontend_bench()
            + f"Iload_p trim_p 0 {load:.9g}\n"
            f"Iload_n trim_n 0 {load:.9g}\n"
            + CONTROL_START
            + "op\nlet line = v(thr)\nset vt = $&line\n"
            f"source {ROOT}/benches/common/trip.ngs\n"
            "wrdata balance_trip.dat v(sense) v(out) v(vdd) v(thr)\n"
            "alter vsense dc = $trip\n"
            "op\n"
            "wrdata balance_op.dat v(trim_p) v(trim_n) v(gain)\n"
            + CONTROL_END)


def balance_figures(folder):
    """Systematic offset (V, against the line) and the masters' level at the trip point."""
    folder = Path(folder)
    sweep = measure.read_table(folder / "balance_trip.dat")
    offset = measure.trip_point(sweep) - measure.column(sweep, "v(thr)")[0]
    point = measure.read_table(folder / "balance_op.dat", least_rows=1)
    master = 0.5 * (measure.column(point, "v(trim_p)")[0] + measure.column(point, "v(trim_n)")[0])
    return offset, master


# pair transfer with both masters held

def transfer_deck(setting, master, span=0.04, step=0.1e-3):
    return (preamble(setting, "frontend pair transfer with both masters held")
            + frontend_bench()
            + f"Vtp trim_p 0 {master:.9g}\n"
            f"Vtn trim_n 0 {master:.9g}\n"
            + CONTROL_START
            + f"dc Vsense {setting.line - span:.9g} {setting.line + span:.9g} {step:.9g}\n"
            "wrdata transfer.dat v(sense) v(thr) v(xfront.fp) v(xfront.fn) i(vtp) i(vtn)\n"
            + CONTROL_END)


def transfer_curve(folder, fit_span=2e-3):
    """Pair gate difference, pair differential current I(M2) - I(M3), and the followers' gain.

    Both masters sit at one level, so they carry equal currents, and each held source
    takes its master's current less its pair device's. The difference of the two source
    currents is then the pair's own, whichever devices the extraction renumbered.
    """
    table = measure.read_table(Path(folder) / "transfer.dat", least_rows=20)
    difference = measure.column(table, "v(sense)") - measure.column(table, "v(thr)")
    gate = measure.column(table, "v(xfront.fp)") - measure.column(table, "v(xfront.fn)")
    current = measure.column(table, "i(vtn)") - measure.column(table, "i(vtp)")
    near = np.abs(difference) <= fit_span
    if near.sum() < 5:
        raise ModelError(f"{folder}: fewer than five transfer points within {fit_span * 1e3:g} mV of the line")
    gain = float(np.polyfit(difference[near], gate[near], 1)[0])
    return gate, current, gain


# noise at the trip point, frontend with the DAC at mid code

def noise_deck(setting):
    return (preamble(setting, "frontend and trim_dac at code 32, noise at the trip point")
            + frontend_bench().replace("Vsense sense_src 0 {vline}", "Vsense sense_src 0 DC {vline} AC 1")
            + "Xdac vdd 0 idac code0 code1 code2 code3 code4 code5 cal trim_p trim_n trim_dac\n"
            + "".join(f"Vc{bit} code{bit} 0 {'{vsup}' if bit == 5 else 0}\n" for bit in range(BITS))
            + CONTROL_START
            + "op\nlet line = v(thr)\nset vt = $&line\n"
            f"source {ROOT}/benches/common/trip.ngs\n"
            "alter vsense dc = $trip\n"
            "op\n"
            "ac dec 1 1 10\n"
            "let dc_gain = abs(v(gain)[0])\n"
            "set dc_gain = $&dc_gain\n"
            "noise v(gain) Vsense dec 20 1 10G\n"
            'echo "onoise_total dc_gain" > noise.dat\n'
            'echo "$&onoise_total $dc_gain" >> noise.dat\n'
            "setplot previous\n"
            "wrdata noise_spectrum.dat onoise_spectrum\n"
            + CONTROL_END)


def noise_estimate(folder):
    """Input-referred rms noise in volts, 1 Hz to 10 GHz, as the noise bench reads it."""
    return dict(measure.noise_figures(folder))["input_uv"] * 1e-6


# all parameters at one setting

def characterise(setting, folder, noise=True):
    folder = Path(folder)
    master_guess = setting.supply - FIRST_MASTER_DROP
    run_deck(folder, "dac_first", dac_deck(setting, master_guess))
    groups, fixed, _ = dac_currents(folder)

    run_deck(folder, "balance", balance_deck(setting, 0.5 * (sum(groups) + fixed)))
    offset, master = balance_figures(folder)

    run_deck(folder, "dac", dac_deck(setting, master))
    groups, fixed, centring = dac_currents(folder)

    run_deck(folder, "transfer", transfer_deck(setting, master))
    gate, current, gain = transfer_curve(folder)

    input_noise = None
    if noise:
        run_deck(folder, "noise", noise_deck(setting))
        input_noise = noise_estimate(folder)

    return Parameters(pair_gate=gate, pair_current=current, follower_gain=gain, offset=offset,
                      groups=tuple(groups), fixed=fixed, centring=centring, master=master,
                      noise=input_noise)


# the channel on transistors, every code in normal mode

def kit_cell(name, pdk_root=None):
    """One subcircuit from the kit's standard cells, for the channel top's drivers and latch."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    text = (Path(pdk_root) / KIT_CELLS).read_text()
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ModelError(f"no {name} in the kit's standard cells")
    return found.group(0) + "\n"


def channel_deck(setting, drivers, codes=range(CODES)):
    """Every code by alter, no reset, each sweep from the line out to the last two trips."""
    steps = []
    for index, code in enumerate(codes):
        steps.append(f"set code = {code}\n"
                     f"source {ROOT}/benches/common/code.ngs\n")
        if index < 2:
            steps.append(f"unset guess\nsource {ROOT}/benches/common/trip.ngs\n")
        else:
            steps.append("let predicted = 2 * $trip - $previous\n"
                         "set guess = $&predicted\n"
                         f"source {ROOT}/benches/common/trip_near.ngs\n")
        steps.append("set previous = $last_trip\n" if index else "")
        steps.append("set last_trip = $trip\n"
                     f"wrdata channel_code{code}.dat v(sense) v(out) v(vdd) v(thr)\n")
    return (preamble(setting, "megsense-autotrim channel, trip point at every code in normal mode", levels=False)
            + drivers
            + f".include {ROOT}/cells/autotrim.spice\n"
            "Vsup vsup_src 0 {vsup}\n"
            "Vsense sense_src 0 {vsense}\n"
            f".include {ROOT}/benches/common/channel_dc.spice\n"
            + CONTROL_START
            + f"set root = {ROOT}\n"
            "* Plain Newton never converges from the initial guess here, so go straight to gmin stepping\n"
            "option noopiter\n"
            "op\nlet line = v(thr)\nset vt = $&line\n"
            "set calmode = 0\n"
            + "".join(steps)
            + CONTROL_END)


def channel_trips(folder, codes=range(CODES)):
    """Trip point against the line at each code, in volts."""
    folder = Path(folder)
    trips = []
    for code in codes:
        sweep = measure.read_table(folder / f"channel_code{code}.dat")
        trips.append(measure.trip_point(sweep) - measure.column(sweep, "v(thr)")[0])
    return np.array(trips)


def wrap(call):
    """MeasureError from the shared reader becomes a ModelError."""
    try:
        return call()
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None

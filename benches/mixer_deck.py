"""Deck pieces shared by the benches that drive the whole mixer from Python."""

import os
import re
import subprocess

from analysis.logs import SimulationError, echoed  # noqa: F401
from analysis.tones import F1, F2, LO, TONE_AMPLITUDE  # noqa: F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LO_DRIVE = os.path.join(ROOT, "benches", "lo_drive.inc")
RF_COPIES = os.path.join(ROOT, "benches", "rf_copies.inc")
EDGE = 0.2e-9


def lo_amplitude(path=LO_DRIVE):
    """Peak LO voltage at each source, from the '.param alo=...' line that conversion.sp also includes."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read the LO drive: {error}")
    values = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = re.fullmatch(r"\.param\s+alo\s*=\s*(\S+)", text, re.IGNORECASE)
        if not match:
            raise SimulationError(f"{path}: unreadable line: {line}")
        try:
            values.append(float(match.group(1)))
        except ValueError:
            raise SimulationError(f"{path}: unreadable line: {line}")
    if len(values) != 1 or not 0 < values[0] < float("inf"):
        raise SimulationError(f"{path}: needs exactly one positive '.param alo=', found {values}")
    return values[0]


LO_AMPLITUDE = lo_amplitude()


def select_levels(code):
    """Active-low one-hot coarse and fine selects of one DAC, MSB first (CN7..CN0, FN7..FN0)."""
    if not 0 <= code < 64:
        raise ValueError(f"code {code} out of range")
    coarse, fine = code >> 3, code & 7
    return [0 if bit == coarse else 1 for bit in range(7, -1, -1)] + \
           [0 if bit == fine else 1 for bit in range(7, -1, -1)]


def select_nets(dac):
    return [f"s{dac}c{bit}" for bit in range(7, -1, -1)] + [f"s{dac}f{bit}" for bit in range(7, -1, -1)]


def header():
    """Models, corner and seed from the sign-off run, then the cells and the top level."""
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not os.path.isfile(path):
            raise SimulationError(f"{variable} does not name a file")
        lines.append(f".include {path}")
    lines.append(f".include {ROOT}/spice/mixer.spice")
    return "\n".join(lines)


def mixer_instance():
    # The mixer comes first so that it draws the same mismatch in every deck of a run.
    nets = " ".join(select_nets(1) + select_nets(2))
    return f"Xmix rf lop lom iref outp outm {nets} rfen swap cmpclk cmpout vdd 0 mixer"


def bench_common(iref="100u"):
    return f"""Vdd vdd 0 {{vdd}}
Iref vdd iref {iref}
Vlop lops 0 sin(0 {LO_AMPLITUDE} {LO:.6g})
Rlop lops lop 50
Vlom loms 0 sin(0 {-LO_AMPLITUDE} {LO:.6g})
Rlom loms lom 50
XCnp outp 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
XCnm outm 0 cap_cmim w=12.9e-6 l=12.9e-6 m=1
XCl cmpout 0 cap_cmim w=2.6e-6 l=2.6e-6 m=1"""


def pwl_source(name, net, levels, vdd_expression="{vdd}"):
    """A logic source stepping through (time, level) pairs with EDGE long edges."""
    points = []
    previous = None
    for time, level in levels:
        value = vdd_expression if level else "0"
        if previous is None:
            points.append(f"0 {value}")
        elif level != previous:
            points.append(f"{time:.6g} {'0' if level else vdd_expression}")
            points.append(f"{time + EDGE:.6g} {value}")
        previous = level
    if len(points) == 1:
        return f"V{name} {net} 0 {value}"
    return f"V{name} {net} 0 pwl({' '.join(points)})"


def code_sources(schedule1, schedule2):
    """Select sources for two DACs from schedules of (time, code)."""
    lines = []
    for dac, schedule in ((1, schedule1), (2, schedule2)):
        for index, net in enumerate(select_nets(dac)):
            levels = [(time, select_levels(code)[index]) for time, code in schedule]
            lines.append(pwl_source(net, net, levels))
    return "\n".join(lines)


def transient_control(step, end_ns, max_step, vectors, data_file):
    """KLU, then a transient whose vectors are saved, linearized and written to data_file."""
    names = " ".join(vectors)
    return f"""* KLU: the extracted core's floating resistor bodies give the default solver a poor pivot order
.options method=gear klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {names}
tran {step} {end_ns}n 0 {max_step}
linearize {names}
wrdata {data_file} {names}
echo "bench done"
.endc
.end
"""


def run(deck_text, name, folder, own_stops=False):
    """Run one deck with ngspice in the run folder; fail on any error or a missing end.

    With own_stops, an interruption right after the deck's own stop condition is expected;
    any other interruption still fails.
    """
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    # Keep the streams apart: ngspice's notes on stderr would otherwise land inside echoed lines.
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    errors = log_errors(result.stdout.splitlines(), own_stops) + log_errors(result.stderr.splitlines(), own_stops)
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
    if "bench done" not in result.stdout.splitlines():
        raise SimulationError(f"{name}: ngspice stopped before the end of its control block")
    return log


def log_errors(lines, own_stops=False):
    """Lines of one ngspice output stream that void the run.

    ngspice writes its stop conditions and interruptions to stderr, in that order.
    """
    errors = [line for line in lines if re.match(r"\s*(Error|ERROR)", line)
              or "aborted" in line.lower() or "measure failed" in line.lower()]
    for index, line in enumerate(lines):
        if "interrupted" not in line.lower():
            continue
        expected = own_stops and any("condition met: stop" in earlier for earlier in lines[max(0, index - 4):index])
        if not expected:
            errors.append(line)
    return errors

"""Transistor-level calibration: the whole mixer at typ with mixer_cal in d_cosim, from reset to done."""

import argparse
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import mixer_deck  # noqa: E402
from benches.mixer_deck import (EDGE, ROOT, SimulationError, bench_common, echoed,  # noqa: E402
                                mixer_instance, pwl_source, select_nets)

CELLS = ["mixer_core", "lo_bias", "lo_dac", "input_swap", "comparator"]
FLAGS = ["rfen", "swap", "cmpen", "busy", "done"]
SELECTS = select_nets(1) + select_nets(2)

NS = 1e-9
PERIOD = 50
FIRST_EDGE = 25
RESET_RELEASE = 112.5     # in a low phase, clear of both edges
CAL_START = 262.5
END = 6000
OFFSET_WINDOW = 100
MARGIN = 20
STEP = "5p"
MAX_STEP = "6.64p"        # 1/64 of the LO period


def header():
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    cells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                         "sg13g2_stdcell.spice")
    lines = [f".lib {models}/cornerMOSlv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ"]
    lines += [f".include {ROOT}/build/netlist/{cell}.spice" for cell in CELLS]
    lines += [f".include {cells}", f".include {ROOT}/spice/mixer.spice"]
    return "\n".join(lines)


def deck(library, end):
    digital_flags = " ".join(f"{net}_d" for net in FLAGS)
    digital_selects = " ".join(f"{net}_d" for net in SELECTS)
    analog_flags = " ".join(FLAGS[:3] + FLAGS[4:])
    saved_flags = " ".join(f"{net}_d" for net in FLAGS[:3] + FLAGS[4:])
    return f"""* cal_long: whole mixer at typ, calibrated by mixer_cal in d_cosim
{header()}
.param vdd=1.2
{mixer_instance()}

* bench
{bench_common()}
Rrf rf 0 50
Vclk clks 0 pulse(0 {{vdd}} {FIRST_EDGE}n {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE / NS:g}n {PERIOD}n)
Rclk clks clk 50
{pwl_source("rst", "rsts", [(0, 0), (RESET_RELEASE * NS, 1)])}
Rrst rsts rst 50
{pwl_source("calen", "calens", [(0, 0), (CAL_START * NS, 1)])}
Rcalen calens calen 50

* calibration logic
* The d_cosim outputs read 0 until the model first runs and keep Verilator's zero state until a
* clock edge meets reset, so reset is held over two clock edges before the codes are trusted.
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
Ain [clk rst calen cmpout] [clk_d rst_d calen_d cmp_d] to_digital
.model calibration d_cosim simulation="{library}"
Acal [clk_d rst_d calen_d cmp_d] [{digital_flags} {digital_selects}] calibration
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=200p t_fall=200p
Aflags [{saved_flags}] [{analog_flags}] to_analog
Aselects [{digital_selects}] [{" ".join(SELECTS)}] to_analog

* comparator clock
Xgate cmpclk clk cmpen vdd 0 sg13g2_and2_1

.options method=gear reltol=1e-4 seed=1
.control
set num_threads=1
save v(outp) v(outm) v(done)

* Stop at done, then resume for the offset window.
stop when v(done) > 0.6
tran {STEP} {end}n 0 {MAX_STEP}
let last = time[length(time) - 1]
if last < {end - MARGIN}n
  let window_end = last + {OFFSET_WINDOW + MARGIN}n
  delete all
  stop when time > $&window_end
  resume
end
let last = time[length(time) - 1]
echo "last_time $&last"

eprvcd clk_d rst_d calen_d cmp_d {digital_flags} {digital_selects} > cal_long.vcd

if vecmax(v(done)) > 0.6
  meas tran done_time when v(done)=0.6 rise=1
  echo "done_s $&done_time"
  let window_end = done_time + {OFFSET_WINDOW}n
  let output = v(outp) - v(outm)
  if last >= window_end
    meas tran offset avg output from=$&done_time to=$&window_end
    echo "offset_v $&offset"
  end
end
echo "bench done"
.endc
.end
"""


def run(text, folder):
    """Run the deck in the folder and return its log and the CPU seconds that ngspice used."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = mixer_deck.run(text, "cal_long", folder, own_stops=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_vcd(path):
    """Changes of every signal as (time in s, {name: level}) with the levels after each time."""
    names = {}
    levels = {}
    changes = []
    time = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "$var":
                names[fields[3]] = fields[4]
            elif fields[0].startswith("#"):
                if time is not None:
                    changes.append((time, dict(levels)))
                time = int(fields[0][1:]) * 1e-15
            elif fields[0][0] in "01xXzZ" and fields[0][1:] in names:
                levels[names[fields[0][1:]]] = fields[0][0]
    if time is not None:
        changes.append((time, dict(levels)))
    if not changes:
        raise SimulationError(f"{path} holds no events")
    return changes


def code_of(levels, dac):
    """The code of one DAC from its active-low one-hot selects, or None if a group is not one-hot."""
    nets = select_nets(dac)
    coarse = [7 - index for index, net in enumerate(nets[:8]) if levels.get(f"{net}_d") == "0"]
    fine = [7 - index for index, net in enumerate(nets[8:]) if levels.get(f"{net}_d") == "0"]
    if len(coarse) != 1 or len(fine) != 1 or any(levels.get(f"{net}_d", "x") not in "01" for net in nets):
        return None
    return 8 * coarse[0] + fine[0]


def clock_samples(changes):
    """Levels held just ahead of each rising clock edge, as the logic sees them."""
    samples = []
    previous = changes[0][1]
    for time, levels in changes[1:]:
        if previous.get("clk_d") == "0" and levels.get("clk_d") == "1":
            samples.append((time, previous))
        previous = levels
    return samples


def history(changes):
    """Trial codes of each search and the code it decided, in the order of the searches."""
    searches = []
    for time, levels in clock_samples(changes):
        if levels.get("rst_d", "1") == "0" or levels.get("cmpen_d") != "1":
            continue
        code1, code2 = code_of(levels, 1), code_of(levels, 2)
        if code1 is None or code2 is None:
            raise SimulationError(f"selects not one-hot at {time / NS:.1f} ns")
        dac = 1 if levels["rfen_d"] == "1" else 2
        key = (dac, levels["swap_d"])
        if not searches or searches[-1]["key"] != key:
            searches.append({"key": key, "trials": [], "edges": []})
        search = searches[-1]
        code = code1 if dac == 1 else code2
        if not search["trials"] or search["trials"][-1] != code:
            search["trials"].append(code)
        search["edges"].append(levels)
    for search in searches:
        # The last edge of a search reads the decision on its least significant bit.
        last = search["edges"][-1]
        keep = last["cmp_d"] == last["swap_d"]
        search["result"] = search["trials"][-1] if keep else search["trials"][-1] & ~1
    return searches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--end", type=float, default=END, help="bound of the transient in ns")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "cal_long")
    library = os.path.join(ROOT, "build", "cosim", "mixer_cal_cosim.so")
    os.makedirs(folder, exist_ok=True)
    for stale in ("cal_long.log", "cal_long.vcd"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))

    cpu = None
    try:
        if "PDK_ROOT" not in os.environ:
            raise SimulationError("PDK_ROOT is not set")
        if not os.path.isfile(library):
            raise SimulationError(f"{library} is missing")
        log, cpu = run(deck(library, arguments.end), folder)
        print(f"cpu_minutes = {cpu / 60:.1f}")
        last = echoed(log, "last_time")[0][0]
        print(f"simulated_us = {last / 1e-6:.3f}")

        changes = read_vcd(os.path.join(folder, "cal_long.vcd"))
        searches = history(changes)
        for search in searches:
            dac, swap = search["key"]
            trials = " ".join(str(code) for code in search["trials"])
            print(f"lo_dc{dac} {'swapped' if swap == '1' else 'direct'}: {trials} -> {search['result']}")

        final = changes[-1][1]
        if final.get("done_d") != "1":
            raise SimulationError(f"done not reached by {arguments.end:g} ns")
        code1, code2 = code_of(final, 1), code_of(final, 2)
        if code1 is None or code2 is None:
            raise SimulationError("final selects are not one-hot")
        results = {search["key"]: search["result"] for search in searches}
        for dac, code in ((1, code1), (2, code2)):
            if (dac, "0") not in results or (dac, "1") not in results:
                raise SimulationError(f"lo_dc{dac}: a search is missing from the history")
            if (results[(dac, "0")] + results[(dac, "1")] + 1) >> 1 != code:
                raise SimulationError(f"lo_dc{dac}: the history does not give the final code {code}")

        done = echoed(log, "done_s")[0][0]
        offset = echoed(log, "offset_v")[0][0]
    except (SimulationError, OSError) as error:
        print(f"cal_long: {error}", file=sys.stderr)
        if cpu is not None:
            print(f"cal_long: ngspice used {cpu / 60:.1f} CPU-minutes", file=sys.stderr)
        return 1

    print(f"lo_dc1 = {code1}")
    print(f"lo_dc2 = {code2}")
    print(f"done_us = {done / 1e-6:.4g}")
    print(f"offset_mv = {1e3 * offset:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Decision threshold of the comparator inside the whole mixer, in both calibration phases, direct and swapped."""

import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches.mixer_deck import (EDGE, SimulationError, bench_common, code_sources, echoed,  # noqa: E402
                                header, mixer_instance, pwl_source, run)

NS = 1e-9
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))
NAMES = {(0, 0): "p2_direct", (0, 1): "p2_swapped", (1, 0): "p1_direct", (1, 1): "p1_swapped"}

# comparator clock and the sampling around each rising edge, ns
PERIOD = 50
FIRST_EDGE = 25
INJECTION_DELAY = 15
INJECTION_EDGE = 1
WINDOW = 20               # 47 LO periods, centred on the edge
READ_DELAY = 20
START_CYCLES = 3
SWAP_CYCLES = 2

# ramp step and span either side of the centre, V of the comparator's input, and the swap states
STAGES = {
    "coarse": (2e-3, 10e-3, (0,)),
    "fine": (0.25e-3, 1.5e-3, (0, 1)),
    "lo": (0.25e-3, 0.75e-3, (0, 1)),
}
GAP_MARGIN = 1.5          # largest step at the flip, in ramp steps
TEST_CURRENT = 10e-6

MAX_STEP = "5n"
MAX_STEP_LO = "13.28p"    # 1/32 of the LO period
RUNNING_SETTLE = 80       # ns of LO before the offset window
DRIVEN_SETTLE = 20        # ns after the test current steps, eight output time constants
RUNNING_CURRENT = 40e-6


def dc_lo(common):
    """The bench's LO sources held at zero; the switch gates keep their DC behind the coupling caps."""
    text, count = re.subn(r"(?m)^(Vlo[pm] lo[pm]s 0) .*$", r"\1 0", common)
    if count != 2:
        raise SimulationError("bench LO sources not found")
    return text


def bench(lo, codes, rf_en):
    common = bench_common() if lo else dc_lo(bench_common())
    return f"""{header()}
{mixer_instance()}
{code_sources([(0, codes[0])], [(0, codes[1])])}
Vrfen rfen 0 {{{rf_en}*vdd}}
{common}
Vrf rfs 0 0
Rrf rfs rf 50"""


def operating_deck(codes):
    """Output levels at rest and with a test current, each phase, LO at DC."""
    return f"""* comparator threshold: output offset and transresistance, LO at DC
{bench(False, codes, "{enable}")}
.param enable=0 injection=0
Vswap swap 0 0
Vclk cmpclk 0 0
Iinjp 0 outp {{injection}}
Iinjm outm 0 {{injection}}
.control
set num_threads=1
foreach enable 0 1
  foreach injection 0 {TEST_CURRENT:g}
    alterparam enable = $enable
    alterparam injection = $injection
    reset
    op
    echo "level $enable $injection $&v(outp) $&v(outm)"
  end
end
echo "bench done"
.endc
.end
"""


def running_deck(rf_en, codes):
    """Output offset and transresistance of one phase with the LO running."""
    rest = (RUNNING_SETTLE, RUNNING_SETTLE + WINDOW)
    driven = (rest[1] + DRIVEN_SETTLE, rest[1] + DRIVEN_SETTLE + WINDOW)
    step = f"pwl(0 0 {rest[1]}n 0 {rest[1] + INJECTION_EDGE}n {RUNNING_CURRENT:g})"
    return f"""* comparator threshold: output offset and transresistance with the LO running, RF_EN {rf_en}
{bench(True, codes, rf_en)}
Vswap swap 0 0
Vclk cmpclk 0 0
Iinjp 0 outp {step}
Iinjm outm 0 {step}
* KLU: the extracted core's floating resistor bodies give the default solver a poor pivot order
.options method=gear klu
.control
set num_threads=1
save v(outp) v(outm)
tran 5p {driven[1]}n 0 {MAX_STEP_LO}
let difference = v(outp) - v(outm)
meas tran rest avg difference from={rest[0]}n to={rest[1]}n
meas tran driven avg difference from={driven[0]}n to={driven[1]}n
echo "running {rf_en} $&rest $&driven"
echo "bench done"
.endc
.end
"""


def schedule(ramps):
    """(swap, ramp index, or None while settling) for each rising edge of one phase deck."""
    cycles = []
    for swap in sorted(ramps):
        cycles += [(swap, None)] * (SWAP_CYCLES if cycles else START_CYCLES)
        cycles += [(swap, index) for index in range(len(ramps[swap]))]
    return cycles


def ramp_deck(rf_en, lo, codes, ramps):
    """One phase in the swap states of ramps, direct first; ramps[swap] holds the injected current for each recorded edge."""
    cycles = schedule(ramps)
    end = FIRST_EDGE + PERIOD * len(cycles)

    # The current moves 15 ns after each edge, once the decision is latched, so that the
    # comparator's low-pass has settled by the next edge.
    points = []
    for number, (swap, index) in enumerate(cycles):
        current = ramps[swap][0 if index is None else index]
        change = (FIRST_EDGE + PERIOD * (number - 1) + INJECTION_DELAY) * NS
        if points:
            points.append(f"{change:.6g} {points[-1].split()[1]}")
            points.append(f"{change + INJECTION_EDGE * NS:.6g} {current:.6g}")
        else:
            points.append(f"0 {current:.6g}")
    injection = f"pwl({' '.join(points)})"
    if 0 in ramps and 1 in ramps:
        swap_time = (FIRST_EDGE + PERIOD * (cycles.index((1, None)) - 1) + INJECTION_DELAY) * NS
        swap_source = pwl_source("swap", "swap", [(0, 0), (swap_time, 1)])
    else:
        swap_source = pwl_source("swap", "swap", [(0, min(ramps))])

    # readings: the output difference over the window around each edge, OUT just before the next one
    reads = []
    for swap in sorted(ramps):
        numbers = [number for number, (state, index) in enumerate(cycles) if state == swap and index is not None]
        reads.append(f"""let cycle = {numbers[0]}
while cycle <= {numbers[-1]}
  let edge = {FIRST_EDGE}n + cycle * {PERIOD}n
  let early = edge - {WINDOW / 2:g}n
  let late = edge + {WINDOW / 2:g}n
  let reading = edge + {READ_DELAY}n
  meas tran input avg difference from=$&early to=$&late
  meas tran out find v(cmpout) at=$&reading
  echo "decision {rf_en} {swap} $&cycle $&input $&out"
  let cycle = cycle + 1
end""")

    edge = EDGE / NS
    clock = f"pulse(0 {{vdd}} {FIRST_EDGE}n {edge:g}n {edge:g}n {PERIOD / 2 - edge:g}n {PERIOD}n)"
    return f"""* comparator threshold: RF_EN {rf_en}, {'LO running' if lo else 'LO at DC'}
{bench(lo, codes, rf_en)}
{swap_source}
Vclk cmpclk 0 {clock}
Iinjp 0 outp {injection}
Iinjm outm 0 {injection}
* KLU: the extracted core's floating resistor bodies give the default solver a poor pivot order
.options method=gear klu
.control
set num_threads=1
save v(outp) v(outm) v(cmpout) v(vdd)
tran 5p {end}n 0 {MAX_STEP_LO if lo else MAX_STEP}
let difference = v(outp) - v(outm)
meas tran rail find v(vdd) at={FIRST_EDGE}n
echo "supply $&rail"
{chr(10).join(reads)}
echo "bench done"
.endc
.end
"""


# reading the decisions

def decks(stage):
    """(RF_EN, swap states, deck name) of each deck of one stage.

    The LO stage runs one deck for each state, side by side, because its 1/32-period time step
    makes it the longest run of the bench. The other stages take both swap states in one deck.
    """
    prefix = "threshold" if stage == "fine" else f"threshold_{stage}"
    swaps = STAGES[stage][2]
    if stage == "lo":
        return [(rf_en, (swap,), f"{prefix}_p{2 - rf_en}_{'swapped' if swap else 'direct'}")
                for rf_en in (0, 1) for swap in swaps]
    return [(rf_en, swaps, f"{prefix}_p{2 - rf_en}") for rf_en in (0, 1)]


def read_records(path):
    """Decisions that one phase deck echoed: [(rf_en, swap, cycle, V(OUTP) - V(OUTM), OUT / VDD)]."""
    if not os.path.isfile(path):
        raise SimulationError(f"no log {path}")
    supply = None
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0] not in ("supply", "decision"):
                continue
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise SimulationError(f"{path}: unreadable line {line.strip()!r}")
            if fields[0] == "supply":
                if len(values) != 1 or not values[0] > 0:
                    raise SimulationError(f"{path}: bad supply line {line.strip()!r}")
                supply = values[0]
            elif len(values) == 5 and values[0] in (0, 1) and values[1] in (0, 1):
                rows.append(values)
            else:
                raise SimulationError(f"{path}: bad decision line {line.strip()!r}")
    if supply is None or not rows:
        raise SimulationError(f"{path}: no supply or no decisions")
    return [(int(rf_en), int(swap), int(cycle), difference, out / supply)
            for rf_en, swap, cycle, difference, out in rows]


def flip(rows, largest_gap):
    """Threshold from one state's (comparator input, OUT / VDD) pairs in cycle order.

    OUT must change exactly once, and rise where the input rises (fall where it falls). The
    threshold is the input halfway between the two cycles on either side of the change.
    """
    levels = []
    for value, out in rows:
        if 0.2 < out < 0.8:
            raise SimulationError(f"OUT undecided ({out:.2f} of VDD) at an input of {1e3 * value:.3f} mV")
        levels.append(out > 0.5)
    changes = [index for index in range(len(levels) - 1) if levels[index] != levels[index + 1]]
    if not changes:
        raise SimulationError("OUT never changes over the ramp")
    if len(changes) > 1:
        raise SimulationError(f"OUT changes {len(changes)} times over the ramp")

    index = changes[0]
    before, after = rows[index][0], rows[index + 1][0]
    rising = levels[index + 1]
    if after == before or (after > before) != rising:
        raise SimulationError(f"OUT {'rises' if rising else 'falls'} while the input goes from "
                              f"{1e3 * before:.3f} to {1e3 * after:.3f} mV, so the comparator's polarity is reversed")
    if abs(after - before) > largest_gap:
        raise SimulationError(f"ramp step of {1e3 * abs(after - before):.3f} mV at the flip is too coarse")
    return 0.5 * (before + after)


def read_thresholds(folder, stage="fine"):
    """{(rf_en, swap): threshold in V of V(INP) - V(INM)} from the two phase decks of one stage."""
    records = []
    for _, _, name in decks(stage):
        records += read_records(os.path.join(folder, f"{name}.log"))
    step, _, swaps = STAGES[stage]
    thresholds = {}
    for rf_en, swap in ((rf_en, swap) for rf_en in (0, 1) for swap in swaps):
        # With SWAP high the comparator's INP follows OUTM.
        rows = sorted((cycle, -difference if swap else difference, out)
                      for state_rf_en, state_swap, cycle, difference, out in records
                      if (state_rf_en, state_swap) == (rf_en, swap))
        if not rows:
            raise SimulationError(f"{stage}: no decisions for RF_EN {rf_en}, swap {swap}")
        try:
            thresholds[(rf_en, swap)] = flip([(value, out) for _, value, out in rows], GAP_MARGIN * step)
        except SimulationError as error:
            raise SimulationError(f"{stage}, RF_EN {rf_en}, swap {swap}: {error}") from None
    return thresholds


# running the decks

def output_levels(folder, codes):
    """Offset and transresistance of V(OUTP) - V(OUTM) in each phase, LO at DC."""
    log = run(operating_deck(codes), "threshold_levels", folder)
    levels = {(int(enable), current): outp - outm for enable, current, outp, outm in echoed(log, "level")}
    offsets, slopes = {}, {}
    for rf_en in (0, 1):
        rest = levels.get((rf_en, 0.0))
        driven = levels.get((rf_en, TEST_CURRENT))
        if rest is None or driven is None:
            raise SimulationError("operating points incomplete")
        slope = (driven - rest) / TEST_CURRENT
        if not slope > 0:
            raise SimulationError(f"test current moves the output the wrong way ({slope:.4g} ohm)")
        offsets[rf_en], slopes[rf_en] = rest, slope
    return offsets, slopes


def running_levels(folder, codes):
    """Offset and transresistance in each phase with the LO running.

    With the LO running the switches shunt the loads less than at DC, so the transresistance
    is higher and has to be taken from this run.
    """
    def one(rf_en):
        log = run(running_deck(rf_en, codes), f"threshold_running_p{2 - rf_en}", folder)
        _, rest, driven = echoed(log, "running")[0]
        slope = (driven - rest) / RUNNING_CURRENT
        if not slope > 0:
            raise SimulationError(f"test current moves the output the wrong way ({slope:.4g} ohm)")
        return rest, slope
    with ThreadPoolExecutor(2) as pool:
        levels = list(pool.map(one, (0, 1)))
    return {rf_en: levels[rf_en][0] for rf_en in (0, 1)}, {rf_en: levels[rf_en][1] for rf_en in (0, 1)}


def ramp(centre, step, span, offset, slope, swap):
    """Injected currents that take the comparator's input from centre - span to centre + span."""
    count = int(round(2 * span / step)) + 1
    targets = [centre - span + step * index for index in range(count)]
    return [((-target if swap else target) - offset) / slope for target in targets]


def run_stage(folder, stage, codes, centres, offsets, slopes):
    """The decks of one stage, side by side, then their thresholds."""
    step, span, _ = STAGES[stage]
    lo = stage == "lo"

    def one(deck):
        rf_en, swaps, name = deck
        ramps = {swap: ramp(centres[(rf_en, swap)], step, span, offsets[rf_en], slopes[rf_en], swap)
                 for swap in swaps}
        run(ramp_deck(rf_en, lo, codes, ramps), name, folder)
    with ThreadPoolExecutor(len(decks(stage))) as pool:
        list(pool.map(one, decks(stage)))
    return read_thresholds(folder, stage)


def extract_thresholds(folder, codes=(32, 32)):
    """Run the decks without the LO in the run folder; {(rf_en, swap): threshold in V}."""
    offsets, slopes = output_levels(folder, codes)

    # One fine ramp over the whole offset range would take some 240 clock cycles a phase, so a
    # coarse ramp finds each phase's threshold to within 1 mV first. Only the direct states get
    # one, because the swap moves the threshold far less than a coarse step.
    coarse = run_stage(folder, "coarse", codes, {(0, 0): 0.0, (1, 0): 0.0}, offsets, slopes)
    centres = {(rf_en, swap): coarse[(rf_en, 0)] for rf_en, swap in STATES}
    return run_stage(folder, "fine", codes, centres, offsets, slopes)


def extract_thresholds_lo(folder, thresholds, codes=(32, 32)):
    """The same with the LO running, each ramp centred on the threshold found without it."""
    offsets, slopes = running_levels(folder, codes)
    return run_stage(folder, "lo", codes, thresholds, offsets, slopes)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures_of(thresholds, prefix=""):
    figures = {f"{prefix}threshold_{NAMES[state]}_mv": 1e3 * thresholds[state] for state in STATES}
    for rf_en in (0, 1):
        phase = f"p{2 - rf_en}"
        direct, swapped = thresholds[(rf_en, 0)], thresholds[(rf_en, 1)]
        # The average of the two searches cancels the comparator's own offset and keeps the rest.
        figures[f"{prefix}offset_cmp_{phase}_mv"] = 0.5e3 * (direct + swapped)
        figures[f"{prefix}residual_{phase}_mv"] = 0.5e3 * (direct - swapped)
    return figures


def worst_shift(running, held):
    """Largest magnitude of the LO's shift of the threshold over the four states, in V."""
    if set(running) != set(STATES) or set(held) != set(STATES):
        raise SimulationError("thresholds missing for some states")
    return max(abs(running[state] - held[state]) for state in STATES)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lo", action="store_true", help="also with the LO running")
    parser.add_argument("--codes", default="32,32", help="LO_DC1,LO_DC2")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(os.getcwd(), "build", "threshold")
    os.makedirs(folder, exist_ok=True)
    codes = tuple(int(part) for part in arguments.codes.split(","))

    try:
        start = cpu_seconds()
        dc = extract_thresholds(folder, codes)
        figures = {"cpu_dc_s": cpu_seconds() - start}
        if arguments.lo:
            start = cpu_seconds()
            running = extract_thresholds_lo(folder, dc, codes)
            figures["cpu_lo_s"] = cpu_seconds() - start
            figures.update(figures_of(running))
            figures.update(figures_of(dc, "dc_"))
            for state in STATES:
                figures[f"lo_shift_{NAMES[state]}_mv"] = 1e3 * (running[state] - dc[state])
            figures["lo_shift_abs_mv"] = 1e3 * worst_shift(running, dc)
        else:
            figures.update(figures_of(dc))
    except SimulationError as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

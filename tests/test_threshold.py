import re

import pytest

from benches import comparator_threshold as threshold
from benches.mixer_deck import SimulationError

VDD = 1.2
STEP = 0.25e-3

# unequal in every state, so that a swapped sign or a lost factor shows
KNOWN = {(0, 0): 1.3e-3, (0, 1): -0.7e-3, (1, 0): 2.1e-3, (1, 1): 0.4e-3}


def decisions(rf_en, swap, level, first_cycle=3, count=12, reversed_polarity=False, glitch=None, centre=None):
    """Decision lines of one state whose comparator flips at `level` of V(INP) - V(INM)."""
    centre = level if centre is None else centre
    lines = []
    for index in range(count):
        value = centre - (count // 2 - 0.5) * STEP + index * STEP
        high = (value < level) if reversed_polarity else (value > level)
        if index == glitch:
            high = not high
        difference = -value if swap else value
        lines.append(f"decision {rf_en} {swap} {first_cycle + index} {difference:.9g} {VDD if high else 2.4e-6:g}")
    return lines


def write_logs(folder, thresholds=KNOWN, stage="fine", centres=None, **options):
    for rf_en, swaps, name in threshold.decks(stage):
        lines = ["Circuit: comparator threshold", f"supply {VDD}", "rail = 1.2"]
        for swap in swaps:
            centre = None if centres is None else centres[(rf_en, swap)]
            lines += decisions(rf_en, swap, thresholds[(rf_en, swap)], first_cycle=3 + 20 * swap, centre=centre,
                               **options)
        lines.append("bench done")
        (folder / f"{name}.log").write_text("\n".join(lines) + "\n")


# reading known flips

def test_known_flip_in_each_state(tmp_path):
    write_logs(tmp_path)
    found = threshold.read_thresholds(tmp_path)
    assert set(found) == set(KNOWN)
    for state, level in KNOWN.items():
        assert found[state] == pytest.approx(level, abs=1e-6)


def test_swapped_states_read_through_the_swap(tmp_path):
    # A flip at V(OUTP) - V(OUTM) = +0.7 mV with SWAP high is an input of -0.7 mV to the comparator.
    write_logs(tmp_path)
    log = (tmp_path / "threshold_p2.log").read_text()
    swapped = [line.split() for line in log.splitlines() if line.startswith("decision 0 1")]
    flip_at = [float(a[4]) for a, b in zip(swapped, swapped[1:]) if a[5] != b[5]]
    assert flip_at[0] == pytest.approx(0.7e-3 + STEP / 2, abs=1e-9)
    assert threshold.read_thresholds(tmp_path)[(0, 1)] == pytest.approx(-0.7e-3, abs=1e-6)


def test_lo_stage_reads_its_own_logs(tmp_path):
    shifted = {state: level + 0.5e-3 for state, level in KNOWN.items()}
    write_logs(tmp_path)
    write_logs(tmp_path, shifted, stage="lo")
    found = threshold.read_thresholds(tmp_path, "lo")
    for state, level in shifted.items():
        assert found[state] == pytest.approx(level, abs=1e-6)


def test_lo_stage_runs_one_deck_for_each_state():
    found = [(rf_en, swaps) for rf_en, swaps, _ in threshold.decks("lo")]
    assert sorted(found) == [(0, (0,)), (0, (1,)), (1, (0,)), (1, (1,))]
    assert [swaps for _, swaps, _ in threshold.decks("fine")] == [(0, 1), (0, 1)]
    assert len({name for _, _, name in threshold.decks("lo")}) == 4


def test_missing_lo_deck_fails(tmp_path):
    write_logs(tmp_path, stage="lo")
    (tmp_path / "threshold_lo_p1_swapped.log").unlink()
    with pytest.raises(SimulationError, match="no log"):
        threshold.read_thresholds(tmp_path, "lo")


def test_swapped_deck_holds_the_swap_high(bench_env):
    swapped = threshold.ramp_deck(1, True, (32, 32), {1: [1e-6, 2e-6]})
    direct = threshold.ramp_deck(1, True, (32, 32), {0: [1e-6, 2e-6]})
    assert re.search(r"^Vswap swap 0 \{vdd\}$", swapped, re.M)
    assert re.search(r"^Vswap swap 0 0$", direct, re.M)
    assert "let cycle = 3\nwhile cycle <= 4" in swapped


def test_offset_and_residual_figures():
    figures = threshold.figures_of({(0, 0): 2e-3, (0, 1): 1e-3, (1, 0): -1e-3, (1, 1): 3e-3})
    assert figures["offset_cmp_p2_mv"] == pytest.approx(1.5)
    assert figures["residual_p2_mv"] == pytest.approx(0.5)
    assert figures["offset_cmp_p1_mv"] == pytest.approx(1.0)
    assert figures["residual_p1_mv"] == pytest.approx(-2.0)
    assert figures["threshold_p1_swapped_mv"] == pytest.approx(3.0)


# runs that must fail

def test_reversed_polarity_fails(tmp_path):
    write_logs(tmp_path, reversed_polarity=True)
    with pytest.raises(SimulationError, match="polarity"):
        threshold.read_thresholds(tmp_path)


def test_no_flip_fails(tmp_path):
    centres = dict(KNOWN)
    centres[(1, 1)] = KNOWN[(1, 1)] + 5e-3
    write_logs(tmp_path, centres=centres)
    with pytest.raises(SimulationError, match="never changes"):
        threshold.read_thresholds(tmp_path)


def test_two_flips_fail(tmp_path):
    write_logs(tmp_path, glitch=0)
    with pytest.raises(SimulationError, match="changes 2 times"):
        threshold.read_thresholds(tmp_path)


def test_undecided_output_fails(tmp_path):
    write_logs(tmp_path)
    log = tmp_path / "threshold_p2.log"
    log.write_text(re.sub(r"(decision 0 0 5 \S+) \S+", r"\1 0.6", log.read_text()))
    with pytest.raises(SimulationError, match="undecided"):
        threshold.read_thresholds(tmp_path)


def test_coarse_ramp_at_the_flip_fails(tmp_path):
    write_logs(tmp_path)
    log = tmp_path / "threshold_p1.log"
    text = log.read_text()
    # move the first decision after the flip 1 mV further
    lines = text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if fields[:3] == ["decision", "1", "0"] and float(fields[5]) > 0.6:
            fields[4] = f"{float(fields[4]) + 1e-3:.9g}"
            lines[number] = " ".join(fields)
            break
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="too coarse"):
        threshold.read_thresholds(tmp_path)


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "threshold_p1.log").unlink()
    with pytest.raises(SimulationError, match="no log"):
        threshold.read_thresholds(tmp_path)


def test_missing_state_fails(tmp_path):
    write_logs(tmp_path)
    log = tmp_path / "threshold_p2.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("decision 0 1")) + "\n")
    with pytest.raises(SimulationError, match="no decisions"):
        threshold.read_thresholds(tmp_path)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("decision 1 0 5 ", "decision 1 0 5 x"),
    lambda text: re.sub(r"(?m)^(decision 1 0 6 \S+) \S+$", r"\1", text),
    lambda text: text.replace("decision 1 1 25", "decision 1 2 25"),
    lambda text: text.replace(f"supply {VDD}", "supply 0"),
    lambda text: text.replace(f"supply {VDD}\n", ""),
    lambda text: "",
])
def test_garbled_log_fails(tmp_path, garble):
    write_logs(tmp_path)
    log = tmp_path / "threshold_p1.log"
    log.write_text(garble(log.read_text()))
    with pytest.raises(SimulationError):
        threshold.read_thresholds(tmp_path)


# stimulus

@pytest.mark.parametrize("swap", [0, 1])
def test_ramp_currents_reach_their_targets(swap):
    offset, slope = -17e-3, 750.0
    currents = threshold.ramp(1e-3, 0.2e-3, 1.2e-3, offset, slope, swap)
    inputs = [(offset + slope * current) * (-1 if swap else 1) for current in currents]
    assert len(inputs) == 13
    assert inputs[0] == pytest.approx(-0.2e-3, abs=1e-12)
    assert inputs[6] == pytest.approx(1e-3, abs=1e-12)
    assert inputs[-1] == pytest.approx(2.2e-3, abs=1e-12)


def test_each_recorded_edge_sees_its_own_current(bench_env):
    ramps = {0: [1e-6 * index for index in range(4)], 1: [-1e-6 * index - 10e-6 for index in range(3)]}
    deck = threshold.ramp_deck(0, False, (32, 32), ramps)
    numbers = [float(value) for value in re.search(r"^Iinjp 0 outp pwl\(([^)]*)\)", deck, re.M).group(1).split()]
    points = list(zip(numbers[::2], numbers[1::2]))

    def current_at(time):
        for (t0, i0), (t1, i1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                return i0 + (i1 - i0) * (time - t0) / (t1 - t0)
        return points[-1][1]

    for swap, (first, last) in ((0, (3, 6)), (1, (9, 11))):
        assert f"let cycle = {first}\nwhile cycle <= {last}" in deck
        for index, cycle in enumerate(range(first, last + 1)):
            edge = (threshold.FIRST_EDGE + threshold.PERIOD * cycle) * 1e-9
            for time in (edge - 10e-9, edge, edge + 10e-9):
                assert current_at(time) == pytest.approx(ramps[swap][index], abs=1e-15)
    swap_edge = re.search(r"^Vswap swap 0 pwl\(0 0 (\S+) 0", deck, re.M).group(1)
    assert threshold.FIRST_EDGE * 1e-9 + 6 * threshold.PERIOD * 1e-9 < float(swap_edge) < 9 * threshold.PERIOD * 1e-9


# the LO's shift of the threshold

@pytest.mark.parametrize("state", threshold.STATES)
def test_worst_shift_finds_the_largest_in_any_state(state):
    held = dict(KNOWN)
    running = {key: value + 0.1e-3 for key, value in KNOWN.items()}
    running[state] = KNOWN[state] - 0.6e-3
    assert threshold.worst_shift(running, held) == pytest.approx(0.6e-3)
    assert threshold.worst_shift(held, running) == pytest.approx(0.6e-3)


def test_worst_shift_needs_every_state():
    running = dict(KNOWN)
    del running[(1, 1)]
    with pytest.raises(SimulationError):
        threshold.worst_shift(running, KNOWN)

"""DSB noise-figure estimate from the noise bench's .noise runs of the held and balanced quad."""

import math
import os
import sys

BOLTZMANN = 1.380649e-23
SIDEBANDS = ("lo", "hi")
SOURCE = "rrf"
# instances of mixer_core by part; other cells' devices go by cell
GM_STAGE = {"xmrfp", "xmrfm", "xrb", "xrbm", "xmref", "xmser", "xmpd", "xminvp", "xminvn", "xcrf", "xcmm"}
SWITCHES = {"xmp1", "xmm1", "xmp2", "xmm2"}
LOADS = ("xrlp[", "xrlm[", "xclp[", "xclm[", "xclt")
GATE_CELLS = ("xbias", "xdac")
LO_SOURCES = {"rlop", "rlom"}
OPERATING = ("gm_p1", "gm_m1", "gm_p2", "gm_m2", "gate_on_v", "gate_off_v", "v_vdd", "v_outp", "v_outm",
             "i_outp", "i_outm", "i_dp", "i_dm")


class MeasurementError(RuntimeError):
    pass


def read_values(path):
    """The 'name = value' lines that ngspice's print wrote; names may hold spaces."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    values = {}
    for line in lines:
        if not line.strip():
            continue
        name, separator, text = line.rpartition(" = ")
        try:
            if not separator or not name.strip():
                raise ValueError
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable line: {line}")
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {line}")
        values[name.strip()] = value
    if not values:
        raise MeasurementError(f"{path} holds no values")
    return values


def device_noise(values, run="noise run"):
    """Output noise density (V^2/Hz) of each device, from ngspice's per-device densities (V/sqrt(Hz)).

    A device's own line is the one that no other name extends by '_part'. The devices must add up
    to the total, so that a missing or renamed contribution fails here.
    """
    if "onoise_spectrum" not in values:
        raise MeasurementError(f"{run}: no onoise_spectrum")
    names = {name[len("onoise_"):] for name in values if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        stems = [name[:index] for index, character in enumerate(name) if character == "_"]
        if not any(stem in names for stem in stems):
            devices[name] = values["onoise_" + name] ** 2
    total = values["onoise_spectrum"] ** 2
    if not devices or abs(sum(devices.values()) - total) > 0.01 * total:
        raise MeasurementError(f"{run}: device contributions add up to {sum(devices.values()):.4g} V^2/Hz,"
                               f" not the total {total:.4g}")
    return devices


def group(device):
    """source, gm, switch, load, gate or rest, from the device's instance path (n.xmix.xcore.xmp1.model)."""
    if device == SOURCE:
        return "source"
    if device in LO_SOURCES:
        return "gate"
    path = device.split(".")
    if len(path) > 3 and path[1] == "xmix":
        cell = path[2]
        if cell == "xcore":
            if path[3] in GM_STAGE:
                return "gm"
            if path[3] in SWITCHES:
                return "switch"
            if path[3].startswith(LOADS):
                return "load"
        elif cell.startswith(GATE_CELLS):
            return "gate"
    return "rest"


def sums(devices):
    totals = dict.fromkeys(("source", "gm", "switch", "load", "gate", "rest"), 0.0)
    for device, density in devices.items():
        totals[group(device)] += density
    return totals


def complex_value(values, name):
    try:
        return complex(values[f"{name}_re"], values[f"{name}_im"])
    except KeyError:
        raise MeasurementError(f"no {name} in the ac results")


def pair_transconductance(first, second):
    if first <= 0 or second <= 0:
        raise MeasurementError("a balanced switch has no transconductance")
    return 2 * first * second / (first + second)


def estimate(rf, held, balanced, gates, ac, operating, temperature):
    """Noise figure and its parts, densities at the differential output at 1 MHz.

    rf maps each sideband to the held quad's device densities near the LO; held and balanced are
    the device densities at 1 MHz; gates holds the differential gate noise of each pair (V/sqrt(Hz)).
    """
    # RF side, held quad, square-wave conversion of both sidebands
    z_d = complex_value(ac, "zp_if") - complex_value(ac, "zm_if")
    source = gm = gain_squared = 0.0
    for sideband in SIDEBANDS:
        z_p = complex_value(ac, f"zp_{sideband}")
        if z_p == 0:
            raise MeasurementError(f"zero transimpedance at the {sideband} sideband")
        scale = (2 / math.pi) ** 2 * abs(z_d) ** 2 / (4 * abs(z_p) ** 2)
        parts = sums(rf[sideband])
        if parts["source"] <= 0:
            raise MeasurementError(f"no source noise at the {sideband} sideband")
        source += scale * parts["source"]
        gm += scale * parts["gm"]
        gain_squared += scale * abs(complex_value(ac, f"gain_{sideband}")) ** 2 / len(SIDEBANDS)

    # loads, the held quad's currents and the gate amplitude
    resistances = []
    for side in ("outp", "outm"):
        current = operating[f"i_{side}"]
        if current <= 0:
            raise MeasurementError(f"no load current at {side}")
        resistances.append((operating["v_vdd"] - operating[f"v_{side}"]) / current)
    load_r = sum(resistances) / 2
    tail = (operating["i_dp"] + operating["i_dm"]) / 2
    amplitude = (operating["gate_on_v"] - operating["gate_off_v"]) / 2
    if tail <= 0 or amplitude <= 0:
        raise MeasurementError(f"held quad without tail current or gate swing ({tail:.3g} A, {amplitude:.3g} V)")

    # baseband: held loads and the rest, balanced switches and gate networks
    held_parts = sums(held)
    switching = tail / (math.pi * amplitude)
    g_d = (pair_transconductance(operating["gm_p1"], operating["gm_m1"])
           + pair_transconductance(operating["gm_p2"], operating["gm_m2"])) / 2
    switch = sums(balanced)["switch"] * switching / g_d
    duty_gain = load_r * switching
    gate = duty_gain ** 2 * (gates["gate1"] ** 2 + gates["gate2"] ** 2)

    # rppd check: the held loads against 4kT/R
    expected = 4 * BOLTZMANN * (temperature + 273.15) * (abs(complex_value(ac, "zp_if")) ** 2 / resistances[0]
                                                         + abs(complex_value(ac, "zm_if")) ** 2 / resistances[1])
    load_ratio = held_parts["load"] / expected
    if not 0.8 < load_ratio < 1.25:
        raise MeasurementError(f"the loads make {load_ratio:.3f} times the noise of 4kT/R")

    total = source + gm + held_parts["load"] + held_parts["rest"] + switch + gate
    return {
        "nf_dsb_db": 10 * math.log10(total / source),
        "gain_est_db": 10 * math.log10(gain_squared),
        "duty_gain": duty_gain,
        "noise_source_nv": 1e9 * math.sqrt(source),
        "noise_gm_nv": 1e9 * math.sqrt(gm),
        "noise_load_nv": 1e9 * math.sqrt(held_parts["load"]),
        "noise_rest_nv": 1e9 * math.sqrt(held_parts["rest"]),
        "noise_switch_nv": 1e9 * math.sqrt(switch),
        "noise_gate_nv": 1e9 * math.sqrt(gate),
        "load_r_ohm": load_r,
        "load_noise_ratio": load_ratio,
    }


def figures(folder, temperature):
    def values(name):
        return read_values(os.path.join(folder, name))

    rf = {sideband: device_noise(values(f"noise_rf_{sideband}.txt"), f"RF {sideband}") for sideband in SIDEBANDS}
    held = device_noise(values("noise_held.txt"), "held")
    balanced = device_noise(values("noise_balanced.txt"), "balanced")
    gates = values("noise_gates.txt")
    operating = values("noise_op.txt")
    for name in ("gate1", "gate2"):
        if name not in gates:
            raise MeasurementError(f"no {name} noise")
    for name in OPERATING:
        if name not in operating:
            raise MeasurementError(f"no {name} in the operating points")
    return estimate(rf, held, balanced, gates, values("noise_ac.txt"), operating, temperature)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        temperature = float(os.environ.get("SIGNOFF_TEMP", ""))
    except ValueError:
        print("noise: SIGNOFF_TEMP is not set to a number", file=sys.stderr)
        return 1
    try:
        results = figures(folder, temperature)
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("estimate from the held and balanced quad, not a periodic noise analysis")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

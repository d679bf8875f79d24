import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .analysis import (StudyError, choose_length, equation7_hd3, fit_law, harmonic_ratio, harmonic_sign, law_at,
                       middlebrook, mixed_derivative, phase_margin, read_figures, read_table, settled, slope_variation,
                       spectrum, total_distortion)
from .bench import CORNERS, QUAD, Run, cell_netlists, design_point, execute_all, instance_size, models, templates
from .report import proofs_hold, write

DEVICE_CORNERS = ("tt_27C", "ss_0C", "ss_70C", "ff_0C", "ff_70C")
PROOF_CORNERS = ("tt_27C", "ss_70C", "ff_0C")
PHASE_POINTS = 64
BUFFER_DEVICES = (("xm1", "nfet"), ("xm2", "nfet"), ("xm3", "pfet"), ("xm4", "nfet"), ("xm5", "nfet"))
PROBE = {"vgs_stop": 3.0, "vgs_step": 0.01, "source_start": 0.4, "source_stop": 1.6, "source_step": 0.05}
GAIN = {"span": 0.02, "step": 0.01}
DEVICE_SWEEP = {"vgs_max": 3.0, "vgs_step": 0.005, "vsb_max": 2.0, "vsb_step": 0.1}

def _bench(corner, netlists, point):
    """values that every multiplier and buffer deck shares: corner, models, bias diodes and currents"""
    process, temp = CORNERS[corner]
    follower = netlists["fvf.spice"]
    return {"corner": process, "temp": temp, "models": models(), "source": instance_size(follower, "XM3"),
            "shift": instance_size(follower, "XM5"), "source_current": point["source_current"],
            "shift_current": point["shift_current"], "drain": point["drain"]}


def _require(table, names, path):
    for name in names:
        if name not in table:
            raise StudyError(f"{path} has no column {name}")
    return table


def device_run(kind, corner, point):
    process, temp = CORNERS[corner]
    devices = point["devices"]
    deck = templates.get_template("sweep.sp.j2").render(
        kind=kind, corner=process, temp=temp, models=models(), polarity=1 if kind == "nfet" else -1,
        lengths=devices["lengths"], width=devices["width"], vds=devices["drain"], **DEVICE_SWEEP)
    return Run(f"{kind}_{corner}", deck)


def multiplier_run(name, corner, netlists, point, probe=True, points=(), bandwidth=None):
    """A multiplier deck: idle, and with probe the lone-device sweep and the gain grid, then the
    quasi-static sine at each point (name, source_current, control)."""
    step = 2 * math.pi / PHASE_POINTS
    deck = templates.get_template("multiplier.sp.j2").render(
        **_bench(corner, netlists, point), name=name, quad=instance_size(netlists["mult4q.spice"], "XQ1"),
        amplitude=point["amplitude"], quad_devices=[device.lower() for device in QUAD], buffers=["xf1", "xf2", "xf3", "xf4"],
        buffer_devices=BUFFER_DEVICES, probe=PROBE if probe else None, gain=GAIN,
        bandwidth={"control": bandwidth} if bandwidth is not None else None,
        points=list(points), phase={"stop": repr(step * (PHASE_POINTS - 1)), "step": repr(step)})
    return Run(name, deck, dict(netlists))


def open_loop(netlist):
    """fvf as fvf_open, with X and the level-shift gate XG as ports, so that the loop can be broken between them"""
    lines = []
    subcircuit = gate = False
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == "fvf":
            line = " ".join([".subckt", "fvf_open"] + fields[2:] + ["X", "XG"])
            subcircuit = True
        elif fields and fields[0].lower() == ".ends":
            line = ".ends fvf_open"
        elif fields and fields[0].upper() == "XM4":
            if len(fields) < 3 or fields[2].upper() != "X":
                raise StudyError(f"the level-shift follower XM4 is not driven from X: {line.strip()}")
            fields[2] = "XG"
            line = " ".join(fields)
            gate = True
        lines.append(line)
    if not (subcircuit and gate):
        raise StudyError("the netlist has no fvf subcircuit with a level-shift follower XM4")
    return "\n".join(lines) + "\n"


def loop_loads(point):
    """idle, and the quad device at its heaviest and lightest, with V_AC at its peak and V_DC at its largest"""
    half_control, half_amplitude = point["loop_control"] / 2, point["amplitude"] / 2
    return [{"name": "idle", "input": 2.5, "gate": 2.5},
            {"name": "heavy", "input": 2.5 - half_control, "gate": 2.5 + half_amplitude},
            {"name": "light", "input": 2.5 + half_control, "gate": 2.5 - half_amplitude}]


def loop_run(name, corner, netlists, point):
    deck = templates.get_template("loop.sp.j2").render(
        **_bench(corner, netlists, point), quad=instance_size(netlists["mult4q.spice"], "XQ1"), loads=loop_loads(point))
    return Run(name, deck, {"fvf_open.spice": open_loop(netlists["fvf.spice"])})


STEP = {"step": 0.01, "delay": "10n", "time_step": "0.05n", "stop": "300n", "after": 160e-9, "limit": 1e-5}


def step_run(name, corner, netlists, point):
    deck = templates.get_template("step.sp.j2").render(
        **_bench(corner, netlists, point), **{key: STEP[key] for key in ("step", "delay", "time_step", "stop")})
    return Run(name, deck, dict(netlists))


def analyse_loop(folder, point):
    """quad current, unity-gain frequency and phase margin at each load"""
    folder = Path(folder)
    figures = read_figures(folder / "ngspice.log")
    results = {}
    for load in loop_loads(point):
        name = load["name"]
        path = folder / f"voltage_{name}.txt"
        voltage = _require(read_table(path), ["frequency", "real(voltage_ratio)", "imag(voltage_ratio)"], path)
        path = folder / f"current_{name}.txt"
        current = _require(read_table(path), ["frequency", "real(current_ratio)", "imag(current_ratio)"], path)
        if not np.array_equal(voltage["frequency"], current["frequency"]):
            raise StudyError(f"{folder}: the two injections at the {name} load have different frequencies")
        loop = middlebrook(voltage["real(voltage_ratio)"] + 1j * voltage["imag(voltage_ratio)"],
                           current["real(current_ratio)"] + 1j * current["imag(current_ratio)"])
        crossover, margin = phase_margin(voltage["frequency"], loop)
        results[name] = {"quad_ua": _figure(figures, f"quad_ua_{name}", folder), "crossover": crossover,
                         "margin": margin, "dc_gain": abs(loop[0])}
    return results


def analyse_step(folder):
    """whether the quad source has settled after the step, and its swing over the window"""
    path = Path(folder) / "step.txt"
    table = _require(read_table(path), ["time", "v(xmult.s1)"], path)
    time, source = table["time"], table["v(xmult.s1)"]
    window = time >= STEP["after"]
    return {"settled": settled(time, source, STEP["after"], STEP["limit"]),
            "swing_v": float(np.ptp(source[window]))}


def analyse_bandwidth(folder, frequency=10e6):
    """|I_out / V_AC| at the frequency over its value at the lowest frequency, and that low-frequency gain"""
    path = Path(folder) / "bandwidth.txt"
    table = _require(read_table(path), ["frequency", "real(iout_ua)", "imag(iout_ua)"], path)
    response = np.abs(table["real(iout_ua)"] + 1j * table["imag(iout_ua)"])
    if not table["frequency"][0] < frequency <= table["frequency"][-1]:
        raise StudyError(f"{folder}/bandwidth.txt does not reach {frequency:g} Hz")
    at = np.interp(np.log(frequency), np.log(table["frequency"]), response)
    return {"ratio": at / response[0], "low_ua_per_v": response[0]}


@dataclass
class Gain:
    simulated: float
    law: object
    body: float
    follower: float
    source: float
    overdrive: float
    window: tuple

    @property
    def factor(self):
        return self.body * self.follower

    @property
    def keff_prediction(self):
        return 2e6 * self.law.k_eff(self.overdrive) * self.factor

    @property
    def raw_prediction(self):
        return 2e6 * self.law.k * self.factor

    @property
    def full_prediction(self):
        """K_eff with K and gamma following V_SB too"""
        return 2e6 * self.law.k_eff(self.overdrive) * self.law.source_factor(self.overdrive, self.body) * self.follower

    def error(self, prediction):
        return prediction / self.simulated - 1


def _figure(figures, name, folder):
    if name not in figures:
        raise StudyError(f"{folder}: ngspice log has no {name}")
    return figures[name]


def _grid(table, inner, outer, value, folder):
    first = np.unique(np.round(table[inner], 9))
    second = np.unique(np.round(table[outer], 9))
    if first.size * second.size != table[value].size:
        raise StudyError(f"{folder}: {value} is not a full {first.size} by {second.size} sweep")
    return first, second, table[value].reshape(second.size, first.size).T


def analyse_gain(folder, point):
    """Mixed derivative of the gain grid beside the fit of the lone quad device at the quad's bias."""
    folder = Path(folder)
    figures = read_figures(folder / "ngspice.log")
    source = _figure(figures, "source_idle_v", folder)
    idle = _figure(figures, "quad_idle_ua", folder) * 1e-6 / 4
    table = _require(read_table(folder / "gain.txt"), ["v-sweep", "v(dc_diff)", "iout_ua", "v(xmult.s1)"], folder / "gain.txt")
    ac, dc, output = _grid(table, "v-sweep", "v(dc_diff)", "iout_ua", folder)
    simulated = mixed_derivative(ac, dc, output)
    _, _, buffer_output = _grid(table, "v-sweep", "v(dc_diff)", "v(xmult.s1)", folder)
    follower = -2 * np.polyfit(dc, buffer_output[ac.size // 2], 1)[0]

    probe = _require(read_table(folder / "probe.txt"), ["v-sweep", "v(probe_source)", "probe_ua"], folder / "probe.txt")
    columns = probe["v-sweep"], probe["v(probe_source)"], probe["probe_ua"] * 1e-6
    floor = point["fit_floor"]
    law, body = law_at(*columns, source, (floor, floor + 1.0))
    overdrive = law.overdrive(idle)
    window = overdrive_window(overdrive, body * follower, simulated, point)
    law, body = law_at(*columns, source, window)
    return Gain(simulated, law, body, follower, source, law.overdrive(idle), window)


def control_for(peak, gain, point):
    """V_DC differential for a load current peak, from the mixed derivative in uA/V^2"""
    return peak / point["current_gain"] / (gain * 1e-6 * point["amplitude"])


def overdrive_window(overdrive, factor, gain, point):
    """overdrive range of the quad at the larger load peak, floored where equation (6) stops holding"""
    control = control_for(max(point["load_peaks"]), gain, point)
    swing = (point["amplitude"] + factor * control) / 2
    return (max(overdrive - swing, point["fit_floor"]), overdrive + swing)


def analyse_point(folder, name):
    """FFT, currents and least margins of one quasi-static sine"""
    folder = Path(folder)
    figures = read_figures(folder / "ngspice.log")
    path = folder / f"point_{name}.txt"
    table = _require(read_table(path), ["v-sweep", "iout_ua", "quad_ua"] + [f"overdrive_{index}" for index in range(1, 5)], path)
    phase = table["v-sweep"]
    if phase.size != PHASE_POINTS:
        raise StudyError(f"{folder}/point_{name}.txt has {phase.size} phase points, not {PHASE_POINTS}")
    amplitudes = spectrum(phase, table["iout_ua"], highest=9)
    margins = {}
    for device, _ in BUFFER_DEVICES:
        columns = [column for column in table if column.startswith(f"margin_{device}_")]
        if len(columns) != 4:
            raise StudyError(f"{folder}/point_{name}.txt has {len(columns)} columns of {device} margins, not 4")
        margins[device] = min(table[column].min() for column in columns)
    return {
        "hd3": harmonic_ratio(phase, table["iout_ua"], 3),
        "hd3_sign": harmonic_sign(phase, table["iout_ua"], 3),
        "thd": total_distortion(phase, table["iout_ua"], 9),
        "amplitude_ua": amplitudes[1],
        "quad_average_ua": float(np.mean(table["quad_ua"])),
        "least_overdrive": min(table[f"overdrive_{index}"].min() for index in range(1, 5)),
        "margins": margins,
        "idle_ua": _figure(figures, f"idle_ua_{name}", folder),
        "fvf_ua": _figure(figures, f"fvf_ua_{name}", folder),
        "source_v": _figure(figures, f"source_v_{name}", folder),
    }


def predicted_hd3(folder, result, control, gain, point):
    """HD3 of equation (7) with the law fitted at the point's own source voltage"""
    path = Path(folder) / "probe.txt"
    probe = _require(read_table(path), ["v-sweep", "v(probe_source)", "probe_ua"], path)
    columns = probe["v-sweep"], probe["v(probe_source)"], probe["probe_ua"] * 1e-6
    law, body = law_at(*columns, result["source_v"], gain.window)
    bias = result["idle_ua"] * 1e-6 / 4
    return equation7_hd3(law.k, law.gamma, bias, point["amplitude"], gain.factor * control)


def hd3_proof(folder, name, control, gain, point):
    """FFT HD3, equation (7) HD3 and whether the point is in strong inversion"""
    result = analyse_point(folder, name)
    predicted = predicted_hd3(folder, result, control, gain, point)
    strong = result["least_overdrive"] >= point["proof"]["least_overdrive"]
    return result, predicted, strong


def proof_points(point):
    """the named HD3 proof point, then the other strong-inversion points"""
    proof = point["proof"]
    points = [{"name": "proof", "source_current": proof["source_current"], "control": proof["control"]}]
    for index, (current, control) in enumerate(proof["others"], start=1):
        points.append({"name": f"other{index}", "source_current": current, "control": control})
    return points


def device_rows(folder, kind, point, source, overdrive, window):
    """Fits per length at V_SB = 0 and at the quad's own source-to-body voltage"""
    path = Path(folder) / "sweep.txt"
    lengths = point["devices"]["lengths"]
    table = _require(read_table(path), ["v-sweep", "v(s)"] + [f"i(vd{index})" for index in range(1, len(lengths) + 1)], path)
    polarity = 1 if kind == "nfet" else -1
    vgs = polarity * table["v-sweep"]
    sources = polarity * table["v(s)"]
    rows = []
    for index, length in enumerate(point["devices"]["lengths"], start=1):
        current = -polarity * table[f"i(vd{index})"]
        squares = point["devices"]["width"] / length
        row = {"length": length}
        for label, at in (("zero", 0.0), ("quad", source)):
            law, body = law_at(vgs, sources, current, at, window)
            row[label] = {"k": law.k / squares, "vth": law.vth, "gamma": law.gamma, "body": body,
                          "k_eff": law.k_eff(overdrive) / squares}
        nearest = np.unique(np.round(sources, 9))
        grid_source = nearest[np.argmin(abs(nearest - source))]
        rows_at = np.isclose(sources, grid_source, atol=1e-9)
        law = fit_law(vgs[rows_at], current[rows_at], window)
        row["slope_variation"] = slope_variation(vgs[rows_at], current[rows_at], law.vth, window)
        row["curve"] = (vgs[rows_at], current[rows_at], law.vth)
        rows.append(row)
    return rows


def run_study(folder, jobs):
    point = design_point()
    folder = Path(folder)
    chosen = cell_netlists()
    provisional_length = point["provisional"]["length"]
    provisional = cell_netlists(provisional_length)
    chosen_length = instance_size(chosen["mult4q.spice"], "XQ1")["l"]

    # stage 1: device sweeps, the gain at every corner (both lengths at three), the fvf loop and a step
    runs = [device_run(kind, corner, point) for kind in ("nfet", "pfet") for corner in DEVICE_CORNERS]
    cases = [("chosen", corner) for corner in CORNERS] + [("provisional", corner) for corner in PROOF_CORNERS]
    netlists = {"chosen": chosen, "provisional": provisional}
    for variant, corner in cases:
        runs.append(multiplier_run(f"gain_{variant}_{corner}", corner, netlists[variant], point,
                                   points=proof_points(point) if (variant, corner) == ("chosen", "tt_27C") else ()))
    runs += [loop_run(f"loop_{corner}", corner, chosen, point) for corner in CORNERS]
    runs.append(step_run("step_tt_27C", "tt_27C", chosen, point))
    folders = execute_all(runs, folder, jobs)
    gains = {case: analyse_gain(folders[f"gain_{case[0]}_{case[1]}"], point) for case in cases}

    # stage 2: quasi-static sines and the small-signal gain at the controls that each corner's own gain needs
    sines = []
    for corner in CORNERS:
        gain = gains[("chosen", corner)].simulated
        controls = [control_for(peak, gain, point) for peak in point["load_peaks"]]
        currents = point["bias_sweep"] if corner == "tt_27C" else [point["source_current"]]
        points = [{"name": f"s{bias_index}_c{control_index}", "source_current": current, "control": control}
                  for bias_index, current in enumerate(currents) for control_index, control in enumerate(controls)]
        if corner == "tt_27C" and point["source_current"] not in currents:
            raise StudyError("the design source current is not in the bias sweep")
        run = multiplier_run(f"sine_{corner}", corner, chosen, point, probe=False, points=points,
                             bandwidth=controls[0])
        sines.append((corner, currents, controls, run))
    folders.update(execute_all([entry[3] for entry in sines], folder, jobs))

    results = {"point": point, "gains": gains, "chosen_length": chosen_length,
               "provisional_length": provisional_length, "sines": {}, "folders": folders, "bandwidth": {}}
    tt_gain = gains[("chosen", "tt_27C")]
    for corner, currents, controls, run in sines:
        rows = []
        for bias_index, current in enumerate(currents):
            for control_index, control in enumerate(controls):
                name = f"s{bias_index}_c{control_index}"
                result = analyse_point(folders[run.name], name)
                result.update(source_current=current, control=control, peak=point["load_peaks"][control_index])
                if corner == "tt_27C":
                    result["predicted_hd3"] = predicted_hd3(folders[f"gain_chosen_{corner}"], result, control, tt_gain, point)
                rows.append(result)
        results["sines"][corner] = rows
        results["bandwidth"][corner] = analyse_bandwidth(folders[run.name])
    proof_folder = folders["gain_chosen_tt_27C"]
    results["proofs"] = [(entry, *hd3_proof(proof_folder, entry["name"], entry["control"], tt_gain, point))
                         for entry in proof_points(point)]
    results["loops"] = {corner: analyse_loop(folders[f"loop_{corner}"], point) for corner in CORNERS}
    results["step"] = analyse_step(folders["step_tt_27C"])

    # device fits over the quad's overdrive range at the design point
    source = tt_gain.source
    results["window"] = tt_gain.window
    results["device_corners"] = DEVICE_CORNERS
    results["devices"] = {(kind, corner): device_rows(folders[f"{kind}_{corner}"], kind, point, source,
                                                      tt_gain.overdrive, tt_gain.window)
                          for kind in ("nfet", "pfet") for corner in DEVICE_CORNERS}
    variations = {row["length"]: row["slope_variation"] for row in results["devices"][("nfet", "tt_27C")]}
    results["length_choice"] = choose_length(variations, max(variations))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.study", description="sizing study of the multiplier")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--doc", default="doc/sizing")
    arguments = parser.parse_args(argv)
    try:
        results = run_study(arguments.out, arguments.jobs)
    except StudyError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    text = write(results, Path(arguments.doc))
    print(text)
    return 0 if proofs_hold(results) else 1


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt",
           "temp": 27, "vdd": 1.20},
    "slow_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss",
                 "temp": 85, "vdd": 1.14},
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss",
                  "temp": -20, "vdd": 1.14},
    "fast_cold": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff",
                  "temp": -20, "vdd": 1.26},
}
# The crossings of transistors against passives. The band must cover ss_bcs, and ff_wcs has the
# most gain at 77 GHz, where wcs capacitors move the pass band's lower skirt down.
CROSSINGS = {
    "ss_bcs": {"mos": "mos_ss", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_wcs", "dio": "dio_ss",
               "temp": 85, "vdd": 1.14},
    "ff_wcs": {"mos": "mos_ff", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_bcs", "dio": "dio_ff",
               "temp": -20, "vdd": 1.26},
}

# TUNED VALUES
# Coils in pH, net of their straps, and the side of each cmim in um.
COILS = ["lb1", "le1", "lc1", "lb2", "le2", "lc2", "ltrap", "lb3", "lc3", "lb4", "lc4"]
CAPACITORS = {"trap_side": "Xctrap", "output_side": "Xcout"}
LEAVES = {"block_side_12": ("lna_stage_nm", "XC1", "side"), "block_side_34": ("lna_stage_gain", "XC1", "side"),
          "damping_length": ("lna_stage_gain", "XR3", "length")}
LIMITS = {"lb1": (20, 200), "le1": (2, 60), "lc1": (10, 150), "lb2": (5, 150), "le2": (2, 80),
          "lc2": (10, 150), "ltrap": (100, 800), "lb3": (10, 200), "lc3": (5, 150), "lb4": (10, 200),
          "lc4": (5, 150), "trap_side": (1.5, 8), "output_side": (1.5, 8), "block_side_12": (2, 8),
          "block_side_34": (2, 8), "damping_length": (8, 60)}

STAGE_CURRENTS_MA = [3.0, 3.0, 4.0, 4.0]

# The stage transistors' drawn paths go with the resistance-extracted core, which ties each
# npn13G2 to its port node, and are left out with the schematic leaves and the core
# extracted with capacitance alone. Each kind of netlist takes the options of its
# configuration.
PATHS = {"extracted": ROOT / "build" / "spelna_core_paths.inc", "schematic": ROOT / "spice" / "stage_paths_joined.inc"}
OPTIONS = {"extracted": "method=gear reltol=1e-4 rshunt=1e12 noopiter",
           "schematic": "method=gear reltol=1e-4 rshunt=1e12 noopiter",
           "capacitance": "method=gear reltol=1e-4 rshunt=1e12"}

HEADER = """SPELNA tuning run
.lib {kit}/models/cornerMOSlv.lib {mos}
.lib {kit}/models/cornerMOShv.lib {mos}
.lib {kit}/models/cornerRES.lib {res}
.lib {kit}/models/cornerCAP.lib {cap}
.lib {kit}/models/cornerHBT.lib {hbt}
.lib {kit}/models/cornerDIO.lib {dio}
.option seed=1 {options}
.temp {temp}
.param vdd = {vdd}
.include lna_stage_nm.spice
.include lna_stage_gain.spice
.include lna_bias.spice
.include {paths}
.include spelna.sp
.include {benches}/supply.inc
.param iref_c = 50p
Ven en_source 0 {{vdd}}
Ren en_source en 50
"""

# The same sweeps as the sparam bench on a 1 GHz grid, so 88 to 100 GHz are points 87 to 99.
SPARAM = """.param supply_l = 50p
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xdut rfin rfout vcc 0 en iref spelna
.control
set num_threads=1
foreach coil {coils}
  foreach wiring {wirings}
    alterparam coil_parallel = $coil
    alterparam supply_l = $wiring
    reset
    sp lin 200 1G 200G
    let delta = S_1_1*S_2_2 - S_1_2*S_2_1
    let k = real((1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1)))
    let b1 = real(1 + mag(S_1_1)^2 - mag(S_2_2)^2 - mag(delta)^2)
    let s21_band = db(S_2_1[87,99])
    let s11_band = db(S_1_1[87,99])
    let s22_band = db(S_2_2[87,99])
    let s21_all = db(S_2_1)
    let s21_min = vecmin(s21_band)
    let s11_max = vecmax(s11_band)
    let s22_max = vecmax(s22_band)
    let s21_peak = vecmax(s21_all)
    let s21_94 = s21_all[93]
    let s21_77 = s21_all[76]
    let k_min = vecmin(k)
    let b1_min = vecmin(b1)
    echo "sweep $coil $wiring $&s21_min $&s11_max $&s22_max $&s21_peak $&s21_94 $&s21_77 $&k_min $&b1_min"
  end
end
.endc
.end
"""

NOISE = """.param supply_l = 100p
Vsource rfin_source 0 dc 0 ac 1
Rsource rfin_source rfin 50 noisy=0
Rload rfout 0 50 noisy=0
Xdut rfin rfout vcc 0 en iref spelna
.control
set num_threads=1
noise v(rfout) Vsource lin 1 94G 94G
let input_density = inoise_spectrum
let nf_94 = 10*log10(1 + input_density^2/(4*1.380649e-23*290*50))
echo "nf_94_db = $&nf_94"
.endc
.end
"""

# The 77 GHz tone at the bases of stages 3 and 4 over the source's EMF. Those stages compress
# first, when their base swing nears the thermal voltage, so this drive stands for the P1dB at
# 77 GHz, which takes a transient of minutes.
DRIVE = """.param supply_l = 100p
Vsource rfin_source 0 dc 0 ac 1
Rsource rfin_source rfin 50
Rload rfout 0 50
Xdut rfin rfout vcc 0 en iref spelna
.control
set num_threads=1
ac lin 1 77G 77G
let drive3 = db(v(xdut.b3))
let drive4 = db(v(xdut.b4))
echo "drive $&drive3 $&drive4"
.endc
.end
"""

# Stage currents from the operating point, as the collector coils' branch currents.
MIRROR = """.param supply_l = 100p
Rsource rfin 0 50
Rload rfout 0 50
Xdut rfin rfout vcc 0 en iref spelna
.control
set num_threads=1
op
echo "currents $&l.xdut.xlc1.l1#branch $&l.xdut.xlc2.l1#branch $&l.xdut.xlc3.l1#branch $&l.xdut.xlc4.l1#branch"
.endc
.end
"""

DRIVE_LINE = re.compile(r"^drive (\S+) (\S+)\s*$")
SWEEP = re.compile(r"^sweep (\d) (\S+)" + r" (\S+)" * 8 + r"\s*$")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    if not (folder / ".spiceinit").exists():
        shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK_ROOT=str(KIT.parents[2]), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=environment)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{deck}: ngspice exited {result.returncode}")
    return result.stdout


class Design:
    """The committed netlists with tuned values, strap scale and reference resistors put in."""

    def __init__(self, extracted=None, kind="schematic"):
        self.paths = PATHS["schematic" if kind == "capacitance" else kind]
        self.options = OPTIONS[kind]
        self.capacitance = None
        self.coil_text = (ROOT / "spice/spelna.sp").read_text()
        self.core_text = (ROOT / "spice/spelna_core.sp").read_text()
        self.extracted = pathlib.Path(extracted).read_text() if extracted else None
        if self.extracted is not None and ".subckt spelna_core " not in self.extracted:
            raise RuntimeError(f"{extracted} holds no subcircuit spelna_core")
        self.cells = {cell: (ROOT / "build" / f"{cell}.spice").read_text()
                      for cell in ("lna_stage_nm", "lna_stage_gain", "lna_bias")}

    def start(self):
        values = {}
        for coil in COILS:
            match = re.search(rf"\b{coil} = ([0-9.]+)p", self.coil_text)
            if not match:
                raise RuntimeError(f"spice/spelna.sp sets no {coil}")
            values[coil] = float(match.group(1))
        for name, instance in CAPACITORS.items():
            match = re.search(rf"^{instance} .* w=([0-9.e-]+) ", self.core_text, re.M)
            if not match:
                raise RuntimeError(f"spice/spelna_core.sp has no {instance}")
            values[name] = float(match.group(1)) * 1e6
        for name, (cell, instance, kind) in LEAVES.items():
            pattern = rf"^{instance} .* w=(\S+) l=(\S+)"
            match = re.search(pattern, self.cells[cell], re.M)
            if not match:
                raise RuntimeError(f"{cell} has no {instance}")
            values[name] = float(match.group(2 if kind == "length" else 1)) * 1e6
        return values

    def write(self, folder, values, strap_scale=1.0, emitter_lengths=None):
        folder.mkdir(parents=True, exist_ok=True)
        coil_text = self.coil_text
        for coil in COILS:
            coil_text = re.sub(rf"\b{coil} = [0-9.]+p", f"{coil} = {values[coil]:.3f}p", coil_text)
        coil_text = re.sub(r"\.param strap_scale = \S+", f".param strap_scale = {strap_scale}", coil_text)
        core_text = self.core_text
        for name, instance in CAPACITORS.items():
            side = f"{values[name]:.3f}e-6"
            core_text = re.sub(rf"^({instance} .* )w=\S+ l=\S+", rf"\g<1>w={side} l={side}", core_text,
                               flags=re.M)
        (folder / "spelna.sp").write_text(coil_text)
        (folder / "spelna_core.sp").write_text(core_text if self.extracted is None else self.extracted)
        for cell, text in self.cells.items():
            for name, (leaf, instance, kind) in LEAVES.items():
                if leaf != cell:
                    continue
                size = f"{values[name]:.3f}e-6"
                if kind == "side":
                    text = re.sub(rf"^({instance} .* )w=\S+ l=\S+", rf"\g<1>w={size} l={size}", text, flags=re.M)
                else:
                    text = re.sub(rf"^({instance} .* l=)\S+", rf"\g<1>{size}", text, flags=re.M)
            if cell == "lna_bias" and emitter_lengths:
                for stage, length in enumerate(emitter_lengths, start=1):
                    text = re.sub(rf"^(XRemitter{stage} .* l=)\S+", rf"\g<1>{length:.4e}", text, flags=re.M)
            (folder / f"{cell}.spice").write_text(text)

    def emitter_lengths(self):
        return [float(re.search(rf"^XRemitter{stage} .* l=(\S+)", self.cells["lna_bias"], re.M).group(1))
                for stage in range(1, 5)]


def header(design, corner):
    return HEADER.format(kit=KIT, benches=ROOT / "benches", paths=design.paths, options=design.options,
                         **{**CORNERS, **CROSSINGS}[corner])


def stage_currents(design, folder, corner):
    output = ngspice(folder, "mirror", header(design, corner) + MIRROR)
    for line in output.splitlines():
        if line.startswith("currents "):
            return [1e3 * float(value) for value in line.split()[1:]]
    raise RuntimeError(f"{folder}: no stage currents")


def ptat_emitters(design, folder, corner, values):
    """Reference emitter lengths that put the stage currents on PTAT, by secant steps.

    It emulates a bias cell that holds every stage on PTAT, for tuning only. The committed
    circuit keeps its own bias cell."""
    scale = (CORNERS[corner]["temp"] + 273.15) / 300.15
    targets = [current * scale for current in STAGE_CURRENTS_MA]
    lengths = design.emitter_lengths()
    design.write(folder, values, emitter_lengths=lengths)
    currents = stage_currents(design, folder, corner)
    previous = None
    for _ in range(6):
        errors = [current / target - 1 for current, target in zip(currents, targets)]
        if max(abs(error) for error in errors) < 0.003:
            break
        if previous is None:
            # A longer emitter resistor raises the stage current (about 0.55% an ohm).
            new_lengths = [length * (1 - 4 * error) for length, error in zip(lengths, errors)]
        else:
            old_lengths, old_currents = previous
            new_lengths = []
            for length, old_length, current, old_current, target in zip(lengths, old_lengths, currents,
                                                                        old_currents, targets):
                slope = (current - old_current) / (length - old_length) if length != old_length else 0
                new_lengths.append(length + (target - current) / slope if slope else length)
        previous = (lengths, currents)
        lengths = [max(length, 0.2e-6) for length in new_lengths]
        design.write(folder, values, emitter_lengths=lengths)
        currents = stage_currents(design, folder, corner)
    if max(abs(current / target - 1) for current, target in zip(currents, targets)) > 0.01:
        raise RuntimeError(f"{folder}: stage currents {currents} do not reach PTAT")
    return lengths, currents


def sweep_figures(output):
    """The worst of the four sweeps that the S-parameter deck prints, as the sparam bench takes them."""
    sweeps = []
    for line in output.splitlines():
        match = SWEEP.match(line.strip())
        if match:
            try:
                sweep = [float(value) for value in match.groups()[2:]]
            except ValueError:
                raise RuntimeError(f"garbled sweep line: {line.strip()}") from None
            if not all(math.isfinite(value) for value in sweep):
                raise RuntimeError(f"sweep line not finite: {line.strip()}")
            sweeps.append(sweep)
    if len(sweeps) != SWEEPS:
        raise RuntimeError(f"{len(sweeps)} of {SWEEPS} S-parameter sweeps")
    series = sweeps[:max(1, SWEEPS // 2)]
    table = numpy.array(sweeps)
    return {
        "s21_min_db": table[:, 0].min(),
        "s11_max_db": table[:, 1].max(),
        "s22_max_db": table[:, 2].max(),
        "s21_peak_db": table[:, 3].max(),
        "gain_94_db": min(sweep[4] for sweep in series),
        "gain_77_db": max(sweep[5] for sweep in series),
        "k_min": table[:, 6].min(),
        "b1_min": table[:, 7].min(),
    }


# Every sweep of the sparam bench, or with --quick both coil forms at 50 pH alone. The
# supply wiring moves S21 in the band by less than 0.01 dB, while the parallel coil form
# sets the band's least S21.
SWEEPS = 4


def sparam(design, folder, corner):
    quick = SWEEPS == 2
    deck = SPARAM.replace("{coils}", "0 1").replace("{wirings}", "50p" if quick else "50p 200p")
    output = ngspice(folder, "sparam", header(design, corner) + deck)
    try:
        return sweep_figures(output)
    except RuntimeError as error:
        raise RuntimeError(f"{folder}: {error}") from None


def drive_figures(output):
    """The 77 GHz drive at the bases of stages 3 and 4 (dB over the EMF), from the drive deck's one line."""
    drives = []
    for line in output.splitlines():
        match = DRIVE_LINE.match(line.strip())
        if match:
            try:
                drives.append([float(value) for value in match.groups()])
            except ValueError:
                raise RuntimeError(f"garbled drive line: {line.strip()}") from None
    if len(drives) != 1:
        raise RuntimeError(f"{len(drives)} drive lines, not 1")
    if not all(math.isfinite(value) for value in drives[0]):
        raise RuntimeError(f"drive line not finite: {drives[0]}")
    return {"drive_b3_db": drives[0][0], "drive_b4_db": drives[0][1]}


def drive(design, folder, corner):
    output = ngspice(folder, "drive", header(design, corner) + DRIVE)
    try:
        return drive_figures(output)
    except RuntimeError as error:
        raise RuntimeError(f"{folder}: {error}") from None


def noise(design, folder, corner):
    output = ngspice(folder, "noise", header(design, corner) + NOISE)
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) == "nf_94_db":
            return float(match.group(2))
    raise RuntimeError(f"{folder}: no noise figure")


def measure(design, folder, corner, values, strap_scale=1.0, emitter_lengths=None, with_noise=True,
            with_drive=False):
    design.write(folder, values, strap_scale, emitter_lengths)
    figures = sparam(design, folder, corner)
    if with_noise:
        figures["nf_94_db"] = noise(design, folder, corner)
    if with_drive:
        figures.update(drive(design, folder, corner))
    return figures


# SCORE
# The 77 GHz gain at ff_wcs (capacitance extraction, where the crossing_p1db_77 row is
# judged) is lowered while every other row keeps its budget. Stage 4 compresses first as its
# output current nears its bias, and stages 3 and 4 as their base swing nears the thermal
# voltage, so the score takes that gain and half the larger drive at their bases (dB over the
# source's EMF). Each budget missed costs 10 for each dB, so the search can cross a region
# where one is missed:
# - S21 in the band at slow_hot and tt with all wiring counted, at the plan's 16 and 20 dB
#   with 0.1 and 0.3 dB to spare (--extracted), and with --robust ss_bcs with all wiring
#   counted at 15 dB with 0.1 dB to spare (the crossing_wiring_s21 row) and slow_hot with the
#   straps at half their estimate.
# - S11 at the plan's -10 dB, -8.5 dB at the fast corners, and K and B1 with both coil forms.
# - The noise figure at tt and slow_hot, and the base drive at fast_cold and at slow_cold
#   with all wiring counted (the p1db_77 and wiring_p1db_77 rows).
# - The stretch row S22 at -10.1 dB on the capacitance extraction, where the s22 row is
#   judged, at the three corners where it is met.
TARGETS = {"slow_hot": 17.3, "tt": None, "robust": None, "straps": None, "drive_fast": 1.5, "drive_slow_cold": 3.2}
FAST = ("fast_cold", "ff_wcs")
MISS = 10


def score(figures):
    slow, typical = figures["slow_hot"], figures["tt"]
    crossing = figures["ff_wcs_capacitance"]
    cost = crossing["gain_77_db"] + 0.5 * max(crossing["drive_b3_db"], crossing["drive_b4_db"])
    miss = max(0, TARGETS["slow_hot"] - slow["s21_min_db"])
    if TARGETS["tt"] is not None:
        miss += max(0, TARGETS["tt"] - typical["s21_min_db"])
    if TARGETS["robust"] is not None:
        miss += max(0, TARGETS["robust"] - figures["ss_bcs"]["s21_min_db"])
        miss += max(0, TARGETS["straps"] - figures["straps_half"]["s21_min_db"])
    for name in ("slow_hot", "tt", "slow_cold", "fast_cold", "ff_wcs"):
        corner = figures[name]
        miss += max(0, corner["s11_max_db"] + (8.5 if name in FAST else 10))
        miss += max(0, 1.2 - corner["k_min"]) + 1e3 * max(0, 1e-5 - corner["b1_min"])
        miss += 0.5 * max(0, corner["s21_peak_db"] - corner["gain_94_db"] - 1.5)
        if name not in FAST:
            miss += max(0, figures[f"{name}_capacitance"]["s22_max_db"] + 10.1)
    miss += max(0, 1.2 - crossing["k_min"]) + 1e3 * max(0, 1e-5 - crossing["b1_min"])
    miss += max(0, typical["nf_94_db"] - 5.0) + max(0, slow["nf_94_db"] - 6.8)
    for stage in ("drive_b3_db", "drive_b4_db"):
        miss += max(0, figures["fast_cold"][stage] - TARGETS["drive_fast"])
        miss += max(0, figures["slow_cold"][stage] - TARGETS["drive_slow_cold"])
    return cost + MISS * miss


def evaluate(design, folder, start, vector, names):
    values = dict(start, **dict(zip(names, vector)))
    crossing = design.capacitance or design
    figures = {}
    try:
        for corner in ("slow_hot", "tt"):
            figures[corner] = measure(design, folder / corner, corner, values)
        figures["slow_cold"] = measure(design, folder / "slow_cold", "slow_cold", values, with_noise=False,
                                       with_drive=True)
        figures["fast_cold"] = measure(design, folder / "fast_cold", "fast_cold", values, with_noise=False)
        for corner in ("tt", "slow_hot", "slow_cold"):
            figures[f"{corner}_capacitance"] = measure(crossing, folder / f"{corner}_capacitance", corner, values,
                                                       with_noise=False)
        crossing.write(folder / "fast_cold_capacitance", values)
        figures["fast_cold"].update(drive(crossing, folder / "fast_cold_capacitance", "fast_cold"))
        figures["ff_wcs"] = measure(design, folder / "ff_wcs", "ff_wcs", values, with_noise=False)
        figures["ff_wcs_capacitance"] = measure(crossing, folder / "ff_wcs_capacitance", "ff_wcs", values,
                                                with_noise=False, with_drive=True)
        if TARGETS["robust"] is not None:
            figures["ss_bcs"] = measure(design, folder / "ss_bcs", "ss_bcs", values, with_noise=False)
            figures["straps_half"] = measure(design, folder / "straps_half", "slow_hot", values, strap_scale=0.5,
                                             with_noise=False)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        return 1e3, values, {"error": str(error)}
    return score(figures), values, figures


def search(design, folder, start, names, generations, population, seed, jobs, spread):
    """Differential evolution in the logarithm of each value, seeded around the start."""
    low = numpy.log([LIMITS[name][0] for name in names])
    high = numpy.log([LIMITS[name][1] for name in names])
    centre = numpy.log([start[name] for name in names])
    generator = numpy.random.default_rng(seed)
    members = centre + generator.uniform(-spread, spread, (population, len(names)))
    members[0] = centre
    members = numpy.clip(members, low, high)

    def run_all(vectors, generation):
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            jobs_list = [pool.submit(evaluate, design, folder / f"slot{index % jobs}_{index}", start,
                                     numpy.exp(vector), names) for index, vector in enumerate(vectors)]
            results = [job.result() for job in jobs_list]
        for index in range(len(vectors)):
            shutil.rmtree(folder / f"slot{index % jobs}_{index}", ignore_errors=True)
        return results

    results = run_all(members, 0)
    costs = numpy.array([result[0] for result in results])
    history = folder / "history.jsonl"
    with history.open("w") as log:
        for generation in range(1, generations + 1):
            trials = []
            for index in range(population):
                others = generator.choice([other for other in range(population) if other != index], 3,
                                          replace=False)
                best = members[costs.argmin()]
                mutant = best + 0.6 * (members[others[0]] - members[others[1]])
                cross = generator.random(len(names)) < 0.7
                cross[generator.integers(len(names))] = True
                trial = numpy.clip(numpy.where(cross, mutant, members[index]), low, high)
                trials.append(trial)
            trial_results = run_all(trials, generation)
            for index, result in enumerate(trial_results):
                if result[0] <= costs[index]:
                    members[index], costs[index], results[index] = trials[index], result[0], result
            best = costs.argmin()
            log.write(json.dumps({"generation": generation, "cost": costs[best],
                                  "values": results[best][1], "figures": results[best][2]}) + "\n")
            log.flush()
            print(f"generation {generation}: cost {costs[best]:.3f}", flush=True)
    best = costs.argmin()
    return results[best]


def report(design, folder, values, jobs):
    """Every corner with the bias as built and with PTAT currents, and the strap sweep at slow_hot.

    D3 and D4 are the 77 GHz drive at the bases of stages 3 and 4 over the source's EMF."""
    cases = [("as built", corner, 1.0, False) for corner in CORNERS]
    if design.extracted is None:
        cases += [("PTAT", corner, 1.0, True) for corner in CORNERS]
    cases += [("straps x0.5", "slow_hot", 0.5, False), ("straps x1.5", "slow_hot", 1.5, False)]
    cases += [("as built", corner, 1.0, False) for corner in CROSSINGS]
    if design.capacitance is not None:
        cases += [("C only", corner, 1.0, False) for corner in list(CORNERS) + list(CROSSINGS)]

    def run_case(index_case):
        index, (bias, corner, strap_scale, ptat) = index_case
        case_folder = folder / f"case{index}"
        netlist = design.capacitance if bias == "C only" else design
        lengths, currents = None, None
        if ptat:
            lengths, currents = ptat_emitters(netlist, case_folder, corner, values)
        else:
            netlist.write(case_folder, values, strap_scale)
            currents = stage_currents(netlist, case_folder, corner)
        figures = measure(netlist, case_folder, corner, values, strap_scale, lengths, with_drive=True)
        figures["currents_ma"] = currents
        return {"bias": bias, "corner": corner, "strap_scale": strap_scale, **figures}

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(run_case, enumerate(cases)))
    lines = ["bias      corner     straps  S21/dB  S11/dB  S22/dB  G94/dB  G77/dB  K      B1        "
             "NF/dB  D3/dB  D4/dB  Ic/mA"]
    for row in rows:
        currents = " ".join(f"{current:.2f}" for current in row["currents_ma"])
        lines.append(f"{row['bias']:<9} {row['corner']:<10} {row['strap_scale']:<6.1f} "
                     f"{row['s21_min_db']:6.2f}  {row['s11_max_db']:6.2f}  {row['s22_max_db']:6.2f}  "
                     f"{row['gain_94_db']:6.2f}  {row['gain_77_db']:6.2f}  {row['k_min']:5.2f}  "
                     f"{row['b1_min']:.2e}  {row['nf_94_db']:5.2f}  {row['drive_b3_db']:5.2f}  "
                     f"{row['drive_b4_db']:5.2f}  {currents}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Tune the SPELNA coils and capacitors net of the straps")
    parser.add_argument("--out", default="build/tuning", help="run folder")
    parser.add_argument("--generations", type=int, default=25)
    parser.add_argument("--population", type=int, default=20)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--spread", type=float, default=0.15, help="start spread, in the logarithm")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--vary", default="coils,core,leaves",
                        help="groups of values to tune: coils, core (trap and output capacitors), leaves")
    parser.add_argument("--start", help="values to start from, as a best.json of an earlier search")
    parser.add_argument("--report-only", action="store_true", help="report the start values")
    parser.add_argument("--extracted", help="an extracted spelna_core (signoff extract) in place of the leaves; "
                                            "only the coils can then be tuned")
    parser.add_argument("--capacitance", help="the core extracted with capacitance alone (signoff extract "
                                               "signoff/spelna.toml), on which the drive at fast_cold and "
                                               "the 77 GHz gain and drive at ff_wcs are taken")
    parser.add_argument("--quick", action="store_true", help="both coil forms at 50 pH of supply wiring alone")
    parser.add_argument("--robust", action="store_true",
                        help="also hold S21 at ss_bcs and with the straps at half their estimate at slow_hot")
    args = parser.parse_args()
    global SWEEPS
    SWEEPS = 2 if args.quick else 4
    if args.extracted:
        TARGETS.update(slow_hot=16.1, tt=20.3)
        if not PATHS["extracted"].is_file():
            sys.exit(f"{PATHS['extracted']} is missing; run make layout first")
    if args.robust:
        TARGETS.update(robust=15.1, straps=15.0)

    folder = pathlib.Path(args.out)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    design = Design(args.extracted, "extracted" if args.extracted else "schematic")
    if args.capacitance:
        design.capacitance = Design(args.capacitance, "capacitance")
    if args.extracted and args.vary != "coils":
        sys.exit("with --extracted only the coils can be tuned (--vary coils)")

    values = design.start()
    if args.start:
        values.update(json.loads(pathlib.Path(args.start).read_text()))
    if not args.report_only:
        groups = {"coils": COILS, "core": list(CAPACITORS), "leaves": list(LEAVES)}
        names = [name for group in args.vary.split(",") for name in groups[group]]
        cost, values, figures = search(design, folder, values, names, args.generations, args.population,
                                       args.seed, args.jobs, args.spread)
        if "error" in figures:
            sys.exit(f"no candidate ran: {figures['error']}")
        (folder / "best.json").write_text(json.dumps(values, indent=1) + "\n")
    lines = ["value        tuned"]
    lines += [f"{name:<12} {value:8.2f} {'pH' if name in COILS else 'um'}"
              for name, value in values.items()]
    text = "\n".join(lines) + "\n\n" + report(design, folder, values, args.jobs)
    (folder / "table.txt").write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()

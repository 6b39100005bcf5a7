#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

CORNERS = {
    "tt": {"hbt": "hbt_typ", "mos": "mos_tt", "temp": 27},
    "slow_hot": {"hbt": "hbt_wcs", "mos": "mos_ss", "temp": 85},
}
FREQUENCY = 94e9
EMITTERS = [2, 4, 6, 8, 9, 10]
BASE_MA = [0.05, 0.15, 0.5, 1.0]
WIDTHS_UM = [20, 50, 100, 200]
FINGER_UM = [1, 2, 5]

# ONE DEVICE AS A SHUNT SWITCH
# A 1 A current at 94 GHz into the switched terminal reads its impedance; a 1 uH choke
# holds that terminal at 0 V DC. The npn13G2 is driven on by a base current, with its base
# either floating at 94 GHz (held) = 0 or held to ground by 1 pF (held = 1), and off through
# 10 kohm to 0 V. Its emitter is on the line in reverse saturation and its collector in
# forward saturation. The nMOS gate is driven through 10 kohm to 1.2 V or 0 V.
MEASURE = """let impedance = v(line)
let admittance = 1/impedance
let resistance = real(impedance)
let reactance = imag(impedance)
let capacitance = imag(admittance)/(2*3.14159265*{frequency})"""

HBT_DECK = """npn13G2 shunt switch at 94 GHz
.lib {models}/cornerHBT.lib {hbt}
.temp {temp}
.param base_current = 0 held = 0
Ibase 0 base {{base_current}}
Rbase base 0 10k
Cheld base 0 {{held*1e-12 + 1e-18}}
Iprobe 0 line dc 0 ac 1
Lchoke line 0 1u
{device}
.control
foreach state 0 1
  foreach current {currents}
    if $state = 0
      alterparam base_current = 0
    else
      alterparam base_current = $current
    end
    alterparam held = {held}
    reset
    ac lin 1 {frequency} {frequency}
    {measure}
    echo "point $state $current $&resistance $&reactance $&capacitance"
    if $state = 0
      break
    end
  end
end
.endc
.end
"""

MOS_DECK = """sg13_lv nMOS shunt switch at 94 GHz
.lib {models}/cornerMOSlv.lib {mos}
.temp {temp}
.param gate = 0
Vgate gate_source 0 {{gate}}
Rgate gate_source gate 10k
Iprobe 0 line dc 0 ac 1
Lchoke line 0 1u
XM line gate 0 0 sg13_lv_nmos w={width}u l=0.13u ng={fingers} ad={diffusion}p as={diffusion}p pd={perimeter}u ps={perimeter}u
.control
foreach state 0 1.2
  alterparam gate = $state
  reset
  ac lin 1 {frequency} {frequency}
  {measure}
  echo "point $state 0 $&resistance $&reactance $&capacitance"
end
.endc
.end
"""

POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+)$")


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    # The kit's .spiceinit loads the MOS models from $PDK_ROOT/$PDK, whatever kit the shell names.
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=environment)
    points = [POINT.match(line.strip()) for line in result.stdout.splitlines()]
    points = [tuple(float(value) for value in match.groups()) for match in points if match]
    if result.returncode != 0 or not points:
        raise RuntimeError(f"{deck}: ngspice failed or printed no points\n{result.stdout[-2000:]}")
    return points


def hbt(folder, corner, orientation, emitters, held):
    collector, emitter = ("line", "0") if orientation == "forward" else ("0", "line")
    device = f"XQ {collector} base {emitter} 0 npn13G2 Nx={emitters}"
    name = f"hbt_{corner}_{orientation}_nx{emitters}_held{held}"
    text = HBT_DECK.format(models=KIT / "models", device=device, frequency=FREQUENCY, held=held,
                           measure=MEASURE.format(frequency=FREQUENCY),
                           currents=" ".join(f"{current * 1e-3:g}" for current in BASE_MA), **CORNERS[corner])
    points = simulate(folder, name, text)
    off = [point for point in points if point[0] == 0]
    on = [point for point in points if point[0] == 1]
    if len(off) != 1 or len(on) != len(BASE_MA):
        raise RuntimeError(f"{name}: expected one off point and {len(BASE_MA)} on points")
    coff = off[0][4]
    rows = []
    for _, current, resistance, reactance, _ in on:
        rows.append({"corner": corner, "device": f"npn13G2 {orientation}", "size": f"Nx={emitters}",
                     "drive": f"Ib {current * 1e3:.2f} mA {'held' if held else 'floating'}",
                     "ron": resistance, "xon": reactance, "coff": coff, "qoff": 1 / (2 * math.pi * FREQUENCY * coff * off[0][2])})
    return rows


def mos(folder, corner, width, finger):
    fingers = max(1, round(width / finger))
    name = f"mos_{corner}_w{width}_f{finger}"
    text = MOS_DECK.format(models=KIT / "models", width=width, fingers=fingers, frequency=FREQUENCY,
                           measure=MEASURE.format(frequency=FREQUENCY),
                           diffusion=width * 0.3, perimeter=2 * width + 0.6 * fingers, **CORNERS[corner])
    points = simulate(folder, name, text)
    off, on = points[0], points[1]
    return [{"corner": corner, "device": "sg13_lv nMOS", "size": f"W={width} um ng={fingers}",
             "drive": "Vg 1.2 V", "ron": on[2], "xon": on[3], "coff": off[4],
             "qoff": 1 / (2 * math.pi * FREQUENCY * off[4] * off[2])}]


def main():
    parser = argparse.ArgumentParser(description="Shunt switch devices at 94 GHz: Ron and Coff")
    parser.add_argument("--out", default="build/sizing_switch", help="run folder")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")

    jobs = [(hbt, (folder, corner, orientation, emitters, held)) for corner in CORNERS
            for orientation in ("reverse", "forward") for emitters in EMITTERS for held in (0, 1)]
    jobs += [(mos, (folder, corner, width, finger)) for corner in CORNERS for width in WIDTHS_UM
             for finger in FINGER_UM]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: job[0](*job[1]), jobs))

    lines = ["corner    device             size              drive                   Ron/ohm  Xon/ohm  Coff/fF  Qoff   RonCoff/fs"]
    for rows in results:
        for row in rows:
            lines.append(f"{row['corner']:<9} {row['device']:<18} {row['size']:<17} {row['drive']:<23} "
                         f"{row['ron']:7.2f}  {row['xon']:7.2f}  {row['coff'] * 1e15:7.2f}  {row['qoff']:5.1f}  "
                         f"{row['ron'] * row['coff'] * 1e15:8.0f}")
    text = "\n".join(lines) + "\n"
    (folder / "table.txt").write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()

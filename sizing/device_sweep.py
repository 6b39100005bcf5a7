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

KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"

CORNERS = {
    "tt": {"hbt": "hbt_typ", "temp": 27, "vcc": 1.20},
    "slow_hot": {"hbt": "hbt_wcs", "temp": 85, "vcc": 1.14},
}

EMITTERS = [2, 4, 6, 8, 10]
CURRENTS_MA = [2, 3, 4, 5, 6, 8]

# The emitter is fed by a current source and bypassed by a 1 F capacitor, so each
# point is biased at its current without a search. The chokes are open at 94 GHz.
DECK = """npn13G2 one-device sweep
.lib {models}/cornerHBT.lib {hbt}
.temp {temp}
.option seed=1
Vcc vcc 0 {vcc}
Vsense vcc vcs 0
Lc vcs c 1u
Vbb bb 0 0.9
Lb bb b 1u
XQ c b e 0 npn13G2 Nx={emitters}
Iee e 0 {current}m
Cee e 0 1
Cin p1 b 1
Cout p2 c 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
op
let ic_ma = i(vsense)*1000
print ic_ma
sp lin 1 94G 94G 1
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let msg = mag(S_2_1)/mag(S_1_2)
let zopt = 50*(1+SOpt)/(1-SOpt)
let nfmin_db = real(NFmin)
let zopt_re = real(zopt)
let zopt_im = imag(zopt)
let k_real = real(k)
let msg_real = real(msg)
print k_real msg_real nfmin_db zopt_re zopt_im
.endc
.end
"""

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def run_point(folder, corner, emitters, current):
    deck = folder / f"{corner}_nx{emitters}_ic{current}.sp"
    deck.write_text(DECK.format(models=KIT_MODELS / "models", emitters=emitters,
                                current=current, **CORNERS[corner]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = {"ic_ma", "k_real", "msg_real", "nfmin_db", "zopt_re", "zopt_im"}
    if result.returncode != 0 or not needed <= figures.keys():
        raise RuntimeError(f"{deck}: ngspice failed or printed no figures\n{result.stdout[-2000:]}")
    k, msg = figures["k_real"], figures["msg_real"]
    gain = msg * (k - (k * k - 1) ** 0.5) if k > 1 else msg
    return {
        "corner": corner, "nx": emitters, "ic_ma": figures["ic_ma"],
        "ic_per_emitter_ma": figures["ic_ma"] / emitters, "k": k,
        "mag_db": 10 * math.log10(gain), "mag_kind": "MAG" if k > 1 else "MSG",
        "nfmin_db": figures["nfmin_db"], "zopt_re": figures["zopt_re"], "zopt_im": figures["zopt_im"],
    }


def main():
    parser = argparse.ArgumentParser(description="npn13G2 at 94 GHz against emitter multiple and current")
    parser.add_argument("--out", default="build/sizing", help="run folder")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(KIT_MODELS / ".spiceinit", folder / ".spiceinit")
    os.environ.setdefault("PDK", "ihp-sg13g2")

    points = [(corner, nx, ic) for corner in CORNERS for nx in EMITTERS for ic in CURRENTS_MA
              if ic / nx <= 3.0]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        rows = list(pool.map(lambda point: run_point(folder, *point), points))

    header = "corner    Nx  Ic/mA  Ic/Nx  K      max gain/dB  NFmin/dB  Zopt/ohm"
    lines = [header]
    for row in rows:
        lines.append(f"{row['corner']:<9} {row['nx']:>2} {row['ic_ma']:6.2f} {row['ic_per_emitter_ma']:6.2f} "
                     f"{row['k']:5.2f}  {row['mag_db']:5.2f} {row['mag_kind']}    {row['nfmin_db']:5.2f}    "
                     f"{row['zopt_re']:6.1f} {row['zopt_im']:+6.1f}j")
    text = "\n".join(lines) + "\n"
    (folder / "table.txt").write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()

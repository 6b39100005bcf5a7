import math
import pathlib
import sys

SCENE_K = 300.0
BANDWIDTH_HZ = 12e9
LINE_S = 30e-3
REFERENCE_K = 290.0

USAGE = "usage: netd.py NF_DB WAKE_NS | netd.py --corners FILE"


class NetdError(ValueError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise NetdError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise NetdError(f"{what} '{text}' is not finite")
    return value


def receiver_temperature(nf_db):
    """Receiver noise temperature in K of a noise figure in dB, referred to 290 K."""
    if not math.isfinite(nf_db) or nf_db < 0:
        raise NetdError(f"noise figure {nf_db:g} dB is not a finite figure of at least 0 dB")
    return REFERENCE_K * (10 ** (nf_db / 10) - 1)


def netd(nf_db, wake_s, scene_k=SCENE_K, bandwidth_hz=BANDWIDTH_HZ, line_s=LINE_S):
    """Dicke radiometer NETD in K, 2 (T_scene + T_rec) / sqrt(B tau).

    The amplifier is powered down once per line, so its wake-up time is taken out of the
    line time to leave the integration time tau.
    """
    if not math.isfinite(wake_s) or wake_s < 0:
        raise NetdError(f"wake-up time {wake_s * 1e9:g} ns is not a finite time of at least 0 ns")
    integration_s = line_s - wake_s
    if integration_s <= 0:
        raise NetdError(f"wake-up time {wake_s * 1e9:g} ns leaves no integration time in a line of {line_s * 1e3:g} ms")
    return 2 * (scene_k + receiver_temperature(nf_db)) / math.sqrt(bandwidth_hz * integration_s)


def worst(corners):
    """(name, NETD in K) of the corner with the highest NETD; corners maps a name to (nf_db, wake_s)."""
    if not corners:
        raise NetdError("no corners")
    return max(((name, netd(nf_db, wake_s)) for name, (nf_db, wake_s) in corners.items()),
               key=lambda corner: corner[1])


def read_corners(path):
    """{corner: (nf_db, wake_s)} from lines of CORNER NF_DB WAKE_NS, where a # line is a comment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetdError(f"{path}: no such file")
    corners = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        place = f"{path}:{line_number}"
        if len(fields) != 3:
            raise NetdError(f"{place}: {len(fields)} fields where a corner has 3 (CORNER NF_DB WAKE_NS)")
        name = fields[0]
        if name in corners:
            raise NetdError(f"{place}: corner {name} is given twice")
        try:
            nf_db = number(fields[1], "noise figure")
            wake_s = number(fields[2], "wake-up time") * 1e-9
            netd(nf_db, wake_s)
        except NetdError as error:
            raise NetdError(f"{place}: {error}") from None
        corners[name] = (nf_db, wake_s)
    if not corners:
        raise NetdError(f"{path}: no corners")
    return corners


def main(arguments):
    try:
        if len(arguments) == 2 and arguments[0] == "--corners":
            corners = read_corners(arguments[1])
            lines = [f"{name}: receiver {receiver_temperature(nf_db):.3f} K, NETD {netd(nf_db, wake_s):.6f} K"
                     for name, (nf_db, wake_s) in corners.items()]
            name, value = worst(corners)
            lines += [f"netd_worst_k = {value:.6f}", f"worst corner {name}"]
        elif len(arguments) == 2 and not arguments[0].startswith("--"):
            nf_db = number(arguments[0], "noise figure")
            wake_s = number(arguments[1], "wake-up time") * 1e-9
            value = netd(nf_db, wake_s)
            lines = [f"receiver_k = {receiver_temperature(nf_db):.3f}", f"netd_k = {value:.6f}"]
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except NetdError as error:
        print(f"netd.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

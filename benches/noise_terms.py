#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import post  # noqa: E402

CONSTANTS = ("gm_loop", "k_dip")
STATE = ("xcm_v", "vcs_v", "pg_v")


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("noise_terms: no run folder", file=sys.stderr)
        return 1
    try:
        constants = read_values(folder / "noise_gm.txt", CONSTANTS)
        if not 1 <= constants["k_dip"] < 2:
            raise measure.MeasureError(f"1 + cp/c1 is {constants['k_dip']}, outside 1 to 2")
        state = read_values(folder / "noise_state.txt", STATE)
        terms = measure.noise_terms(measure.read_spectra(folder / "noise_track.dat"),
                                    measure.read_spectra(folder / "noise_hold.dat"),
                                    constants["gm_loop"], switch_keys())
        if "s4_frozen" not in terms:
            raise measure.MeasureError("no device of s4 was found, so its noise would take the "
                                       "copier's weight")
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"noise_terms: {error}", file=sys.stderr)
        return 1
    with open(folder / "noise.dat", "w") as handle:
        for name, value in terms.items():
            handle.write(f"{name} {value * 1e9:.6g}\n")
    status = post.main(["post.py", "noise", str(folder / "noise.dat")])
    if status == 0:
        print(f"gm_loop_ms = {constants['gm_loop'] * 1e3:.7g}")
        print(f"k_dip = {constants['k_dip']:.7g}")
        for name in STATE:
            print(f"{name} = {state[name]:.7g}")
    return status


def switch_keys():
    # an extracted core names s4 by number, so its devices are found by the gate net phi_az
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return ()
    names = measure.gate_devices(Path(netlist).read_text(), "csh_core", "phi_az")
    return tuple(f"xcore.{name}." for name in names)


def read_values(path, names):
    # one 'name value' line for each name, nothing else
    values = {}
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2 or tokens[0] not in names or tokens[0] in values:
            raise measure.MeasureError(f"{path.name} holds {line.strip()!r}")
        value = float(tokens[1])
        if not math.isfinite(value):
            raise measure.MeasureError(f"{path.name}: {tokens[0]} is {tokens[1]}")
        values[tokens[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"{path.name} has no {' '.join(missing)}")
    return values


if __name__ == "__main__":
    sys.exit(main(sys.argv))

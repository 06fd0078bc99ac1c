#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import post  # noqa: E402


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("noise_terms: no run folder", file=sys.stderr)
        return 1
    try:
        tokens = (folder / "noise_gm.txt").read_text().split()
        if len(tokens) != 2 or tokens[0] != "gm_loop":
            raise measure.MeasureError(f"noise_gm.txt holds {tokens!r}")
        terms = measure.noise_terms(measure.read_spectra(folder / "noise_track.dat"),
                                    measure.read_spectra(folder / "noise_hold.dat"),
                                    float(tokens[1]))
    except (measure.MeasureError, OSError, ValueError) as error:
        print(f"noise_terms: {error}", file=sys.stderr)
        return 1
    with open(folder / "noise.dat", "w") as handle:
        for name, value in terms.items():
            handle.write(f"{name} {value * 1e9:.6g}\n")
    return post.main(["post.py", "noise", str(folder / "noise.dat")])


if __name__ == "__main__":
    sys.exit(main(sys.argv))

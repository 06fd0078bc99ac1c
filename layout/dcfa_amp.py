"""Layout of dcfa_amp, the folded-cascode amplifier with its common-mode feedback, drawn from cells/.

usage: python3 layout/dcfa_amp.py OUT.gds [CELLS_DIR]
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import block  # noqa: E402

# every pair whose match sets the amplifier's offset or its common mode is one common-centroid
# segment: input pair, fold sources, cascodes, sinks and the cmfb sense pairs. the cmfb pairs sit
# in wells of their own at cms1 and cms2, and the cascode bias diode in its well at vbp
PLAN = block.Plan(
    top="dcfa_amp",
    netlists=["dcfa_amp.spice"],
    bands=[
        [("centroid", ["xm1", "xm2"]), ("centroid", ["xm0"]), ("centroid", ["xm9", "xm10"]),
         ("centroid", ["xm7", "xm8"])],
        [("list", ["xmb1", "xmb2", "xmb5", "xmb6", "xm13", "xm15", "xm16", "xm14"]),
         ("centroid", ["xmc7", "xmc8"])],
        [("centroid", ["xm3", "xm4"]), ("centroid", ["xm5", "xm6"]), ("centroid", ["xmc1", "xmc2"])],
        [("list", ["xmb3", "xm11", "xm17", "xm18", "xm12"]), ("list", ["xmb4"]),
         ("centroid", ["xmc3", "xmc4"]), ("centroid", ["xmc5", "xmc6"])],
    ],
)

if __name__ == "__main__":
    block.main(sys.argv, PLAN)

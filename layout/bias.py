"""Layout of bias, the reference mirrors, replicas, dump followers and decoupling, drawn from cells/.

usage: python3 layout/bias.py OUT.gds [CELLS_DIR]
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import block  # noqa: E402

# the nmos sinks with the reference diode, the pmos sources with their master and the sink
# cascodes are each one common-centroid group. the followers' replicas, the dump pmos and the
# vcs replica sit in wells at their own sources
PLAN = block.Plan(
    top="bias",
    netlists=["bias.spice"],
    bands=[
        # the master sink stands apart, because its drain pm follows the supply and its track beside
        # the sinks' gate line iref coupled 7.2 fF of supply ripple into every sink
        [("list", ["xnm0"]), ("centroid", ["xnref", "xnm1", "xnm2", "xnm3", "xnm5"]),
         ("centroid", ["xnm1c", "xnm3c"])],
        [("list", ["xnnc", "xnncas", "xxref", "xnfrep", "xn3rep", "xvcm"]), ("list", ["xnf"])],
        [("centroid", ["xpm", "xpo1", "xpo3", "xpo7", "xpo4", "xpo5", "xpo6", "xpo8"]),
         ("list", ["xp1rep", "xp2rep", "xpbp"])],
        [("list", ["xsfrep"]), ("list", ["xsf"]), ("list", ["xp4rep"])],
    ],
    cap_rows=[["xcdbcm", "xcdncas", "xcdcs", "xcdbp"]],
)

if __name__ == "__main__":
    block.main(sys.argv, PLAN)

"""Layout of clkgen, the clock generator's buffers, toggle flip-flop, delay taps, phase logic and
output drivers, drawn from cells/.

usage: python3 layout/clkgen.py OUT.gds [CELLS_DIR]
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import block  # noqa: E402

# the transistors of each gate kind, nmos then pmos, as cells/clkgen.spice names them
GATES = {
    "inv": (["xn"], ["xp"]),
    "tgate": (["xn"], ["xp"]),
    "nand2": (["xna", "xnb"], ["xpa", "xpb"]),
    "nor2": (["xna", "xnb"], ["xpa", "xpb"]),
    "oai21": (["xna", "xnb", "xnc"], ["xpa", "xpb", "xpc"]),
    "slow": (["xn"], ["xp"]),
    "tap": (["xs1/xn", "xs2/xn", "xi1/xn", "xg/xna", "xg/xnb"],
            ["xs1/xp", "xs2/xp", "xi1/xp", "xg/xpa", "xg/xpb"]),
    # the driver pair of a phase: the inverter and the pass gate ahead of it on the outside, the
    # true and complement drivers side by side between them, so that they see the same neighbours
    "split": (["xpre/xn", "xnya", "xnyb", "xpn"], ["xpre/xp", "xpya", "xpyb", "xpp"]),
}


def devices(instances, kind):
    side = 0 if kind == "n" else 1
    return [f"{name}/{device}" for name, gate in instances for device in GATES[gate][side]]


# signal flow from left to right: input buffers and the flip-flop with the first taps, then the
# last taps with the phase logic, each an nmos band under its pmos band
FRONT = [("xick", "inv"), ("xick2", "inv"), ("xirst", "inv"), ("xirst2", "inv"),
         ("xtm1", "tgate"), ("xm2", "nor2"), ("xmf", "inv"), ("xtm2", "tgate"), ("xts1", "tgate"),
         ("xs2", "nand2"), ("xsf", "inv"), ("xts2", "tgate"), ("xd0a", "inv"), ("xd0", "inv"),
         ("xd1", "tap"), ("xd2", "tap")]
LOGIC = [("xd3", "tap"), ("xd4", "tap"), ("xlaz", "nand2"), ("xls", "nand2"), ("xlt", "inv"),
         ("xlh", "nor2"), ("xld", "nand2"), ("xlc", "nand2"), ("xlr", "oai21")]
# the drivers in the order of the core's phase inputs, on the bottom edge next to their ports
DRIVERS = [("xoaz", "split"), ("xos", "split"), ("xot", "split"), ("xoh", "split"),
           ("xod", "split"), ("xoc", "split"), ("xor", "split")]
# each driver's pair leaves together, in the core's order of its phase inputs
PHASES = ["phi_az", "phi_az_b", "phi_s", "phi_s_b", "phi_t", "phi_t_b", "phi_h", "phi_h_b",
          "phi_d", "phi_d_b", "phi_c", "phi_c_b", "phi_r", "phi_r_b"]

PLAN = block.Plan(
    top="clkgen",
    netlists=["clkgen.spice"],
    bands=[
        [("list", devices(DRIVERS, "n"))],
        [("list", devices(DRIVERS, "p"))],
        [("list", devices(LOGIC, "n"))],
        [("list", devices(LOGIC, "p"))],
        [("list", devices(FRONT, "n"))],
        [("list", devices(FRONT, "p"))],
    ],
    full_names=True,
    port_groups=[PHASES[k:k + 2] for k in range(0, len(PHASES), 2)],
)

if __name__ == "__main__":
    block.main(sys.argv, PLAN)

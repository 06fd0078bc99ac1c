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
    # the slow stage's switches and long devices, its keeper and its inverter side by side
    "tap": (["xs1/xns", "xs1/xnl", "xs1/xnk", "xs1/xi/xn", "xi/xn", "xs2/xns", "xs2/xnl", "xs2/xnk",
             "xs2/xi/xn", "xg/xna", "xg/xnb"],
            ["xs1/xps", "xs1/xpl", "xs1/xpk", "xs1/xi/xp", "xi/xp", "xs2/xps", "xs2/xpl", "xs2/xpk",
             "xs2/xi/xp", "xg/xpa", "xg/xpb"]),
    # the driver pair of a phase: the inverter and the pass gate ahead of it on the outside, the
    # true and complement drivers side by side between them, so that they see the same neighbours
    "split": (["xpre/xn", "xnya", "xnyb", "xpn"], ["xpre/xp", "xpya", "xpyb", "xpp"]),
}


def devices(instances, kind):
    side = 0 if kind == "n" else 1
    return [f"{name}/{device}" for name, gate in instances for device in GATES[gate][side]]


# an nmos band under its pmos band for the input buffers and the flip-flop, and one for the phase
# logic. each tap is a segment of its own beside them, so that the gaps between segments leave
# room for its columns next to its devices and its slow nodes keep short wires
FRONT = [("xick", "inv"), ("xick2", "inv"), ("xirst", "inv"), ("xirst2", "inv"),
         ("xtm1", "tgate"), ("xm2", "nor2"), ("xmf", "inv"), ("xtm2", "tgate"), ("xts1", "tgate"),
         ("xs2", "nand2"), ("xsf", "inv"), ("xts2", "tgate"), ("xd0a", "inv"), ("xd0", "inv")]
LOGIC = [("xlaz", "nand2"), ("xls", "nand2"), ("xlt", "inv"),
         ("xlh", "nor2"), ("xld", "nand2"), ("xlc", "nand2"), ("xlr", "oai21")]
FRONT_TAPS = [("xd1", "tap"), ("xd2", "tap")]
LOGIC_WEST = [("xd3", "tap")]
LOGIC_EAST = [("xd4", "tap")]
# the drivers in the order of the core's phase inputs, on the bottom edge next to their ports
DRIVERS = [("xoaz", "split"), ("xos", "split"), ("xot", "split"), ("xoh", "split"),
           ("xod", "split"), ("xoc", "split"), ("xor", "split")]
# each driver's pair leaves together, in the core's order of its phase inputs
PHASES = ["phi_az", "phi_az_b", "phi_s", "phi_s_b", "phi_t", "phi_t_b", "phi_h", "phi_h_b",
          "phi_d", "phi_d_b", "phi_c", "phi_c_b", "phi_r", "phi_r_b"]


def segment(instances, kind):
    return ("list", devices(instances, kind))


PLAN = block.Plan(
    top="clkgen",
    netlists=["clkgen.spice"],
    bands=[
        [segment(DRIVERS, "n")],
        [segment(DRIVERS, "p")],
        [segment(LOGIC_WEST, "n"), segment(LOGIC, "n"), segment(LOGIC_EAST, "n")],
        [segment(LOGIC_WEST, "p"), segment(LOGIC, "p"), segment(LOGIC_EAST, "p")],
        [segment(FRONT, "n"), segment(FRONT_TAPS[:1], "n"), segment(FRONT_TAPS[1:], "n")],
        [segment(FRONT, "p"), segment(FRONT_TAPS[:1], "p"), segment(FRONT_TAPS[1:], "p")],
    ],
    full_names=True,
    port_groups=[PHASES[k:k + 2] for k in range(0, len(PHASES), 2)],
)

if __name__ == "__main__":
    block.main(sys.argv, PLAN)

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
    # the slow stages' switches, capacitors and inverters in the order of the signal
    "tap": (["xs1/xn", "xs1/xcn", "xs1/xin", "xs2/xn", "xs2/xcn", "xs2/xin", "xi/xn", "xg/xna", "xg/xnb"],
            ["xs1/xp", "xs1/xcp", "xs1/xip", "xs2/xp", "xs2/xcp", "xs2/xip", "xi/xp", "xg/xpa", "xg/xpb"]),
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
FRONT = [("xd0", "inv"), ("xd0a", "inv"), ("xick", "inv"), ("xick2", "inv"), ("xirst", "inv"),
         ("xirst2", "inv"), ("xts2", "tgate"), ("xsf", "inv"), ("xs2", "nand2"), ("xts1", "tgate"),
         ("xtm2", "tgate"), ("xmf", "inv"), ("xm2", "nor2"), ("xtm1", "tgate")]
LOGIC = [("xlaz", "nand2"), ("xls", "nand2"), ("xlt", "inv"),
         ("xlh", "nor2"), ("xld", "nand2"), ("xlc", "nand2"), ("xlr", "oai21")]
# the drivers in the order of the core's phase inputs, on the bottom edge next to their ports
DRIVERS = [("xoaz", "split"), ("xos", "split"), ("xot", "split"), ("xoh", "split"),
           ("xod", "split"), ("xoc", "split"), ("xor", "split")]
# each driver's pair leaves together, in the core's order of its phase inputs
PHASES = ["phi_az", "phi_az_b", "phi_s", "phi_s_b", "phi_t", "phi_t_b", "phi_h", "phi_h_b",
          "phi_d", "phi_d_b", "phi_c", "phi_c_b", "phi_r", "phi_r_b"]


def segment(instances, kind):
    return ("list", devices(instances, kind))


# the first tap takes d0 from the flip-flop on its right, so its devices run backwards
def tap(name, kind, backwards=False):
    names = devices([(name, "tap")], kind)
    return ("list", names[::-1] if backwards else names)


PLAN = block.Plan(
    top="clkgen",
    netlists=["clkgen.spice"],
    bands=[
        [segment(DRIVERS, "n")],
        [segment(DRIVERS, "p")],
        [tap("xd2", "n"), segment(LOGIC, "n"), tap("xd3", "n")],
        [tap("xd2", "p"), segment(LOGIC, "p"), tap("xd3", "p")],
        [tap("xd1", "n", True), segment(FRONT, "n"), tap("xd4", "n")],
        [tap("xd1", "p", True), segment(FRONT, "p"), tap("xd4", "p")],
    ],
    full_names=True,
    port_groups=[PHASES[k:k + 2] for k in range(0, len(PHASES), 2)],
)

if __name__ == "__main__":
    block.main(sys.argv, PLAN)

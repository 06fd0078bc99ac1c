"""Layout of csh_core, the copier, buffer, switches and capacitors, drawn from cells/.

usage: python3 layout/csh_core.py OUT.gds [CELLS_DIR]
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import block  # noqa: E402

# each capacitor pair fills a row of its own in the order abba baab, so that its two centroids
# meet in both directions, and the right half of the array is the left one mirrored with f and r
# exchanged, so the side capacitor, one column at each end, sits beside c1 on the left and c2 on
# the right and couples equally to dip and din. a column keeps one top plate, va or vb, because
# topmetal1 cannot pass between columns 2 um apart
PLAN = block.Plan(
    top="csh_core",
    netlists=["copier.spice", "buffer.spice", "switches.spice", "csh_core.spice"],
    bands=[
        [("centroid", ["xp1f", "xp1r", "xp3", "xp3rep"]), ("centroid", ["xp2f", "xp2r"])],
        # s4a and s4b sit in the middle under the bundle of dip, din, dop and don, and the band
        # mirrors its contacts too, because the x nodes swing with the common mode between the
        # sample and the read and must couple equally to dip and din
        [("list", ["xs5", "xsrf", "xs6", "xpaf", "xpar"]),
         ("mirror", ["xs2a", "xs3a", "xsda", "xs1a", "xs4a", "xs4b", "xs1b", "xsdb", "xs3b", "xs2b"]),
         ("centroid", ["xn2f", "xn2r", "xnaf", "xnar"])],
        [("centroid", ["xn1f", "xn1r", "xn3r", "xn3f"]), ("list", ["xntc"]), ("centroid", ["xp4f", "xp4r"])],
    ],
    cap_rows=[["xc1", "xc2", "xc2", "xc1"], ["xc3", "xc4", "xc4", "xc3"], ["xca", "xcb", "xcb", "xca"]],
    cap_partner={"xc1": "xc2", "xc2": "xc1", "xc3": "xc4", "xc4": "xc3", "xca": "xcb", "xcb": "xca"},
    cap_side="xccm",
    # dip and din sit in the middle with va and vb, then dop and don, mirrored about them with a
    # vss track beyond each, and the common-mode nets pg and cmt lie beyond vss, because a track
    # that runs beside only one of dip and din puts the input's common mode into the held value
    channel_order=["pg", "cmt", "vss", "dop", "va", "dip", "din", "vb", "don", "vss"],
    # the amplifier's ports leave side by side between vss shields, its outputs a pitch away from
    # its inputs
    bundles=[["vss", "dop", None, "dip", "din", None, "don", "vss"]],
)

if __name__ == "__main__":
    block.main(sys.argv, PLAN)

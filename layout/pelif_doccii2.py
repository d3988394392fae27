#!/usr/bin/env python3
"""Pelif DOCCII2: its rows, tracks and spines for the conveyors' drawing."""

from conveyor import Plan, main

# The follower shares the buffer row, so x stays within one channel and vg
# is short. The sense diode stands at the centre of its copies with a dummy on
# its far side: zo and za alternate about it, and zf, a single unit, sits beside
# it. The degenerations of zo and za form a 3 x 3 block around XRD, zo's at
# the corners.
ROWS = [
    ("caps", "cap", [
        "XCF", "XCC", "XCD1", "XCD3", "XCD2", "XCD5", "XCD4",
    ]),
    ("buffer", "p", [
        "NTAP:x", "XMF", "NTAP:xis", "XMPSC", "NTAP:tail", "DUMMY:tail", "XMPA", "XMPB", "XMPB", "XMPA", "XMPA",
        "XMPB", "XMPB", "XMPA", "DUMMY:tail", "NTAP:tail", "NTAP:vdd", "XMPT", "NTAP:vdd", "XMPTD", "NTAP:vdd",
    ]),
    ("sink", "n", [
        "DUMMY", "XMNA", "XMNB", "DUMMY=XMNB", "XMNI", "XMNT0", "XMN1", "XMN0", "XMNPC",
    ]),
    ("vbp", "p", [
        "NTAP:vdd", "XMPS", "NTAP:vdd", "XMPS", "NTAP:vdd", "XMP0", "NTAP:vdd", "XMPL", "NTAP:vdd", "XMPL",
        "NTAP:vdd", "XMPNC", "NTAP:vdd", "XMPZFK", "NTAP:vdd",
    ]),
    ("vbn", "n", [
        "XMNZO", "XMNL", "XMNZO", "XMNL", "XMNZO", "XMNL", "XMNZO", "XMFC", "XMNZOC", "XMNLC", "XMNCD", "DUMMY",
        "XMNZFD", "XMNZF", "DUMMY=XMNZF", "XMNZFDC", "XMNZFC", "XMIA1",
    ]),
    ("rn", "res", [
        "XRZFD", "XRZFN", "XRNC",
    ]),
    ("sense", "p", [
        "NTAP:sd", "XMPDC", "NTAP:pzo", "XMPZOC", "NTAP:pza", "XMPZAC", "XMPZDC", "NTAP:pzf", "XMPZFC",
        "NTAP:kzf", "XMPZFKC", "NTAP:p0", "XMP0C", "NTAP:pl", "XMPLC", "NTAP:rpc", "XMPCD",
        "NTAP:vdd", "DUMMY:vdd", "XMPZO1", "XMPZA1", "XMPZO2", "XMPZA2", "XMPZF", "XMPD", "DUMMY:vdd",
        "XMPZA3", "XMPZO3", "XMPZA4", "XMPZO4", "DUMMY:vdd", "NTAP:vdd", "XMAS1", "XMAS2", "XMAS3", "XMAS4",
        "XMIA2", "NTAP:vdd",
    ]),
    ("rsense1", "res", [
        "XRZO1", "XRZA1", "XRZO2", "XRPC",
    ]),
    ("rsense2", "res", [
        "XRZA2", "XRD", "XRZA3", "XRZFP",
    ]),
    ("rsense3", "res", [
        "XRZO3", "XRZA4", "XRZO4",
    ]),
    ("leads", "cap", [
        "XCLZO1", "XCLZA1", "XCLZO2", "XCLZA2", "XCLZA3", "XCLZO3", "XCLZA4", "XCLZO4", "XCZFN",
    ]),
]

# The follower keeps the schematic's eight fingers of 25 um. Five would bring
# x nearer its 80 fF, but a 40 um finger reaches more than 20 um past the short
# taps of this row (LU.a), and in a row of its own x needs a spine and the
# copies read 0.02 dB lower.
FINGERS = {}
UNMATCHED = set()

TRACKS = {
    "caps": [
        "vss", "vdd", "ib", "vbn", "vbnc", "vbpc", "vbp", "", "vg", "", "y",
    ],
    "buffer": [
        "fd", "", "x", "", "xis", "vbpc", "vdd", "vbt", "tail", "oa", "", "xs", "y", "", "vg",
    ],
    "sink": [
        "vss", "oa", "", "vg", "", "vbn", "ib", "vbt", "vbpc", "vbp", "", "fd",
    ],
    "vbp": [
        "vdd", "vbp", "vbnc", "p0", "pl", "kzf", "xis",
    ],
    "vbn": [
        "vss", "vbn", "vbnc", "aen", "aenb", "nl", "nzo", "rnc", "rzfd", "rzfn", "nzf", "dzf", "gzf", "zf", "",
        "zo", "", "fd", "", "s",
    ],
    "rn": [
        "vss", "rnc", "rzfd", "rzfn",
    ],
    "sense": [
        "vdd", "vbpc", "vbpca", "vbpcd", "vbp", "vbn", "aen", "aenb", "p0", "pl", "rpc", "kzf", "gzf", "rd",
        "rzo1", "rzo2", "rzo3", "rzo4", "rza1", "rza2", "rza3", "rza4", "rzfp", "pzf", "pzo", "pza", "zf", "zd",
        "za", "", "zo", "", "sd", "", "s",
    ],
    "rsense1": [
        "vdd", "rzo1", "rza1", "rzo2", "rpc",
    ],
    "rsense2": [
        "vdd", "rza2", "rd", "rza3", "rzfp",
    ],
    "rsense3": [
        "vdd", "rzo3", "rza4", "rzo4",
    ],
    "leads": [
        "vss", "vdd", "rzfn", "rzo1", "rza1", "rzo2", "rza2", "rza3", "rzo3", "rza4", "rzo4",
    ],
}

# A spine cannot cross a capacitor, so each degeneration net climbs to its lead
# through the gap right of that capacitor. fd and vg stand apart to keep their
# tracks in the sink channel from running side by side, because any current from
# vg into fd reaches every copy.
SPINES = {
    "rzo1": 15.5, "rza1": 32.5, "rzo2": 49.5, "rza2": 66.5, "rza3": 83.5, "rzo3": 100.5, "rza4": 117.5,
    "rzo4": 134.5, "rzfn": 154.5,
    "fd": 43.0, "vg": 40.0,
    "vdd": "left", "vss": "left",
}


PLAN = Plan("pelif_doccii2", ROWS, TRACKS, SPINES, FINGERS, UNMATCHED)

if __name__ == "__main__":
    main(PLAN)

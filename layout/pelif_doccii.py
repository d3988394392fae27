#!/usr/bin/env python3
"""Pelif DOCCII1 core: its rows, tracks and spines for the conveyors' drawing."""

from conveyor import Plan, main

# Two rows of capacitors and split resistor rows keep the block as narrow as
# its widest resistor pair. The lower capacitor row holds only decoupling,
# whose spines pass up between the capacitors of the row above.
# A dummy takes the size of the next device to its right, so each matched
# group that closes with a dummy is placed at the right end of its row.
ROWS = [
    ("decoupling", "cap", [
        "XCD2", "XCD4", "XCD1", "XCD3",
    ]),
    ("caps", "cap", [
        "XCD5", "XCF", "XCZO", "XCZA",
    ]),
    ("buffer", "p", [
        "NTAP:vdd", "XMPTD", "NTAP:vdd", "XMPT", "NTAP:vdd",
        "NTAP:tail", "DUMMY:tail", "XMPA", "XMPB", "XMPB", "XMPA", "XMPA", "XMPB", "XMPB", "XMPA", "DUMMY:tail",
        "NTAP:tail",
    ]),
    ("mirror", "n", [
        "DUMMY", "XMNA", "XMNB", "DUMMY",
    ]),
    ("follower", "p", [
        "NTAP:vdd", "XMPS", "NTAP:vdd", "XMPS", "NTAP:vdd", "XMPS", "NTAP:vdd",
    ]),
    ("xstage", "p", [
        "NTAP:x", "XMF", "NTAP:xis", "XMPSC",
    ]),
    ("sink", "n", [
        "XMNI", "XMNT0",
    ]),
    # the other half of XMNI's fingers
    ("sinkb", "n", [
        "XMNI",
    ]),
    ("vbn", "n", [
        "DUMMY", "XMNZO", "XMNL", "XMNL", "XMNZO", "DUMMY",
    ]),
    ("rn", "res", [
        "XRZFD", "XRZFN",
    ]),
    ("rbias", "res", [
        "XRNC", "XRPC",
    ]),
    ("ncascode", "n", [
        "XMFC", "XMNLC", "XMNCD", "XMNZOC", "XMIA1", "XMNZFC", "XMNZFDC",
        "DUMMY", "XMNZFD", "XMNZF", "XMNZF", "XMNZFD", "DUMMY",
    ]),
    ("pcascode", "p", [
        "NTAP:sd", "XMPDC", "NTAP:kzf", "XMPZFKC", "NTAP:pzf", "XMPZFC", "NTAP:p0", "XMP0C", "NTAP:pl", "XMPLC",
        "NTAP:rpc", "XMPCD", "NTAP:pzo", "XMPZOC", "NTAP:pza", "XMPZAC", "XMPZDC",
        "NTAP:vdd", "XMAS1", "XMAS2", "XMAS3", "XMAS4", "XMIA2", "NTAP:vdd",
    ]),
    ("sense", "p", [
        "NTAP:vdd", "DUMMY:vdd", "XMPD", "XMPZF", "XMPZO", "XMPZA", "NTAP:vdd", "XMPZA", "XMPZO", "XMPZF", "XMPD",
        "DUMMY:vdd", "NTAP:vdd",
    ]),
    ("rsense", "res", [
        "XRZO", "XRD",
    ]),
    ("rcopy", "res", [
        "XRZFP", "XRZA",
    ]),
    ("vbp", "p", [
        "NTAP:vdd", "XMP0", "NTAP:vdd", "XMPL", "NTAP:vdd", "XMPNC", "NTAP:vdd", "XMPZFK", "NTAP:vdd",
    ]),
    ("ib", "n", [
        "XMN0", "XMN1", "XMNPC",
    ]),
]

# Eight fingers of 7.5 um give the follower's well, which is about half of x,
# its shortest edge. Five, six and ten fingers put 1.9, 0.7 and 2.3 fF more
# on x, wiring included.
FINGERS = {
    "XMF": 8,
}
UNMATCHED = {"XMF"}

TRACKS = {
    "decoupling": [
        "vss", "vdd", "ib", "vbnc", "vbp", "vbpc",
    ],
    "caps": [
        "vss", "vdd", "vbn", "pzo", "pza", "", "vg", "", "y",
    ],
    "buffer": [
        "vdd", "vbt", "tail", "oa", "", "vg", "", "y", "", "xs",
    ],
    "mirror": [
        "vss", "oa", "", "vg",
    ],
    "follower": [
        "vdd", "vbp", "xis",
    ],
    "xstage": [
        "x", "", "xis", "vbpc", "", "fd", "", "vg",
    ],
    "sink": [
        "vss", "ib", "vbt", "vbn", "", "fd",
    ],
    "sinkb": [
        "vss", "vbn", "", "fd",
    ],
    "vbn": [
        "vss", "vbn", "nl", "nzo",
    ],
    "rn": [
        "vss", "rzfd", "", "rzfn",
    ],
    "rbias": [
        "vss", "vdd", "rnc", "rpc",
    ],
    "ncascode": [
        "vss", "vbn", "vbnc", "aen", "aenb", "nl", "nzo", "rnc", "rzfd", "rzfn", "dzf", "nzf", "gzf", "zo", "zf",
        "", "fd", "", "s",
    ],
    "pcascode": [
        "vdd", "vbpc", "vbpca", "vbpcd", "aen", "aenb", "vbp", "vbn", "p0", "pl", "rpc", "kzf", "gzf", "zo", "za",
        "zd", "zf", "pzo", "pza", "pzf", "sd", "", "s",
    ],
    "sense": [
        "vdd", "rd", "rzo", "rza", "rzfp", "pzo", "pza", "pzf", "sd", "", "s",
    ],
    "rsense": [
        "vdd", "rd", "rzo",
    ],
    "rcopy": [
        "vdd", "rza", "rzfp",
    ],
    "vbp": [
        "vdd", "vbp", "vbnc", "p0", "pl", "kzf",
    ],
    "ib": [
        "vss", "ib", "vbp", "vbpc",
    ],
}

# vg is held clear of the pza and vbpc spines, which otherwise run beside it
# from the capacitors to the x stage and add 12 to 16 fF to the follower gate.
SPINES = {
    "vg": 44.0, "y": 26.0,
    "vdd": "left", "vss": "left",
}


PLAN = Plan("pelif_doccii", ROWS, TRACKS, SPINES, FINGERS, UNMATCHED)

if __name__ == "__main__":
    main(PLAN)

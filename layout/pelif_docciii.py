#!/usr/bin/env python3
"""Pelif DOCCIII core: its rows, tracks and spines for the conveyors' drawing."""

from conveyor import Plan, main

# The signal core (compensation, buffer, follower, fold) sits below the
# cascodes and the sense diode, so y, vg, fd and s stay within a few rows.
ROWS = [
    ("caps", "cap", [
        "XCF", "XCYN", "XCD1", "XCD3", "XCD2", "XCD5", "XCD4", "XCLZT",
    ]),
    ("buffer", "p", [
        "NTAP:tail", "DUMMY:tail", "XMPA", "XMPB", "XMPB", "XMPA", "XMPA", "XMPB", "XMPB", "XMPA",
        "DUMMY:tail", "NTAP:tail", "NTAP:vdd", "XMPT", "NTAP:vdd", "XMPTD", "NTAP:vdd",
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
    ("vbn", "n", [
        "XMNZC", "XMNBP", "XMNL", "XMNZT", "XMNZT", "XMNL", "XMNBP", "XMNZC",
    ]),
    ("rn", "res", [
        "XRYN", "XRYD", "XRNC",
    ]),
    ("ncascode", "n", [
        "XMFC", "XMNYC", "DUMMY", "XMNYD", "XMNY", "XMNY", "XMNYD", "DUMMY=XMNYD", "XMNYDC", "XMNLC", "XMNCD",
        "XMNZCC", "XMNBPC", "XMNZTC", "XMTS1", "XMTS2", "XMIT1", "XMIA1",
    ]),
    ("pcascode", "p", [
        "NTAP:sd", "XMPDC", "NTAP:ky", "XMPYKC", "NTAP:py", "XMPYC", "NTAP:p0", "XMP0C", "NTAP:pl", "XMPLC",
        "NTAP:rpc", "XMPCD", "NTAP:pzc", "XMPZCC", "NTAP:pbp", "XMPBPC", "NTAP:pza", "XMPZAC", "XMPZDC",
        "NTAP:pzt", "XMPZTC",
    ]),
    ("sense", "p", [
        "NTAP:vdd", "DUMMY:vdd", "XMPD", "XMPZC", "XMPBP", "XMPZA", "XMPY", "XMPZT", "NTAP:vdd", "XMPZT", "XMPY",
        "XMPZA", "XMPBP", "XMPZC", "XMPD", "DUMMY:vdd", "NTAP:vdd", "XMTS3", "XMTS4", "XMIT2", "XMAS1",
        "XMAS2", "XMAS3", "XMAS4", "XMIA2", "NTAP:vdd",
    ]),
    ("rsense", "res", [
        "XRD", "XRZC", "XRBP", "XRZA",
    ]),
    ("ry", "res", [
        "XRYP", "XRZT", "XRPC",
    ]),
    ("vbp", "p", [
        "NTAP:vdd", "XMP0", "NTAP:vdd", "XMPL", "NTAP:vdd", "XMPNC", "NTAP:vdd", "XMPYK", "NTAP:vdd",
    ]),
    ("ib", "n", [
        "XMN0", "XMN1", "XMNPC",
    ]),
]

# Fingers drawn where they differ from the schematic's ng. More, shorter
# fingers give the follower a squarer well, whose edge is most of the junction
# on x. Mirror devices keep the finger width of their reference unit, because
# a wider finger carries a little more current per micron in the kit's model
# and LVS does not compare ng.
FINGERS = {
    "XMF": 8,
}
UNMATCHED = {"XMF"}

TRACKS = {
    "caps": [
        "vss", "vdd", "ib", "vbn", "vbnc", "vbpc", "vbp", "rzt", "ryn", "", "vg", "", "y",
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
    "vbn": [
        "vss", "vbn", "nbp", "nl", "nzc", "nzt",
    ],
    "rn": [
        "vss", "rnc", "ryd", "", "ryn",
    ],
    "ncascode": [
        "vss", "vbn", "vbnc", "vbnct", "ten", "tenb", "aen", "aenb", "nbp", "nl", "nzc", "nzt", "rnc", "ryd", "ryn", "dy",
        "ny", "gy", "bp", "zt", "zc", "", "y", "", "fd", "", "s",
    ],
    "pcascode": [
        "vbpc", "vbpct", "vbpca", "vbpcd", "vbp", "vbn", "p0", "pl", "rpc", "ky", "gy", "zc", "bp", "za", "zd",
        "zt", "pzc", "pbp", "pza", "pzt", "py", "sd", "", "y", "", "s",
    ],
    "sense": [
        "vdd", "vbpc", "vbpct", "vbpca", "vbpcd", "ten", "tenb", "aen", "aenb", "rd", "rzc", "rbp", "rza",
        "ryp", "rzt", "pzc", "pbp", "pza", "pzt", "py", "sd", "", "s",
    ],
    "rsense": [
        "vdd", "rd", "rzc", "rbp", "rza",
    ],
    "ry": [
        "vdd", "ryp", "rzt", "rpc",
    ],
    "vbp": [
        "vdd", "vbp", "vbnc", "p0", "pl", "ky",
    ],
    "ib": [
        "vss", "ib", "vbp", "vbpc",
    ],
}

SPINES = {
    "s": 0.5, "fd": 2.0, "vg": 20.0, "y": 8.0,
    "vdd": "left", "vss": "left",
}


PLAN = Plan("pelif_docciii", ROWS, TRACKS, SPINES, FINGERS, UNMATCHED)

if __name__ == "__main__":
    main(PLAN)

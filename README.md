# Pelif

Pelif is a current-mode IF channel filter for a low-IF receiver on IHP SG13G2.
It takes the mixer's output current into one node and delivers simultaneous
low-pass, band-pass and high-pass currents of one biquad at 2.0 MHz. The
circuit is the minimum-configuration single-input three-output biquad of
"Minimum Configuration Insensitive Multifunctional Current-Mode Biquad Using
Current Conveyors and All-Grounded Passive Components" (section 2): one DOCCIII,
two DOCCIIs, grounded rppd resistors and grounded cap_cmim capacitors. A pin
selects Q = 1 or Q = 2 at the same f0, a 4-bit code trims C1 and C2 together,
and a test mode makes the filter oscillate at its own f0 so a tester can read
the frequency as one count. Everything analog runs on sg13_hv devices from
3.0 to 3.6 V.

```
 in ──► n_in ─┬─ y DOCCIII x ── R2 ── vag      zc ──► n1 (C1 to vss)
              │                                bp ──► BP out
              │                                y  ◄── draws IBP from n_in
              │                                zt ──► test path ──► n_in (ten high)
              ├─ half of C2 to vss
              └─ y DOCCII2 x ── other half of C2   zf ◄── draws IHP/2    zo ──► HP out (gain 2)
       n1 ───── y DOCCII1 x ── R1 ── vag           zf ◄── draws ILP      zo ──► LP out
```

With V the voltage of n_in against vag, the node equation is
Iin = IBP + ILP + IHP, so n_in behaves as a parallel resonator of R2, an
inductor R1·R2·C1 and C2, and

    ILP/Iin = 1/(s²R1R2C1C2 + sR1C1 + 1),  IBP = sR1C1·ILP,  IHP = s²R1R2C1C2·ILP

with w0 = 1/sqrt(R1R2C1C2) and Q = sqrt(R2C2/(R1C1)).

## Results

Figures from the schematics (junction areas and estimated wire loads, no
layout yet) in the signoff run of this commit; the corners are typical (tt,
3.3 V, 27 C), slow (ss, 3.0 V, -20 C, wcs passives) and fast (ff, 3.6 V, 85 C,
bcs passives). Rows still open are listed in `signoff/pending`.

RESULTS_TABLE

## Set-up

    bash .ci/run            # installs the Python packages, runs the tests and signoff run
    make typ                # AC, THD and offset of the whole filter at the typical corner

The project needs `signoff`, the project's sign-off command, installed on
every machine (`signoff help`), with ngspice and the IHP SG13G2 kit under
`PDK_ROOT`. The last line of `signoff run` is the verdict, and only
SIGNOFF PASS is signed off. The test command is `make test`, which runs the
Python tests and `signoff run` on every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one hand-written SPICE subcircuit per block, and the top level pelif_filter |
| benches/ | ngspice decks of the locked rows; benches/design holds the design benches |
| pelif/ | the measurement code and the command benches (trim search, AC, test mode) |
| tests/ | pytest tests of the measurement code; tests/cases holds their inputs, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| runs/ | recorded results of the design benches |
| doc/ | datasheet, design review and design notes |

## Make targets

| Target | What it runs |
|---|---|
| `make test` | pytest, then `signoff run` on every configuration in signoff/ |
| `make typ` | ac, thd and offset at the typical corner |
| `make corners` | every row at every corner, with the 40-sample mismatch run |
| `make testmode` | the test-mode oscillation at the typical corner |
| `make conveyor`, `make vag`, `make rq`, `make testpath` | design benches, recorded in runs/ |

The drawn DOCCIII core, the Verilog-A model and the counter with its
OpenROAD flow are not built yet (`make core`, `make model` and the counter
part of `make testmode` do not exist), and stand in `signoff/pending`.

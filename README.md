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

With aen high, two more outputs carry the notch (ntch = ILP + IHP) and the
all-pass (ap = ILP + IHP - IBP) of the same biquad. Each conveyor has a twin
of its output copy (za) for them, and pelif_aux sums the twins. With aen low
or open, the twins' currents go to a dump node and ntch and ap carry nothing,
so the three filter outputs do not move with aen. The supply current is
about 875 uA with aen low and 1025 uA with aen high (typical, Q = 1, rows
idd and idd_aen under Results).

pelif_filter4 cascades two such sections, A's bp into B's in, for a
fourth-order band-pass at bpb. Each section keeps its own reference, trim
code, Q select, test enable and osc output, and is trimmed from its own
outputs (hpa/lpa and hpb/lpb). Its pins and figures are in the datasheet.

| Pin | Direction | Description |
|---|---|---|
| in | input | mixer output current, biased at vdd/2 |
| lp, bp, hp | output | filter currents into a load at mid-supply |
| ntch, ap | output | notch and all-pass currents, zero with aen low |
| qsel | 3.3 V static | low for Q = 1, high for Q = 2 |
| trim3 .. trim0 | 3.3 V static | trim code of C1 and C2 |
| ten | 3.3 V static | test mode, forces Q = 1 |
| aen | 3.3 V static | high turns ntch and ap on, pulled low inside |
| osc | output, vddd | test-mode oscillation, squared |
| iref | input | 10 uA reference |
| vdd, vss, vddd | supply | 3.0 to 3.6 V analog, 1.08 to 1.32 V logic |

```
 in ──► n_in ─┬─ y DOCCIII x ── R2 ── vag      zc ──► n1 (2.0 kOhm lead, then C1 to vss)
              │                                bp ──► BP out
              │                                y  ◄── draws IBP from n_in
              │                                zt ──► test path ──► n_in (ten high)
              ├─ three quarters of C2 to vss
              └─ y DOCCII2 x ── one quarter of C2  zf ◄── draws IHP/4    zo ──► HP out (gain 4)
       n1 ───── y DOCCII1 x ── R1 ── vag           zf ◄── draws ILP      zo ──► LP out
```

With V the voltage of n_in against vag, the node equation is
Iin = IBP + ILP + IHP, so n_in behaves as a parallel resonator of R2, an
inductor R1·R2·C1 and C2, and

    ILP/Iin = 1/(s²R1R2C1C2 + sR1C1 + 1),  IBP = sR1C1·ILP,  IHP = s²R1R2C1C2·ILP

with w0 = 1/sqrt(R1R2C1C2) and Q = sqrt(R2C2/(R1C1)).

## Results

Figures from `signoff run signoff/pelif.toml`, run by `.ci/run` in a clean clone of commit 7af5ba9 on 2026-12-25, which ended in 29.0 minutes on 8 cores (28 min 59 s). The filter ends in SIGNOFF PASS, and so do the drawn DOCCIII and DOCCII1. The drawn DOCCII2 ends in SIGNOFF OPEN on its own row, which signoff/pending lists with three recorded attempts beside the parts of the plan not built yet (the other blocks drawn, the supply-ripple row, a defined level for the bank's switched segments): DOCCII2's zo over four times its x current reads -0.122 dB at fast against 0.1 dB. Only SIGNOFF PASS is signed off. The three conveyors are simulated from their extracted layouts (capacitance only, with the junction of each follower's well on x computed from the drawn well), and the other blocks from their schematics with junction areas and estimated wire loads; signoff labels such rows "on the schematic". The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -20 C, wcs passives) and fast (ff, 3.6 V, 85 C, bcs passives), and Where names the corner of the worst value. The planted faults (C2 wired like C1, one finger too many in DOCCII1's LP copy, DOCCII2's za copy with three units of four, DOCCII1's za copy without its lag, the last three drawn into the layouts, a counter over 15 periods, and port labels on the wrong track of the conveyors' layouts) were each caught. The rows after the DOCCIII's area are the project's own. The commits after 7af5ba9 change only the documents, a comment in the Makefile, the header comment of the counter's RTL, the line numbers of the counter fault's patch, and the plots drawn from this run. A trial in between ran the cascade's trim codes in four decks side by side (commit bdfcd4e): its tables were the same, but the spec group took 1585 s instead of 1239 s, because the extra runs slowed the test-mode benches, which are the longest, so it was taken back. The CI run of 7f7e97a, with the same benches as 7af5ba9, ended with the same verdicts in 31.3 minutes, and that of d55f891 in 33.4 minutes, both over the 30-minute aim, so the CI time stays on signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LP, BP and HP against the ideal biquad of the measured f0 and Q, typical | at most 0.5 | 0.065395 | dB | tt | 0.065395 | 0.065395 | met on the schematic |
| LP, BP and HP against the ideal biquad of the measured f0 and Q | at most 1 | 0.32148 | dB | fast | 0.065395 | 0.32148 | met on the schematic |
| Band-pass f0 at Q = 1, trim code chosen at 27 C for each process corner and then held | at least 1920000, at most 2080000 | 2.0321e+06 | Hz | slow | 2.0008e+06 | 2.0321e+06 | met on the schematic |
| Q at setting 2 | at least 1.7, at most 2.3 | 2.1011 |  | slow | 2.0863 | 2.1011 | met on the schematic |
| Band-pass gain at f0 | at least -0.5, at most 0.5 | 0.11491 | dB | fast | -0.085377 | 0.11491 | met on the schematic |
| Low-pass output offset current, no offset trim, mismatch sigma | at most 500 | 251.66 | nA | tt, sigma of 40 samples | 251.66 | 251.66 | met on the schematic |
| THD at the low-pass output, 10 uA peak at 200 kHz | at most -40 | -52.79 | dB | fast | -57.07 | -52.79 | met on the schematic |
| Test-mode frequency against the same corner's AC f0 | at most 5 | 2.0004 | % | fast | 0.47369 | 2.0004 | met on the schematic |
| Test-mode oscillation at 90% amplitude after enable | at most 50 | 0.17591 | us | slow | 0 | 0.17591 | met on the schematic |
| Supply current at Q = 1 with the test path off | at most 900 | 874.66 | uA | tt | 874.66 | 874.66 | met on the schematic |
| Phase margin of every feedback amplifier with its real load | at least 45 | 73.645 | deg | fast | 73.645 | 91.878 | met on the schematic |
| Settling of the operating point after a supply ramp | at most 20 | 0.745 | us | slow | 0.675 | 0.745 | met on the schematic |
| Model f0 against the transistors | at most 3 | 0.65231 | % | slow | 0.52418 | 0.65231 | met on the schematic |
| Counter self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Counter outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Counter setup slack, slow and fast | at least 0 | 14.95 | ns | tt | 14.95 | 14.95 | met |
| Counter hold slack, slow and fast | at least 0 | 0.1074 | ns | tt | 0.1074 | 0.1074 | met |
| Counter routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Q at setting 2 within 10% | at least 1.8, at most 2.2 | 2.1011 |  | slow | 2.0863 | 2.1011 | met on the schematic (stretch) |
| THD at the low-pass output, stretch | at most -46 | -52.79 | dB | fast | -57.07 | -52.79 | met on the schematic (stretch) |
| Area of the drawn DOCCIII core | no limit | 59966 | um2 | the bounding box of pelif_docciii | 59966 | 59966 | measured (stretch) |
| Phase margin of the loop that DOCCII2's Z- copy closes through its own y input | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| Low-pass output offset current without mismatch, at every corner | at least -500, at most 500 | -51.961 | nA | fast | -51.961 | -0.47183 | met on the schematic |
| Gain of every conveyor copy at 2 MHz against its design ratio, as the model fits it | at most 2 | 1.0423 | % | fast | 0.08551 | 1.0423 | met on the schematic |
| All-pass phase of the model against the transistors at a quarter, one and four times the trimmed f0, Q = 1, aen high | at least -5, at most 5 | -1.1433 | deg | slow | -1.1433 | 0.65945 | met on the schematic |
| Centre of bpb in a cascade of two model sections against the transistors' cascade, Q = 2, both at the filter's trimmed code | at least -3, at most 3 | 0.16794 | % | slow | 0.108 | 0.16794 | met on the schematic |
| Phase margin of the test path's receiver and comparator follower loops with ten high | at least 45 | 46.914 | deg | fast | 46.914 | 58.247 | met |
| Test-path gain from zt to inj at 2 MHz in every one of 40 mismatch samples, above the least gain that keeps the oscillation | at least 1.08 | 1.1014 |  | tt sample 11 | 1.1014 | 1.258 | met on the schematic |
| Supply current at Q = 1, test path off, aen low | at most 880 | 874.66 | uA | tt | 874.66 | 874.66 | met on the schematic |
| Test-mode frequency against the same corner's AC f0, held well inside the specification's limit | at most 3 | 2.0004 | % | fast | 0.47369 | 2.0004 | met on the schematic |
| Peak gain of the loop that DOCCII2's Z- copy closes through its own y input, at least 6 dB under unity | at most -6 | -7.0231 | dB | slow | -9.8594 | -7.0231 | met on the schematic |
| \|LP\|/\|HP\| - 1 at the trimmed f0, Q = 1 | at least -1.5, at most 1.5 | 1.4607 | % | slow | -1.4574 | 1.4607 | met on the schematic |
| Phase of LP against -HP at the trimmed f0, Q = 1 | at least -0.8, at most 0.8 | -0.5283 | deg | slow | -0.5283 | 0.0094214 | met on the schematic |
| Notch output at its minimum against its own pass band at f0/10, Q = 1, aen high | at least 30 | 43.82 | dB | fast | 43.82 | 46.142 | met on the schematic |
| All-pass output magnitude from f0/10 to 10 f0, Q = 1, aen high | at least -0.5, at most 0.5 | -0.28677 | dB | slow | -0.28677 | 0.12892 | met on the schematic |
| All-pass output magnitude from f0/10 to 10 f0, Q setting 2, aen high | at least -0.5, at most 0.5 | -0.47303 | dB | tt | -0.47303 | -0.30683 | met on the schematic |
| All-pass phase lag at the trimmed f0 against its phase at 1 kHz, Q = 1, aen high | at least 175, at most 185 | 184.24 | deg | fast | 182.18 | 184.24 | met on the schematic |
| Trimmed f0 with aen high against aen low, ap open, Q = 1 | at least -0.5, at most 0.5 | -0.0080553 | % | slow | -0.0080553 | -0.0059885 | met on the schematic |
| Q at setting 2 with aen high against aen low, ap open | at least -1, at most 1 | -0.0054869 | % | fast | -0.0054869 | 4.9465e-05 | met on the schematic |
| Band-pass gain at f0 with aen high against aen low, ap open, Q = 1 | at least -0.1, at most 0.1 | -0.00059225 | dB | slow | -0.00059225 | -0.00041968 | met on the schematic |
| THD at the notch output, 10 uA peak at 200 kHz, Q = 1, aen high | at most -40 | -54.79 | dB | fast | -55.94 | -54.79 | met on the schematic |
| Supply current at Q = 1 with the test path off and aen high | at most 1050 | 1025 | uA | tt | 1025 | 1025 | met on the schematic |
| Centre of bpb, both sections trimmed at 27 C and held, Q = 2 in both | at least 1920000, at most 2080000 | 2.0583e+06 | Hz | slow | 2.0051e+06 | 2.0583e+06 | met on the schematic |
| Gain of bpb at its centre, Q = 2 in both sections | at least -1, at most 1 | 0.37454 | dB | fast | 0.07726 | 0.37454 | met on the schematic |
| bpb against the product of the sections' ideal band-pass biquads of their measured f0 and Q, at a quarter, one and four times its centre, Q = 2 | at most 1 | 0.48146 | dB | slow | 0.12632 | 0.48146 | met on the schematic |
| THD at bpb, 10 uA peak at the centre of bpb, Q = 1 in both sections | at most -40 | -43.871 | dB | fast | -53.465 | -43.871 | met on the schematic |
| Test-mode frequency of each section with the other idle, against its own AC f0 | at least -5, at most 5 | 0.56409 | % | tt | 0.082845 | 0.56409 | met on the schematic |
| Supply current of the cascade at Q = 1, test paths off, aen low | at most 1800 | 1749.3 | uA | tt | 1749.3 | 1749.3 | met on the schematic |

The drawn conveyors, each judged by its own configuration in the same CI run on its extracted netlist (capacitance only), with the kit's DRC clean and an LVS match:

| Block | Row | Limit | Worst | Where | Status | Area | Wiring |
|---|---|---|---|---|---|---|---|
| DOCCIII | bp copy over the in-phase part of its y current at 2 MHz, R2 of 20 and 40 kOhm | within 0.5 dB | -0.044 dB | slow | met | 59,966 um2 | 1610 fF |
| DOCCII1 | zo over the x current at 2 MHz, R1 of 20 and 10 kOhm | within 0.1 dB | -0.065 dB | fast | met | 39,956 um2 | 1369 fF |
| DOCCII2 | zo over four times the x current at 2 MHz, x on its part of C2 | within 0.1 dB | -0.122 dB | fast | open | 49,636 um2 | 1659 fF |

x1, x2 and x3 carry 37.2, 72.3 and 37.0 fF of extracted wiring and follower well at 1.65 V, against the schematic's 30, 80 and 30 fF (+-10 fF), runs/x1_node.txt, x2_node.txt and x3_node.txt.

The cascade pelif_filter4 meets its six rows at every corner that each names: its bpb centre reads 2.005 to 2.058 MHz at Q = 2, its gain +0.08 to +0.37 dB, its shape within 0.48 dB of the ideal product, its THD -43.9 dB at worst, each section's test mode within 0.56% of its own f0, and it draws 1749 uA.

The datasheet (doc/datasheet.rst) has the figures at every corner, the cascade, the counter, the model, noise and full scale. The crossings that CI leaves out are recorded in runs/crossings.md, made with DOCCII1 and DOCCII2 as schematics (commit 67b79e4) and not remade since they were drawn. There every locked row is met, and some of the project's own rows on the notch and all-pass outputs lie outside their limits: LP against -HP reads -1.72 deg at ss_3v0_hot, +0.91 deg at ff_3v6_cold and -1.25 deg at ff_wcs (limit 0.8), |LP|/|HP| reads +1.79% at ss_3v6_cold (limit 1.5), and the all-pass at Q = 2 is off by +0.98, +0.74, -0.72, -0.57 and -0.55 dB at ss_3v0_hot, ff_wcs, ff_3v6_cold, ss_3v6_cold and ss_bcs (limit 0.5). The notch stays at 31.4 dB or deeper.

## Set-up

    bash .ci/run            # checks the tools, installs what is missing, runs make test
    make typ                # AC, THD and offset of the whole filter at the typical corner

Either command works as the first one on a fresh machine: make builds its own
venv of the Python packages that the project imports (numpy, pytest, klayout,
and matplotlib for the plots) under build/venv and puts it on the path of
every recipe, so an empty HOME is enough.

The project needs `signoff`, the project's sign-off command, installed on
every machine (`signoff help`). The last line of `signoff run` is the verdict,
and only SIGNOFF PASS is signed off. It also needs ngspice with OSDI and
XSPICE (d_cosim with Icarus), OpenVAF, Icarus Verilog, OpenROAD with the
OpenROAD flow scripts in `FLOW_HOME`, Yosys, KLayout's Python (`PYTHON_EXE`)
and the IHP SG13G2 kit under `PDK_ROOT`. The test command is `make test`,
which runs the Python tests, our own layout rules and `signoff run` on every
configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit per block and the top levels pelif_filter and pelif_filter4; the three conveyors are typed out by circuit/pelif_conveyor.py and the test path by circuit/pelif_testpath.py, the rest is hand-written |
| layout/ | the conveyors' drawing code (conveyor.py) and each conveyor's tables of rows (pelif_docciii.py, pelif_doccii.py, pelif_doccii2.py), our own LU.b and wide-metal spacing checks, the well junction on x and the layout plot |
| rtl/ | the test-mode counter in SystemVerilog and its d_cosim wrapper |
| flow/ | the counter's configuration and scripts for the stock OpenROAD flow |
| model/ | the Verilog-A model of the biquad |
| benches/ | ngspice decks of the locked rows; benches/design holds the design benches and the crossings configuration |
| pelif/ | the measurement code and the command benches (trim search, AC, outputs, balance, test mode, cascade, model, counter) |
| tests/ | pytest tests; tests/cases holds their inputs, tests/logic the counter's Icarus testbench, tests/faults the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the list of open items (signoff/pending) |
| runs/ | recorded results of the design benches, the model records, the crossings and the attempts |
| doc/ | datasheet, design review and design notes |

## Make targets

| Target | What it runs |
|---|---|
| `make test` | pytest, our own layout rules on the drawn conveyors, then `signoff run` on every configuration in signoff/ |
| `make core` | the three conveyor layouts, each one's configuration (DRC, LVS, extraction, its own row), our own layout rules, the x-node records, and the filter's trim, ac, ac_q2 and testmode benches on the extracted conveyors at every corner |
| `make typ` | ac, thd and offset at the typical corner |
| `make corners` | every row at every corner, with the 40-sample mismatch run |
| `make model` | the model bench at typical, then the records through the model (THD against amplitude, f0 against code and temperature, LP step) |
| `make testmode` | the test-mode oscillation read by the counter at typical, the counter's Icarus bench, its d_cosim deck alone and its OpenROAD flow |
| `make testmode_start` | test mode from a small start at slow and fast |
| `make -j3 crossings` | each block's shortest bench at the six crossings, into runs/crossings.md |
| `make conveyor`, `make vag`, `make rq`, `make testpath`, `make noise`, `make fullscale` | design benches, recorded in runs/ |
| `make noise_before` | the noise bench on the first whole circuit (commit 1541011), recorded in runs/ for comparison |
| `make balance`, `make aen_toggle`, `make thd_outputs` | the LP, HP and za balance at f0 at both Q settings and three corners, aen toggled under a 10 uA input at 200 kHz, THD at ntch and ap against amplitude at slow, recorded in runs/ |
| `make testmode_mismatch` | the test mode at fast with 12 fixed-seed mismatch samples, recorded in runs/ |
| `make x_nodes` | the extracted wiring and the follower's well junction on x1, x2 and x3 of the drawn conveyors, against the schematic's estimates, recorded in runs/ |
| `make plots` | the datasheet's plots from the last signoff run of the filter and the records in runs/, and the pictures of the drawn conveyors |

The layout script and our own rule checks run with the Python that carries
the klayout module (`PYTHON_EXE`, or python3 of the venv).

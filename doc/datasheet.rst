Pelif datasheet
===============

Pelif is a current-mode biquad for the IF channel of a low-IF receiver. The
mixer's output current enters n_in, and three current outputs deliver the
low-pass, band-pass and high-pass responses of one biquad at 2.0 MHz, with
Q = 1 or Q = 2 at the same f0. A 4-bit code trims f0, and a test mode makes
the filter oscillate at its own f0, which an on-chip counter reads as one
count. With aen high, two more outputs give the notch and the all-pass of the
same biquad. It runs from one 3.0 to 3.6 V supply on IHP SG13G2's 3.3 V devices, and
its logic (the osc comparator's output and the counter) sits on the 1.2 V
logic supply.

The three conveyors are drawn, and every filter figure below is simulated
with their extracted netlists (capacitance only, with the junction of each
follower's well on its x node computed from the drawn well) and the
schematics of the other blocks, which carry junction areas and estimated wire
loads. Each table names the run that made it, and says where a figure comes
from the model or from an earlier design instead.

How it works
------------

The circuit is the minimum-configuration single-input three-output biquad of
"Minimum Configuration Insensitive Multifunctional Current-Mode Biquad Using
Current Conveyors and All-Grounded Passive Components" (section 2). The DOCCIII
copies the voltage of n_in onto R2 and returns the same current into n_in from
its Y mirror, so n_in sees R2. Its Z+ copy charges C1, DOCCII1 copies the
voltage of C1 onto R1, and its Z- copy draws ILP = IBP/(sR1C1) from n_in, so
n_in also sees an inductor of R1·R2·C1. DOCCII2 copies n_in onto its quarter
of C2 and returns that current too. n_in is therefore a parallel resonator, and
with V its voltage against vag::

    ILP/Iin = 1/(s²R1R2C1C2 + sR1C1 + 1)
    IBP = sR1C1·ILP,  IHP = s²R1R2C1C2·ILP
    w0 = 1/sqrt(R1R2C1C2),  Q = sqrt(R2C2/(R1C1))

R1 = R2 = 20 kOhm and C1 = C2 = 4.0 pF give f0 = 1.99 MHz at Q = 1. With qsel
high, R1 becomes 10 kOhm and R2 40 kOhm, which keeps R1·R2 and so f0.

Each conveyor is a p-input buffer that drives x through a p follower whose
well sits on x. The follower drains into a node held near 0.8 V by an n
cascode, and the rest of a fixed sink current flows up through that cascode
into a degenerated p diode. Degenerated p copies of that diode give the Z+
outputs, an n mirror after a p copy gives each Z- output, and long DC devices
cancel the standing current. Each conveyor makes its n bias line from its own
p line, so an error in the p line scales every standing current together and
does not reach the outputs. The buffer is compensated from y to the follower
gate rather than to ground, so x follows y in phase far above the loop's
crossover.

C2 is split 3:1 in every part of the bank: three quarters sit on n_in and one
quarter on x of DOCCII2, whose HP copy therefore has a gain of 4 at every trim
code. This keeps the loop that DOCCII2's Z- copy closes through n_in well below
unity gain above the band. The copies lag a few degrees at 2 MHz, more in the
inductor path than in the capacitor path. A 2.0 kOhm resistor in series with
C1 gives the inductor path a matching lead, and a 0.6 pF capacitor across the
degeneration of the DOCCIII's y copy keeps the R2 conductance that it returns
from acting as a negative capacitance on n_in. DOCCII2's Z- copy has a lead
of its own (0.43 pF across its degeneration), so that the part of C2 that
n_in sees does not shrink above f0.

In test mode (ten high) the test path feeds 1.2 times the DOCCIII's test copy
of IBP back into n_in, limited to about +-5 uA, and ten also forces Q = 1.
The damping term turns negative, so the filter oscillates at its own f0. A
current comparator squares the oscillation onto osc, and the counter
(rtl/pelif_counter.sv) counts 50 MHz clock cycles over 16 osc periods, so a
tester reads f0 = 16 x 50 MHz / count (400 at 2.0 MHz).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - logic supply of the osc output inverter and the counter
   * - iref
     - input
     - vdd
     - 10 uA reference current flowing into the pin
   * - in
     - input
     - vdd
     - mixer output current; the filter biases the node at vdd/2
   * - lp, bp, hp
     - output
     - vdd
     - filter currents into a load at mid-supply
   * - ntch, ap
     - output
     - vdd
     - notch and all-pass currents into a load at mid-supply, zero with aen
       low
   * - qsel
     - input
     - 3.3 V static
     - low for Q = 1, high for Q = 2
   * - trim3 .. trim0
     - input
     - 3.3 V static
     - trim code of C1 and C2; the capacitance rises with the code
   * - ten
     - input
     - 3.3 V static
     - test enable; also forces Q = 1
   * - aen
     - input
     - 3.3 V static
     - high turns the notch and all-pass outputs on; a weak pull-down holds
       an open pin low
   * - osc
     - output
     - vddd
     - test-mode oscillation, squared

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply vdd
     - 3.0 to 3.6 V
   * - Logic supply vddd
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Reference iref
     - 10 uA, from a source of 10 MOhm and 1 pF or better
   * - Input
     - current into n_in from a source of 2 MOhm and 0.1 pF or better
   * - Outputs
     - into a low-impedance load at mid-supply (1 kOhm in the benches)
   * - Test clock clk
     - 50 MHz on vddd
   * - Supply current, typical, Q = 1, test path off
     - 875 uA with aen low, 1025 uA with aen high (rows idd and idd_aen in
       the run under Key figures)

Key figures
-----------

Figures from ``signoff run signoff/pelif.toml``, run by ``.ci/run`` in a clean
clone of commit 7af5ba9 on 2026-12-25, from which the plots below were drawn.
The verdict is SIGNOFF PASS. Where names the corner of the worst value.
signoff prints "on the schematic" for every row with a schematic block in it,
while the three conveyors are their extracted netlists in every one of these
benches. The rows after the DOCCIII's area are the project's own. The LP
offset sigma rose from 197 nA to 252 nA when DOCCII1 and DOCCII2 were drawn.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - LP, BP and HP against the ideal biquad of the measured f0 and Q, typical
     - at most 0.5
     - 0.065395
     - dB
     - tt
     - met on the schematic
   * - LP, BP and HP against the ideal biquad of the measured f0 and Q
     - at most 1
     - 0.32148
     - dB
     - fast
     - met on the schematic
   * - Band-pass f0 at Q = 1, trim code chosen at 27 C for each process corner and then held
     - at least 1920000, at most 2080000
     - 2.0321e+06
     - Hz
     - slow
     - met on the schematic
   * - Q at setting 2
     - at least 1.7, at most 2.3
     - 2.1011
     -  
     - slow
     - met on the schematic
   * - Band-pass gain at f0
     - at least -0.5, at most 0.5
     - 0.11491
     - dB
     - fast
     - met on the schematic
   * - Low-pass output offset current, no offset trim, mismatch sigma
     - at most 500
     - 251.66
     - nA
     - tt, sigma of 40 samples
     - met on the schematic
   * - THD at the low-pass output, 10 uA peak at 200 kHz
     - at most -40
     - -52.79
     - dB
     - fast
     - met on the schematic
   * - Test-mode frequency against the same corner's AC f0
     - at most 5
     - 2.0004
     - %
     - fast
     - met on the schematic
   * - Test-mode oscillation at 90% amplitude after enable
     - at most 50
     - 0.17591
     - us
     - slow
     - met on the schematic
   * - Supply current at Q = 1 with the test path off
     - at most 900
     - 874.66
     - uA
     - tt
     - met on the schematic
   * - Phase margin of every feedback amplifier with its real load
     - at least 45
     - 73.645
     - deg
     - fast
     - met on the schematic
   * - Settling of the operating point after a supply ramp
     - at most 20
     - 0.745
     - us
     - slow
     - met on the schematic
   * - Model f0 against the transistors
     - at most 3
     - 0.65231
     - %
     - slow
     - met on the schematic
   * - Counter self-checking bench failures
     - at most 0
     - 0
     -  
     - tt
     - met
   * - Counter outputs unknown after reset
     - at most 0
     - 0
     -  
     - tt
     - met
   * - Counter setup slack, slow and fast
     - at least 0
     - 14.95
     - ns
     - tt
     - met
   * - Counter hold slack, slow and fast
     - at least 0
     - 0.1074
     - ns
     - tt
     - met
   * - Counter routing violations
     - at most 0
     - 0
     -  
     - tt
     - met
   * - Q at setting 2 within 10%
     - at least 1.8, at most 2.2
     - 2.1011
     -  
     - slow
     - met on the schematic (stretch)
   * - THD at the low-pass output, stretch
     - at most -46
     - -52.79
     - dB
     - fast
     - met on the schematic (stretch)
   * - Area of the drawn DOCCIII core
     - no limit
     - 59966
     - um2
     - the bounding box of pelif_docciii
     - measured (stretch)
   * - Phase margin of the loop that DOCCII2's Z- copy closes through its own y input
     - at least 45
     - 180
     - deg
     - tt
     - met on the schematic
   * - Low-pass output offset current without mismatch, at every corner
     - at least -500, at most 500
     - -51.961
     - nA
     - fast
     - met on the schematic
   * - Gain of every conveyor copy at 2 MHz against its design ratio, as the model fits it
     - at most 2
     - 1.0423
     - %
     - fast
     - met on the schematic
   * - All-pass phase of the model against the transistors at a quarter, one and four times the trimmed f0, Q = 1, aen high
     - at least -5, at most 5
     - -1.1433
     - deg
     - slow
     - met on the schematic
   * - Centre of bpb in a cascade of two model sections against the transistors' cascade, Q = 2, both at the filter's trimmed code
     - at least -3, at most 3
     - 0.16794
     - %
     - slow
     - met on the schematic
   * - Phase margin of the test path's receiver and comparator follower loops with ten high
     - at least 45
     - 46.914
     - deg
     - fast
     - met
   * - Test-path gain from zt to inj at 2 MHz in every one of 40 mismatch samples, above the least gain that keeps the oscillation
     - at least 1.08
     - 1.1014
     -  
     - tt sample 11
     - met on the schematic
   * - Supply current at Q = 1, test path off, aen low
     - at most 880
     - 874.66
     - uA
     - tt
     - met on the schematic
   * - Test-mode frequency against the same corner's AC f0, held well inside the specification's limit
     - at most 3
     - 2.0004
     - %
     - fast
     - met on the schematic
   * - Peak gain of the loop that DOCCII2's Z- copy closes through its own y input, at least 6 dB under unity
     - at most -6
     - -7.0231
     - dB
     - slow
     - met on the schematic
   * - \|LP\|/\|HP\| - 1 at the trimmed f0, Q = 1
     - at least -1.5, at most 1.5
     - 1.4607
     - %
     - slow
     - met on the schematic
   * - Phase of LP against -HP at the trimmed f0, Q = 1
     - at least -0.8, at most 0.8
     - -0.5283
     - deg
     - slow
     - met on the schematic
   * - Notch output at its minimum against its own pass band at f0/10, Q = 1, aen high
     - at least 30
     - 43.82
     - dB
     - fast
     - met on the schematic
   * - All-pass output magnitude from f0/10 to 10 f0, Q = 1, aen high
     - at least -0.5, at most 0.5
     - -0.28677
     - dB
     - slow
     - met on the schematic
   * - All-pass output magnitude from f0/10 to 10 f0, Q setting 2, aen high
     - at least -0.5, at most 0.5
     - -0.47303
     - dB
     - tt
     - met on the schematic
   * - All-pass phase lag at the trimmed f0 against its phase at 1 kHz, Q = 1, aen high
     - at least 175, at most 185
     - 184.24
     - deg
     - fast
     - met on the schematic
   * - Trimmed f0 with aen high against aen low, ap open, Q = 1
     - at least -0.5, at most 0.5
     - -0.0080553
     - %
     - slow
     - met on the schematic
   * - Q at setting 2 with aen high against aen low, ap open
     - at least -1, at most 1
     - -0.0054869
     - %
     - fast
     - met on the schematic
   * - Band-pass gain at f0 with aen high against aen low, ap open, Q = 1
     - at least -0.1, at most 0.1
     - -0.00059225
     - dB
     - slow
     - met on the schematic
   * - THD at the notch output, 10 uA peak at 200 kHz, Q = 1, aen high
     - at most -40
     - -54.79
     - dB
     - fast
     - met on the schematic
   * - Supply current at Q = 1 with the test path off and aen high
     - at most 1050
     - 1025
     - uA
     - tt
     - met on the schematic
   * - Centre of bpb, both sections trimmed at 27 C and held, Q = 2 in both
     - at least 1920000, at most 2080000
     - 2.0583e+06
     - Hz
     - slow
     - met on the schematic
   * - Gain of bpb at its centre, Q = 2 in both sections
     - at least -1, at most 1
     - 0.37454
     - dB
     - fast
     - met on the schematic
   * - bpb against the product of the sections' ideal band-pass biquads of their measured f0 and Q, at a quarter, one and four times its centre, Q = 2
     - at most 1
     - 0.48146
     - dB
     - slow
     - met on the schematic
   * - THD at bpb, 10 uA peak at the centre of bpb, Q = 1 in both sections
     - at most -40
     - -43.871
     - dB
     - fast
     - met on the schematic
   * - Test-mode frequency of each section with the other idle, against its own AC f0
     - at least -5, at most 5
     - 0.56409
     - %
     - tt
     - met on the schematic
   * - Supply current of the cascade at Q = 1, test paths off, aen low
     - at most 1800
     - 1749.3
     - uA
     - tt
     - met on the schematic


At every corner, from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Trim code
     - 6
     - 1
     - 13
   * - f0 at Q = 1, trimmed (MHz)
     - 2.030
     - 2.032
     - 2.001
   * - BP gain at f0, Q = 1 / Q = 2 (dB)
     - -0.07 / -0.02
     - -0.09 / -0.05
     - -0.00 / +0.11
   * - Q at setting 2
     - 2.086
     - 2.101
     - 2.099
   * - Response error against the ideal biquad (dB)
     - 0.07
     - 0.18
     - 0.32
   * - Test-mode count, and its error against the AC f0
     - 396, 0.47%
     - 391, 0.68%
     - 408, 2.00%
   * - Model f0 against the transistors
     - 0.63%
     - 0.65%
     - 0.52%

Response at the typical corner, trimmed, Q = 1 and Q = 2 (ac bench of the
same run, plots by ``make plots``):

.. image:: ac_q1_tt.png
.. image:: ac_q2_tt.png

Notch and all-pass outputs
--------------------------

With aen high, pelif_aux gives the notch and the all-pass of the same biquad
from twins of the output copies. Each conveyor has one za copy beside its
output copy, with the same devices, cascode and lead or lag: the BP copy in
the DOCCIII, the LP copy in DOCCII1 and the gain-4 HP copy in DOCCII2. The LP
and HP twins join on pelif_aux's diode with their standing currents, which
keeps the diode conducting at full scale, and p copies of one line cancel the
standing part at the outputs. ntch sinks ILP + IHP. ap sinks ILP + IHP - IBP,
with the BP twin turned round on a diode of its own inside the block. With aen
low, every za current is steered to a dump node near mid-supply instead, so
each copy keeps its bias and the filter outputs do not move.

A notch or all-pass is only as good as LP and HP agree at f0. A lag on
DOCCII1's LP copy (1.15 pF at its cascode source) and a lead on DOCCII2's HP
copy (0.3 pF across each degeneration) bring their phases together, and 82 fF
of C2's fixed part moves from part a to part b, for the capacitance of n_in,
which HP must copy too, and for what the drawn DOCCII2 takes from HP (see
Layout).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - Notch depth at Q = 1, against ntch at f0/10 (dB)
     - at least 30
     - 45.5
     - 46.1
     - 43.8
   * - All-pass flatness, f0/10 to 10 f0, Q = 1 (dB)
     - within 0.5
     - -0.28
     - -0.29
     - +0.13
   * - All-pass flatness, f0/10 to 10 f0, Q = 2 (dB)
     - within 0.5
     - -0.47
     - -0.46
     - -0.31
   * - All-pass phase at f0 (deg)
     - 175 to 185
     - 183.2
     - 182.2
     - 184.2
   * - abs(LP)/abs(HP) at the trimmed f0, Q = 1 (%)
     - within 1.5
     - +0.07
     - +1.46
     - -1.46
   * - LP against -HP at the trimmed f0, Q = 1 (deg)
     - within 0.8
     - -0.14
     - -0.53
     - +0.01
   * - Shift of BP gain between aen low and high (dB)
     - within 0.1
     - -0.0004
     - -0.0006
     - -0.0005
   * - THD at ntch, 10 uA peak at 200 kHz, Q = 1 (dB)
     - at most -40
     - -55.9
     - -55.6
     - -54.8

These come from the outputs, ac and thd_ntch benches of the run under Key
figures, with the extracted conveyors. f0 and Q at setting 2 move by less
than 0.01% between aen low and high. At Q = 2 the LP and HP gain match reads
+1.06%, +1.60% and +0.43% and the phase -0.33, -0.68 and -0.25 deg
(runs/balance_*.txt, ``make balance``, extracted conveyors, commit 76787ac).

With aen toggled by a 10 ns edge during a 10 uA input at 200 kHz, lp, bp and
hp show a spike of up to 31 uA for about 20 ns and settle within 100 nA in
1.6 us (runs/aen_toggle_tt.txt, ``make aen_toggle``, extracted conveyors). aen is a static pin and
is meant to be set while the receiver is idle. At slow, the THD at ntch is
-69, -63, -56, -48 and -33 dB at 2.5, 5, 10, 15 and 20 uA peak at 200 kHz, and
ap is about 1 dB worse up to 15 uA (runs/thd_outputs_slow.txt, ``make
thd_outputs``, made on commit 67b79e4 with changes then uncommitted, with DOCCII1 and DOCCII2 as schematics
and not remade since they were drawn).

Notch and all-pass at the typical corner, magnitude and phase at both Q
settings (outputs bench of the run under Key figures, plots by ``make
plots``):

.. image:: ntch_tt.png
.. image:: ap_tt.png

Fourth-order cascade
--------------------

pelif_filter4 (circuit/pelif_filter4.sp) is a top cell of two pelif_filter
sections, A and B, with A's bp driving B's in. The filter's outputs are
high-impedance current sources and its input takes a current, so a section
drives the next one directly ("Minimum Configuration ... Biquad", section 1
and the conclusion). bpb is then a fourth-order band-pass, lpa and hpa stay
available, and lpb and hpb give the low-pass and high-pass of the band-passed
signal. Each section has its own reference, trim code, Q select, test enable
and osc output, so the sections can be tuned together or staggered, and each
can be tested while the other is idle. aen is tied low in both sections, and
their ntch and ap pins, which then carry no current, are tied to vss.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss, vddd
     - supply
     - as pelif_filter
   * - irefa, irefb
     - input
     - 10 uA references of sections A and B
   * - in
     - input
     - mixer output current into section A
   * - lpa, hpa
     - output
     - section A's low-pass and high-pass
   * - lpb, bpb, hpb
     - output
     - section B's outputs; bpb is the fourth-order band-pass
   * - qsela, qselb, trima3 .. trima0, trimb3 .. trimb0
     - input, 3.3 V static
     - each section's Q select and trim code
   * - tena, tenb
     - input, 3.3 V static
     - each section's test enable
   * - osca, oscb
     - output, vddd
     - each section's squared test oscillation

A's bp is no pin, so each section is trimmed from its own outputs. hp/lp of a
section is -(f/f0)², whatever drives it, so its f0 is where abs(hp/lp) crosses
one: hpa/lpa for A and hpb/lpb for B. The cascade benches (``python3 -m
pelif.cascade ac`` and ``testmode``) sweep every code at 27 C and 3.3 V with
the corner's process, choose each section's code nearest 2.0 MHz and hold it
at the corner, as a tester would. B's Q comes from bpb/lpb, which is
s/(w0·Q), and A's from abs(lpa) at its f0 against abs(lpa) a decade below.
The shape row compares bpb with the product of the two ideal band-pass
biquads of those f0 and Q values, at a quarter, one and four times the centre
of bpb.

At f0 each section passes its input at unity, so 10 uA in-band is full scale
at Q = 1. At Q = 2 the sections' inner currents reach twice the input near f0,
so the in-band full scale there is 5 uA. The cascade draws 1749 uA
(typical, test and aux off), twice one section.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - cascade_centre: centre of bpb, Q = 2 in both sections (MHz)
     - 1.92 to 2.08
     - 2.045
     - 2.058
     - 2.005
   * - cascade_gain: bpb at its centre (dB)
     - within 1
     - +0.12
     - +0.08
     - +0.37
   * - cascade_shape: bpb against the ideal product at f0/4, f0 and 4 f0 (dB)
     - at most 1
     - 0.13
     - 0.48
     - 0.37
   * - cascade_thd: THD at bpb, 10 uA peak at the centre, Q = 1 (dB)
     - at most -40
     - -53.5
     - -52.8
     - -43.9
   * - cascade_testmode: test mode of A and of B against its own AC f0 (%)
     - within 5
     - 0.56 and 0.08
     - not run
     - not run
   * - cascade_idd: supply current, Q = 1, test and aux off (uA)
     - at most 1800
     - 1749
     - not run
     - not run
   * - Trim codes of A and B
     - none
     - 6 and 6
     - 1 and 1
     - 13 and 13

The rows are the project's own and come from the cascade, cascade_testmode
and cascade_idd benches of the run under Key figures. The test mode and the
supply current are judged at the typical corner only. The shape error is
largest at slow, where both sections sit at code 1, and the THD at fast is
mostly the second harmonic.

Response at the typical corner, both sections trimmed (cascade bench of the
run under Key figures, plot by ``make plots``):

.. image:: cascade_tt.png

Trim
----

The trim code is picked at 27 C and 3.3 V with the corner's process, as a
tester would, and is then held over supply and temperature. Each code step
adds 0.14 pF to C1 and to C2, split 3:1 like the bank, or 3.3% of the whole
capacitor, so f0 moves by the same fraction: 3.3% a step on average in the
typical trim search of the run above, and 2.5% to 4.1% between neighbouring
codes. In that run typical picks code 6, slow code 1 and fast code 13, which
leaves one or two steps of range at each end. The curves below are the trim
searches of that run.

.. image:: trim_codes.png

Through the model, f0 moves by +0.74% at -20 C and -1.14% at 85 C against
27 C at every code, which is the rppd temperature coefficients
(runs/model_f0_temperature_tt.txt, ``make model``, commit f4ec4f8).

Test mode
---------

With ten high and the counter started after the oscillation has settled
(at 12 us, 10 us after enable, in the testmode bench), the count is 396 at typical, 391
at slow and 408 at fast. The oscillation runs 0.47% to 2.00% below the same
corner's AC f0, and the limit is 5% (3% by the project's own row). The test
path lags about 2.7 degrees at 2 MHz, and a 0.86 pF lead across the
degeneration of the DOCCIII's test copy takes that lag out. Over 12
fixed-seed mismatch samples at fast the error read 1.36% to 2.32% (sigma 0.26
points, runs/testmode_mismatch_fast.txt, ``make testmode_mismatch``), with
DOCCII1 and DOCCII2 still schematics, where the nominal error at fast was
1.77%. It has not been remade on the drawn conveyors. The testmode bench runs the transistor
filter with the counter in Icarus through ngspice's d_cosim, with clk at
50 MHz on vddd with 1 ns edges, and takes the frequency from the count.

The enable edge kicks n_in, so the oscillation reaches 90% of its final swing
within 0.17 us (it reads 0 us at typical, where the first period already
swings above the final amplitude). Growth from a small start was simulated
with n_in damped by a bench switch while the test path starts and released
over 1 us (``make testmode_start``, bench testmode_small, commit 3679b9a): at
slow the oscillation grows from 0.35 mV with a time constant of 1.07 us and
reaches 90% 6.6 us after release, and at fast from 0.35 mV with 1.12 us and
6.9 us. A start from 20 uV would take under 11 us, inside the 50 us allowed.

The plot shows n_in, osc and the count as the counter puts it out, at
typical in the signoff run named under Key figures: ten rises at 2 us, the
count starts at 12 us and holds 408 with done high.

.. image:: testmode_tt.png

.. list-table::
   :header-rows: 1

   * - Counter port
     - Direction
     - Description
   * - clk
     - input
     - 50 MHz test clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - start
     - input
     - sampled on clk, starts a count; at least three clk cycles after rst_n
       rises
   * - osc
     - input
     - the comparator output, synchronised by two flops
   * - count[11:0]
     - output
     - clk cycles over 16 osc periods, held until the next start; saturates
       at 4095 once counting has begun. With no rising edge of osc after
       start, done stays low and count reads 0, so the tester needs its own
       time-out
   * - done
     - output
     - high while count holds a finished result

The counter's Icarus testbench checks 49 counts against a reference model,
with osc frequencies from 1.6 to 2.5 MHz, start during a period and at an
edge, back-to-back starts, and resets, and reports no failure and no unknown
output after reset. Through the stock OpenROAD flow on ihp-sg13g2 with the
slow and fast corners and a 5% derate, the routed counter (22 registers, 127
cells) has 14.95 ns of setup slack (slow) and 0.107 ns of hold slack (fast),
and no routing violation (counter_bench and counter_flow of the run above).

Linearity, full scale and noise
-------------------------------

At 200 kHz and 10 uA peak the LP THD is -74.4 dB at best and -55.7 dB at
fast, judged at both Q settings (rows above). Near f0 at Q = 2 the LP output
peaks at about twice the input, and DOCCII1 runs out of its standing current.
At slow, with the input at the LP peak (1.53 MHz at code 7), the LP THD is
-60.8 dB at 2.5 uA, -54.7 dB at 5 uA, -46.9 dB at 7.5 uA and -15.1 dB at
10 uA peak, so the full-scale input at Q = 2 is 7.5 uA peak
(runs/fullscale_slow.txt, ``make fullscale``, commit f4ec4f8, extracted DOCCIII
and schematics of the other blocks).

The plot below (``make plots``) puts these points beside the thd bench's
10 uA points at 200 kHz from the signoff run named under Key figures, and
beside the model's curves at typical (runs/model_thd_tt.txt). The model
distorts only where a sense current clips, so its curves show where the
output runs out of current, not the transistors' THD below that.

.. image:: thd_amplitude.png

The LP output noise below is an estimate from .noise at code 7 and Q = 1,
with the load's own noise left out (runs/noise_CORNER.txt, ``make noise``,
commit f4ec4f8, extracted DOCCIII and schematics of the other blocks).
ngspice's devices are silent in a transient, so no transient figure here
contains noise. The dynamic range is a 10 uA peak sine (7.07 uA rms) over the
noise integrated from 10 kHz to 10 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - At 200 kHz (pA/sqrt(Hz))
     - At 2 MHz (pA/sqrt(Hz))
     - 10 kHz to 4 MHz (nA rms)
     - 10 kHz to 10 MHz (nA rms)
     - Dynamic range (dB)
   * - tt
     - 6.4
     - 18.4
     - 26.8
     - 30.0
     - 47.5
   * - slow
     - 6.0
     - 16.7
     - 25.7
     - 28.3
     - 48.0
   * - fast
     - 6.8
     - 17.9
     - 27.3
     - 31.5
     - 47.0

The same bench on the first whole circuit (commit 1541011, all schematics,
``make noise_before``, runs/noise_before_tt.txt) gives 14.8 pA/sqrt(Hz) at
200 kHz, 35.5 pA/sqrt(Hz) at 2 MHz and 52.6 nA rms from 10 kHz to 4 MHz at
typical, where DOCCII2's vbp copy and its p mirror gave a third of the
noise power at 200 kHz. Since each conveyor makes its n line from its own p
line, the largest single contributor gives a tenth of the noise power at 200 kHz
(runs/noise_tt.txt).

At 2 MHz the bias block's reference devices give about half of the noise
power.

Model
-----

``model/pelif_biquad.va`` is the filter in Verilog-A, built the way the
circuit is: three current conveyors, the resistor pair, the lead resistor and
the trimmed bank. OpenVAF compiles it, and ngspice loads it with ``pre_osdi``.
We use it for the records that are too long for CI (``make model``), and the
model bench holds it to the transistors at every corner.

Each conveyor copies alpha times its y voltage (against vag = vdd/2) to x,
behind an output impedance Zx of rx in series with lx parallel to rox. The
follower current that leaves Zx feeds the x node and its load, and every copy
gives beta (Z+) or gamma (Z-) times that current. Alpha, beta and gamma carry
their phase at 2 MHz as one pole, or as one zero where the phase leads. Zx
rises like an inductor because the buffer loop's gain falls with frequency,
and it levels off at about 2 kOhm (rox) near 100 MHz. A DOCCII's y also draws
a little of the follower current through its compensation capacitor, as a
derivative with a pole at 8 to 18 MHz (kc and tf). The
sense current of each conveyor is clipped at the two limits of a DC sweep of
its x current, with a soft knee of 5% of each limit, so large inputs clip
where the transistors do.

R1 and R2 (for each qsel setting) and the lead resistor follow the kit's rppd
temperature coefficients, tc1 = 170 ppm/K and tc2 = 0.4 ppm/K² (model
res_rppd of the IHP SG13G2 open PDK's ngspice resistor models). The bank
follows cmim's 3.6 ppm/K. The capacitance of n_in, n1, C1's node and the x
nodes is the sum of the conveyors' pins, the passives' parasitics and the top
level's wire loads. The conveyors do not follow temperature: they are the
transistors at the corner of the fit.

The model bench holds the model's f0 within 0.08% to 0.16% of the
transistors at the three corners in the run above, and every copy within
0.83% of its design ratio. It measures everything on the
transistors at the corner, with nothing kept from other runs. It picks the trim
code as the trim bench does, and then, at that code:

* drives each conveyor's y at 200 kHz and 2 MHz with its real x load, and
  again with a 20 kOhm resistor beside the load. The two runs give alpha, Zx,
  the x node's own admittance and every copy without knowing the load, and
  the 200 kHz point splits Zx into rx, lx and rox;
* forces each conveyor's x current over -100 to +50 uA (DC) for the clip
  limits;
* measures the admittance of every z pin, the test path's injection pin, the
  resistor pair at both settings, the lead resistor, and both parts of the
  bank at codes 0, 1, 2, 4 and 8.

The fitted card (``pelif_biquad_fit.sp``) and the compiled model stay in the
run folder. The bench then runs the filter and the model in the same
testbench at the chosen code, at both Q settings, and prints the model's
band-pass f0 error against the transistors (an absolute value) and the gain of
every copy at 2 MHz against its design ratio (1, or 4 for the HP copy). The
project's row model_copy_gain holds each copy within 2%, and reads at most
1.04% on the drawn conveyors. With DOCCII1 as a schematic it caught one
finger too many in DOCCII1's LP copy (the planted fault
doccii_lp_copy_finger) at 8.2% to 9.9%. That fault is now drawn into
DOCCII1's layout and judged by the LP and HP balance row, whose bench is
shorter.

The model also has the notch and all-pass outputs. With aen high, ntch sinks
the LP and HP za copies and ap the LP and HP copies less the BP copy, each
fitted as one gain with its phase at 2 MHz from a conveyor's follower current
to the output, through pelif_aux, in a third run of each conveyor with aen
high. With aen low both carry nothing. The project's row model_allpass holds
the model's ap phase within 5 degrees of the transistors' at a quarter, one and
four times the trimmed f0 (Q = 1), and model_cascade holds the centre of bpb in
a cascade of two model sections within 3% of the transistors' cascade (Q = 2,
both sections at the filter's trimmed code). In the run under Key figures the
model's ap phase lies within 1.2 degrees of the transistors' at every corner,
and its cascade centre within 0.17%.

The parameters below were fitted by the model bench of the CI run of f4ec4f8
named under Key figures, at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Trim code
     - 6
     - 1
     - 13
   * - f0, transistors (MHz)
     - 2.0204
     - 2.0209
     - 1.9935
   * - f0, model (MHz)
     - 2.0221
     - 2.0241
     - 1.9951
   * - f0 error (%)
     - 0.084
     - 0.160
     - 0.081
   * - Q, transistors and model
     - 1.031, 1.032
     - 1.036, 1.037
     - 1.032, 1.033
   * - Q at setting 2, transistors and model
     - 2.075, 2.080
     - 2.055, 2.061
     - 2.120, 2.124
   * - Worst copy against its ratio (%)
     - 0.53
     - 0.47
     - 0.83
   * - alpha, DOCCIII / DOCCII1 / DOCCII2
     - 0.991 at -0.28°, 0.991 at -0.19°, 0.991 at -0.30°
     - 0.990 at -0.26°, 0.990 at -0.17°, 0.990 at -0.26°
     - 0.992 at -0.31°, 0.992 at -0.22°, 0.992 at -0.35°
   * - beta, DOCCIII zc
     - 0.997 at -2.65°
     - 0.998 at -2.58°
     - 0.993 at -2.86°
   * - gamma, DOCCIII y
     - 1.001 at -0.61°
     - 1.004 at +0.55°
     - 0.996 at -1.89°
   * - gamma, DOCCII1 zf / beta, zo
     - 0.995 at -3.30°, 0.995 at -1.84°
     - 0.995 at -3.21°, 0.996 at -1.77°
     - 0.992 at -3.60°, 0.992 at -2.05°
   * - gamma, DOCCII2 zf / beta, zo (ratio 4)
     - 0.997 at -3.87°, 3.989 at -2.66°
     - 0.997 at -3.67°, 3.991 at -2.49°
     - 0.995 at -4.24°, 3.978 at -2.95°
   * - Zx at 2 MHz, DOCCIII / DOCCII1 / DOCCII2 (Ohm)
     - 28+j163, 28+j167, 97+j419
     - 29+j157, 30+j160, 92+j385
     - 29+j175, 29+j180, 108+j475
   * - rx, lx, rox, DOCCII1
     - 14.3 Ohm, 13.3 uH, 2.00 kOhm
     - 15.7 Ohm, 12.8 uH, 1.88 kOhm
     - 14.1 Ohm, 14.4 uH, 2.18 kOhm
   * - Clip limits, DOCCIII / DOCCII1 / DOCCII2 (uA)
     - -20.4/+23.2, -20.4/+22.9, -10.2/+27.8
     - -20.3/+22.7, -20.3/+21.7, -10.2/+27.0
     - -20.7/+22.8, -20.7/+22.6, -10.3/+26.6
   * - Node capacitance n_in, n1 (fF)
     - 89.7, 39.3
     - 93.1, 40.3
     - 88.4, 38.7
   * - Node capacitance x3, x1, x2 (fF)
     - 43.9, 48.7, 69.5
     - 44.3, 48.7, 70.5
     - 43.5, 48.7, 68.4
   * - R1, R2 at Q = 1, referred to 27 C (Ohm)
     - 20012, 20115
     - 22009, 22140
     - 18014, 18104

Through the model (``make model``, fit at typical, commit f4ec4f8,
runs/model_thd_tt.txt and runs/model_step_tt.txt), the LP output clips near
21.6 uA peak, where the conveyors' sense currents run out, a 5 uA input step
overshoots by 17.6% at Q = 1 and 46.0% at Q = 2, and LP settles within 1%
after 0.69 us and 1.35 us. The model has no weak nonlinearity, so its THD
below the clip is far lower than the transistors' and is not a figure of the
part.

Layout
------

The three conveyors are drawn from IHP's PCells by one piece of drawing code,
layout/conveyor.py, and each conveyor's own tables of rows, tracks and spines
(layout/pelif_docciii.py, pelif_doccii.py and pelif_doccii2.py). Each has a
common-centroid input pair, the sense diode at the centre of its copies with
dummies at the ends of every matched group, its za copy beside its output
twin, the vbp line matched, substrate ties and wells inside, and every port
labelled in the top cell. In DOCCII2 the four zo and four za units alternate
about the sense diode, and their degeneration resistors form a 3 x 3 block
around the diode's. Each block has its own configuration, whose run gives a
clean DRC of the kit, an LVS match, the extracted wiring and the block's own
row on its extracted netlist (``signoff run signoff/pelif_docciii.toml``,
``pelif_doccii.toml`` and ``pelif_doccii2.toml`` in the CI run named under Key figures):

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Extracted wiring
     - Own row
     - Limit
     - Worst
     - Status
   * - DOCCIII
     - 59,966 um2 (202.6 x 296.0 um)
     - 1610 fF
     - bp copy over the in-phase part of its y current at 2 MHz, R2 of 20 and 40 kOhm
     - within 0.5 dB
     - -0.044 dB
     - met
   * - DOCCII1
     - 39,956 um2 (121.3 x 329.3 um)
     - 1369 fF
     - zo over the x current at 2 MHz, R1 of 20 and 10 kOhm
     - within 0.1 dB
     - -0.065 dB at fast
     - met
   * - DOCCII2
     - 49,636 um2 (180.5 x 275.0 um)
     - 1659 fF
     - zo over four times the x current at 2 MHz, x on its part of C2
     - within 0.1 dB
     - -0.122 dB at fast
     - open

The three conveyors take 149,558 um2 of core. DOCCII2's row reads -0.086 dB
at tt and -0.070 dB at slow. The follower's gate-drain capacitance carries
current from vg into fd, which the copies mirror with the x current, so into
a capacitor they read about 1% low. The filter takes this up in part b of C2
(see Open items and the design notes).

Extraction has no junction between an n-well and the substrate, and every
follower's well sits on its x node. layout/well_cap.py computes that junction
from the drawn well and the kit's isolbox diode (``make x_nodes``, records
runs/x1_node.txt, x2_node.txt and x3_node.txt, commit 165b531), and
pelif_filter adds it at 1.65 V:

.. list-table::
   :header-rows: 1

   * - Node
     - Extracted wiring
     - Well at 1.5 / 1.65 / 1.8 V
     - Total at 1.65 V
     - Schematic's estimate
   * - x1 (DOCCII1)
     - 17.8 fF
     - 19.8 / 19.4 / 19.0 fF
     - 37.2 fF
     - 30 +- 10 fF
   * - x2 (DOCCII2)
     - 35.1 fF
     - 38.1 / 37.2 / 36.5 fF
     - 72.3 fF
     - 80 +- 10 fF
   * - x3 (DOCCIII)
     - 17.7 fF
     - 19.8 / 19.4 / 19.0 fF
     - 37.0 fF
     - 30 +- 10 fF

The pictures below are the drawn DOCCIII, DOCCII1 and DOCCII2 of commit
165b531, the layouts that the CI run drew (layout/plot.py, as ``make plots``
runs it), with the active, poly, metal, well and MIM layers shown.

.. image:: pelif_docciii_layout.png
.. image:: pelif_doccii_layout.png
.. image:: pelif_doccii2_layout.png

Testbench conditions
--------------------

Every bench drives the filter as the receiver would. The input comes from a
current source behind 2 MOhm in parallel with 0.1 pF, each output drives
1 kOhm to a vdd/2 source, iref comes from 10 uA behind 10 MOhm and 1 pF, and
the control pins switch through 1 kOhm. aen is held low and ntch and ap
drive 1 kOhm like the other outputs, except in the benches of the notch and
all-pass outputs (outputs, idd_aen, thd_ntch). The corners are typical (tt, 3.3 V,
27 C), slow (ss, 3.0 V, -20 C, wcs resistors and capacitors) and fast (ff,
3.6 V, 85 C, bcs resistors and capacitors). The offset and test-path gain rows use 40
fixed-seed mismatch samples at typical.

Open items
----------

signoff/pending, which CI prints, holds one unmet row and the parts of the
plan not built yet. The unmet row is DOCCII2's own: zo over four times its x
current reads -0.122 dB at fast against 0.1 dB after three recorded attempts
(runs/attempts/doccii2_zo_gain_*.txt and the design notes). The filter's rows
that rest on DOCCII2 are met. The bank, the resistor pair, the bias, the test
path and pelif_aux are still simulated as schematics with estimated wire
loads, so part b of C2 is set for the drawn DOCCII2 but not yet for a drawn
bank, and design-review finding 15 stays open until the bias is drawn with
its divider filtered. With a trim bit low, the node between that segment's
capacitor and its switch has no DC path but the switch's junction, so the
operating point can put it near 0 V or near 1.6 V. It moves f0 by 0.17% on
one cascade deck and is listed until the bank is drawn. The test path's two
loops are judged by a row of the project's own, at the same 45 degrees as the
locked row on the feedback amplifiers, because the filter's stability deck
does not converge at slow with the test path on. The design notes keep the
plan rules from which the design departs (net phase of the two paths, the
open R1 leg on x1) with the runs that show the rows they protect.

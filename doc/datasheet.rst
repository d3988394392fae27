Pelif datasheet
===============

Pelif is a current-mode biquad for the IF channel of a low-IF receiver. The
mixer's output current enters n_in, and three current outputs deliver the
low-pass, band-pass and high-pass responses of one biquad at 2.0 MHz, with
Q = 1 or Q = 2 at the same f0. It runs from one 3.0 to 3.6 V supply on IHP
SG13G2's 3.3 V devices, and its only logic output, osc, sits on the 1.2 V
logic supply.

Every figure on this page comes from the schematics, simulated with junction
areas and estimated wire loads, in the signoff run named under each table.
No block has been drawn yet, so nothing here is from an extracted layout.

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
inductor path than in the capacitor path. A 1.5 kOhm resistor in series with
C1 gives the inductor path a matching lead, and a 0.6 pF capacitor across the
degeneration of the DOCCIII's y copy keeps the R2 conductance that it returns
from acting as a negative capacitance on n_in.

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
     - logic supply, feeds only the output inverter of osc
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
   * - osc
     - output
     - vddd
     - test-mode oscillation, squared

Key figures
-----------

Figures from ``signoff run signoff/pelif.toml``, run by ``.ci/run`` in a clean
clone of commit b6646b8 on 2026-12-24, on the schematics. The DOCCIII's
schematic has carried no estimated wire loads since the block was drawn.
Where names the corner of the worst value.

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
     - 0.071077
     - dB
     - tt
     - met on the schematic
   * - LP, BP and HP against the ideal biquad of the measured f0 and Q
     - at most 1
     - 0.42285
     - dB
     - fast
     - met on the schematic
   * - Band-pass f0 at Q = 1, trim code chosen at 27 C for each process corner and then held
     - at least 1920000, at most 2080000
     - 2.0242e+06
     - Hz
     - tt
     - met on the schematic
   * - Q at setting 2
     - at least 1.7, at most 2.3
     - 2.1736
     -  
     - fast
     - met on the schematic
   * - Band-pass gain at f0
     - at least -0.5, at most 0.5
     - 0.37701
     - dB
     - fast
     - met on the schematic
   * - Low-pass output offset current, no offset trim, mismatch sigma
     - at most 500
     - 299.93
     - nA
     - tt, sigma of 40 samples
     - met on the schematic
   * - THD at the low-pass output, 10 uA peak at 200 kHz
     - at most -40
     - -55.68
     - dB
     - fast
     - met on the schematic
   * - Test-mode frequency against the same corner's AC f0
     - at most 5
     - 2.871
     - %
     - fast
     - met on the schematic
   * - Test-mode oscillation at 90% amplitude after enable
     - at most 50
     - 0.17544
     - us
     - tt
     - met on the schematic
   * - Supply current at Q = 1 with the test path off
     - at most 900
     - 782.95
     - uA
     - tt
     - met on the schematic
   * - Phase margin of every feedback amplifier with its real load
     - at least 45
     - 74.11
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
     -  
     - %
     -  
     - not measured
   * - Counter self-checking bench failures
     - at most 0
     -  
     -  
     -  
     - not measured
   * - Counter outputs unknown after reset
     - at most 0
     -  
     -  
     -  
     - not measured
   * - Counter setup slack, slow and fast
     - at least 0
     -  
     - ns
     -  
     - not measured
   * - Counter hold slack, slow and fast
     - at least 0
     -  
     - ns
     -  
     - not measured
   * - Counter routing violations
     - at most 0
     -  
     -  
     -  
     - not measured
   * - Q at setting 2 within 10%
     - at least 1.8, at most 2.2
     - 2.1736
     -  
     - fast
     - met on the schematic (stretch)
   * - THD at the low-pass output, stretch
     - at most -46
     - -55.68
     - dB
     - fast
     - met on the schematic (stretch)
   * - Area of the drawn DOCCIII core
     - no limit
     -  
     - um2
     -  
     - not measured (stretch)
   * - Phase margin of the loop that DOCCII2's Z- copy closes through its own y input
     - at least 45
     - 180
     - deg
     - tt
     - met on the schematic
   * - Low-pass output offset current without mismatch, at every corner
     - at least -500, at most 500
     - -51.916
     - nA
     - fast
     - met on the schematic

The drawn DOCCIII on its own (``signoff run signoff/pelif_docciii.toml`` in
the same CI run, extracted netlist, capacitance only):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - DOCCIII alone: bp copy over the in-phase part of its y current at 2 MHz, R2 of 20 and 40 kOhm
     - at least -0.5, at most 0.5
     - 0.069947
     - dB
     - fast
     - met
   * - Area of the drawn DOCCIII core
     - no limit
     - 51959
     - um2
     - the bounding box of pelif_docciii
     - measured (stretch)

Response at the typical corner, trimmed, Q = 1 and Q = 2 (ac bench of the
same run; plots made by ``python3 -m pelif.plots``):

.. image:: ac_q1_tt.png
.. image:: ac_q2_tt.png

Trim
----

The trim code is picked at 27 C and 3.3 V with the corner's process, as a
tester would, and is then held over supply and temperature. Each code step
adds 0.14 pF to C1 and to C2, split 3:1 like the bank (3.3% of the whole
capacitor). In the run above typical picks code 5, slow code 0 and fast code
12. A code of 0 or 15 means the part is at the end of its range, so the slow
corner has no margin left below; the bank's fixed part is on the list of open
items.

Test mode
---------

With ten high, the test path feeds 1.2 times the DOCCIII's test copy of IBP
back into n_in, limited to about +-5 uA, and ten also forces Q = 1. The damping
term becomes negative, so the filter oscillates at its own f0, and a current
comparator with a little hysteresis squares the oscillation into osc. The
enable edge itself kicks n_in, so the oscillation reaches 90% of its final
amplitude within 0.2 us in the run above. Growth from a small start was not
simulated. From the test path's gain of 1.2 it should grow at about 0.1 w0
(1.2 per us) and settle well inside the 50 us allowed.

.. image:: testmode_tt.png

Linearity and noise
-------------------

At 200 kHz the LP THD is judged at both Q settings (rows above). Near f0 at
Q = 2 the LP output peaks at about twice the input, and DOCCII1 then runs out
of its 20 uA of standing current. At slow, with the input at the LP peak
(1.5 MHz at code 7), the LP THD is -60.9 dB at 2.5 uA, -54.9 dB at 5 uA,
-46.6 dB at 7.5 uA and -15.2 dB at 10 uA peak, so the full-scale input there
is 7.5 uA (runs/fullscale_slow.txt, make fullscale, schematics, commit
93defdc, whose circuits equal those above).

The LP output current noise at typical is 6.4 pA/sqrt(Hz) at 200 kHz and
18.7 pA/sqrt(Hz) at 2 MHz, 30 nA rms from 10 kHz to 10 MHz, from a .noise run
in which the load's own noise is left out (runs/noise_tt.txt, make noise,
schematics, commit 93defdc). ngspice's devices are silent in a transient, so
no transient figure here contains noise.

Testbench conditions
--------------------

Every bench drives the filter as the receiver would. The input comes from a
current source behind 2 MOhm in parallel with 0.1 pF, each output drives
1 kOhm to a vdd/2 source, iref comes from 10 uA behind 10 MOhm and 1 pF, and
the control pins switch through 1 kOhm. The corners are typical (tt, 3.3 V,
27 C), slow (ss, 3.0 V, -20 C, wcs resistors and capacitors) and fast (ff,
3.6 V, 85 C, bcs resistors and capacitors). The offset row uses 40 fixed-seed
mismatch samples at typical.

Open items
----------

The drawn DOCCIII passes its own row, but with its extracted netlist in the
whole filter the first-cut layout misses the BP gain, Q at setting 2, the
response rows and the test-mode frequency at fast, so the filter is still
judged with the DOCCIII's schematic. The Verilog-A model and the counter with
its flow are not built yet. The list that CI prints, signoff/pending, gives
each open item with its reason.

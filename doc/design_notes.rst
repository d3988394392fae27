Design notes
============

Failures met while the first circuit was brought up, each with its cause and
the fix that the design now carries. All were seen in ngspice on the
schematics at the typical corner unless a note says otherwise.

Cascode bias at 0.47 V
----------------------

The first p cascode gate sat at 0.47 V instead of about 2 V. Its long bias
diodes (8/8 um) needed 1.53 V of source-gate voltage at 10 uA, so the stack ran
out of supply. The p bias devices are now 30/4 um (about 0.3 V of overdrive),
and the cascode diode has its well on its own source.

Sensed current lagging the C2 current
-------------------------------------

With the follower's 60 uA source on the shared p bias line, the current in the
sense diode lagged the C2 current by 2 degrees although x followed y in phase.
The x swing reached vbp through the large source's gate-drain capacitance and
moved every p source on that line. A cascode now isolates the x current source
and the bias lines carry 0.6 pF of decoupling. The lag from the load current to
the follower's drain fell to about 0.6 degrees.

Follower loop lagging 3.8 degrees
---------------------------------

A compensation capacitor from the follower gate to ground gave 21 MHz of loop
bandwidth and 3.8 degrees of lag from y to x at 2 MHz, and 30 degrees of lag in
DOCCII2's Z- copy at 8 MHz, which put the HP output 0.7 dB off the ideal at
4 f0. The compensation capacitor now runs from y to the follower gate, which
feeds y forward and leaves x within 0.3 degrees of y at 2 MHz. The loop sees
the same capacitance, so its phase margin did not change.

Peaking near 100 MHz with all of C2 on x2
-----------------------------------------

With the whole of C2 driven by DOCCII2, the HP response peaked by 11.7 dB near
100 MHz. DOCCII2's Z- copy returns the C2 current into n_in, which is its own
y, and the loop gain above the band is C2 over the small capacitance of n_in.
A series RC on n_in (2.6 kOhm and 0.5 pF) left 8 dB of peaking and added
unsensed capacitance. The bank is now two matched halves: C1 joins them on n1,
C2 puts one on n_in and one on x2, and DOCCII2's HP copy has a gain of 2. The
peaking fell to 3 dB and the loop's phase margin is 68 degrees.

Fast corner at the end of the trim range
----------------------------------------

The first bank (3.0 pF fixed, 0.12 pF steps) trimmed typical to code 7 but
the fast corner to code 15, the end of the range. At one code, fast and slow
differ by a factor of 1.49 in f0. The bank now has 2.98 pF fixed and 0.14 pF
steps, and the trim bench picks codes 6, 1 and 12 or 13 at typical, slow and
fast.

Band-pass gain low at Q = 2
---------------------------

With the three conveyors as first sized, the BP gain was -0.20 dB at Q = 1
and -0.43 dB at Q = 2. The capacitor path lagged the inductor path by 2.4
degrees (conveyor bench), which adds damping in proportion to Q. A 0.18 pF
capacitor from DOCCII1's follower gate to ground now lags x1 by 1.5 degrees,
and the BP gain is +0.02 dB and +0.04 dB at typical.

Systematic LP offset of 2 uA
----------------------------

With no input, the LP output carried 2.0 uA on the nominal models, and every
Z+ copy sank about 0.7 uA more than its standing-current source gave. The copy
of the 10 uA input that makes vbp ran at 2.3 V of drain voltage against the
input diode's 1 V, so vbp, and with it the 60 uA x current source, came out
about 1% high while the 40 uA sink that follows ib did not. That copy now has a
cascode whose gate is the p cascode bias, which depends on ib alone, and the
nominal LP offset is -0.39 uA. A first version took the cascode gate from vbnc,
which vbp itself makes. That pair could rest at zero current and needed a
start-up device, and the stability bench's operating point then failed to
converge at Q = 2.

Test-path limit overshooting at 2 MHz
-------------------------------------

The test path's upper limit held 4.96 uA in a slow sweep but let 6.8 uA
through at 2 MHz with 6 uA of drive, and 9.3 uA with 15 uA. The excess mirror
that sets that limit was off for most of the cycle, and its gate fell to about
20 mV, so it engaged 15 to 20 ns late on each positive half-cycle. In the
filter at the slow corner the injected current then carried several uA of DC.
A follower from a replica bias now holds that gate just below turn-on, a
second one does the same for the lower limit's mirror, and the limits hold
+-5.3 uA at 2 MHz at every corner on the block bench.

LP offset sigma of 1.09 uA
--------------------------

The first conveyors sensed the follower current in an n diode of 10/1 um and
copied it with devices of the same size at 20 uA. At that density each device
held about 2% of current mismatch, and the 40-sample sigma of the LP offset
was 1.09 uA. The n diode could not be degenerated, because its gate would then
rise above the drain of the follower's p cascode. We folded the sense to the p
side: the follower now drains into a node held near 0.8 V by an n cascode, and
the standing 20 uA flows up into a p diode with 12.5 kOhm of rppd degeneration.
Every Z+ output is a p copy of that diode, every Z- output adds an n mirror
with 15 kOhm of degeneration, and each diode sees its drain through a cascode
so that it sits at the same drain voltage as its copies. Each conveyor also
makes its n line from its own p line, so an error in the copy that makes vbp
scales every standing current together and cancels. The sigma fell to 300 nA
in the signoff run of the filter, and the nominal LP offset to within 60 nA at
every corner.

Inductor path lagging after the fold
------------------------------------

The degenerated copies lag more than the old ones (about 2.5 degrees at the
DOCCIII's sense node and 1.5 degrees in each n mirror at 2 MHz), and the
inductor path passes two conveyors against one in the capacitor path. Q at
setting 2 came out at 2.57 and the BP gain at +1.8 dB. A capacitor that lagged
DOCCII2's Z- mirror restored the balance but lifted HP above the band, so it
was dropped, as was the old lag capacitor in DOCCII1. A 1.5 kOhm rppd in series
with C1 now gives n1 a lead of w*Rl*C1, which grows with frequency as the
copies' lag does.

HP peaking of 6.7 dB at 42 MHz
------------------------------

With C2 in two equal halves, n_in's admittance is s(Ca + a*Cb), where a is
DOCCII2's Z- transfer. At 40 MHz a lagged 107 degrees after the fold against
76 before, so the admittance nearly vanished and HP peaked by 6.7 dB. DOCCII2's
copies cannot be both that fast and precise enough for the LP offset at
20 uA. C2 is now split 3:1 in every part of the bank, three quarters on n_in
and one quarter on x2, and DOCCII2's HP copy has a gain of 4, which is exact at
every code. The admittance then never falls below half of sC2, and the Z- loop
stays 8 dB below unity above the band. DOCCII2 runs its copies at 10 uA, since
x2 now carries a quarter of the C2 current. Its lighter load made x2 peak to
1.14 of y2 near 25 MHz, and a larger feed-forward capacitor (36 um) holds that
to 1.06. The fixed part of the x2 quarter is 59 fF smaller than a quarter, to
take the x2 node capacitance, which the gain-4 copy multiplies.

HP high by 0.7 dB above the band
--------------------------------

The DOCCIII's y copy returns the R2 conductance with about 5 degrees of lag
at 2 MHz. A lagging conductance G acts as a negative capacitance of about G*tau
on n_in, which shrank C2 above the band by 0.37 pF at Q = 1 and half that at
Q = 2, and HP read 0.74 dB and 0.35 dB high at 4 f0. Because the error scales
with the current in that copy, the fix sits in the copy itself: a 0.6 pF MIM
across the degeneration resistor of the y mirror's output device gives it a
lead that grows with frequency, and leaves its DC matching untouched.

Extracted DOCCIII missing rows in the filter
--------------------------------------------

With the first-cut layout's extracted netlist in the whole filter, the BP
gain read +1.31 dB and Q at setting 2 read 2.34 at fast, and the test-mode
frequency was 6.0% off. The layout put 140 to 160 fF of coupling on y, vg
and s, which slowed the DOCCIII's copies and shifted the phase balance. We
found the sensitive nets by loading the schematic with 50 fF at a time: at
fast, 50 fF moves the BP gain at Q = 2 by +0.27 dB on s, +0.13 dB on vg,
-0.41 dB on x, and +0.44 dB as coupling between y and the follower's source
(xis). The layout was redrawn with the signal core next to the sense and
cascode rows, spines on Metal4 at each net's own pins, shared gate bars, free
track slots beside y, vg, s, fd and x, and smaller wells. The extracted wiring
fell from 3079 fF to 1399 fF (s 159 to 23 fF, vg 141 to 37 fF, y 138 to
40 fF, x 18 fF), and the coupling between y and xis from 22 fF to 0.2 fF.
Neither the lead resistor nor the lead capacitor needed a new value. The
filter is now judged on the extracted DOCCIII at every corner.

Trim at the end of its range at slow
------------------------------------

After the third revision the trim search picked code 0 at slow, 5 at typical
and 12 at fast. The larger output cascodes and DOCCII2's feed-forward
capacitor add capacitance on n_in, which moved every code down by about one.
The fixed parts of the bank lost 0.14 pF, split 3:1 (0.105 pF from part a and
0.035 pF from part b), one trim step in all. The trim bench then picked code
1 at slow, 6 at typical and 13 at fast (`signoff sim signoff/pelif.toml trim`
at each corner, schematics).

vag settling printed as a negative time
---------------------------------------

The vag design bench counted settling from the end of the 10 us supply ramp
and compared vag with half the ramping supply. Because vag tracks the ramp
within 10 mV, the last sample outside the band lay before the end of the ramp
and the bench printed -2.9 us. Settling now counts from the start of the ramp
against the final value (9.96 us for vag and 7.26 us for ib1 at typical), and
the bench stops with an error if either line never leaves its band, is still
outside it at the end, or settles into the load step. The test path bench
stops in the same way on any failed measure, where it used to print its
1e99 start value.

Test mode starts from its own enable transient
----------------------------------------------

The osc_start row read 0.16 to 0.18 us, far below the 7 us that a start from
noise would take, because the enable edge itself drives n_in to full swing.
Ramping ten over 2 us does not help. The test path's references start up in
the first half microsecond, and while they do, the injection drives n_in from
1.49 V to 2.86 V at slow before the oscillation takes over (make
testmode_start, bench testmode_ramp, first-period swing 837 mV at slow and
556 mV at fast). This costs nothing in use, since the oscillation only starts
sooner, so the circuit is unchanged. To show growth from a small start, the
bench testmode_small damps n_in with 20 kOhm and 50 pF through a bench switch
while the test path starts, and lets go over 1 us. The 50 pF takes up n_in's
own DC level, because a plain resistor to mid-supply left a step of 40 mV at
release. The oscillation then grows from 0.26 mV (slow) and 0.32 mV (fast)
with a time constant of 1.36 us and 1.00 us, and reaches 90% of its swing
8.5 and 7.4 us after release (make testmode_start, commit f4ec4f8, extracted
DOCCIII). A start from 20 uV (1 nA on 20 kOhm) would take about 3.5 us more,
well inside the 50 us of the specification.

Mirror fingers wider than their unit in the layout
--------------------------------------------------

The tightened layout drew the DOCCIII's sink XMNI as four fingers of 16 um and
its source XMPS as six of 24 um, against the 8 um and 12 um fingers of the
units they copy, to put fewer drain strips on fd and xis. In the kit's model a
wider finger carries a little more current per micron (1.8% for 16 um against
two of 8 um), and LVS does not compare the finger count, so x3 carried about
1.7 uA that no copy saw and n_in sat 33 mV under vag at typical. Every mirror
device is now drawn with the finger width of its reference unit. Only the
follower XMF keeps more, shorter fingers than the schematic, for a squarer
well on x. The extracted wiring rose from 1399 fF to 1430 fF and the core
shrank to 47,252 um2.

Net phase of the two paths
--------------------------

The conveyor bench reads the net phase of the inductor and capacitor paths at
a fixed 2 MHz, and found +0.9 degrees at code 0 and +3.3 degrees at code 15
(typical), against the plan's +-1 degree. Two things came out of a closer
look. First, a code is only used where it trims f0 to 2 MHz, and there the
lead of the resistor in series with C1 is Rl/R1 (0.075 rad) at either Q
setting and any code, so the growth with code at a fixed frequency does not
occur in use. At fast, code 1 with wcs passives and code 13 with bcs passives
give Q at setting 2 within 0.005 of each other. Second, the filter needs the
lead that the bench counts as about +1.9 degrees at the trimmed code. With the
lead resistor cut from 1.5 to 1.0 kOhm, Q at setting 2 rose from 2.05 to 2.11
to 2.17 to 2.24, and the BP gain at fast and Q = 2 reached +0.63 dB
(runs/attempts/path_balance_1.txt). The bench leaves out the x nodes' own
leads and the y copy's lead capacitor, which act on n_in as conductances, so
its figure does not predict Q to a degree. The rows that the rule protects
(q2, bp_gain, function) are judged directly at every corner and at the six
crossings, and the resistor stays at 1.5 kOhm.

Open R1 leg on x1
-----------------

At Q = 1 the switched 20 kOhm leg of R1 hangs on x1 through its own
capacitance and its off switch, about 44 fF (11 fF at Q = 2), above the plan's
30 fF for the x node. A switch at the x end would remove it, but it would sit
in the signal path at x with the signal swing on its gate drive. The leg is in
every simulation as the kit's rppd with its capacitance, its lead was taken
into the phase balance when the lead resistor was tuned, and the rows at Q = 1
are met at every corner, so the leg stays where it is.

Test path loops and gain spread
-------------------------------

The test path's receiver holds zt with a loop through the common-gate device
M1, gn and the rx mirror. It has 66 to 73 dB of gain and two high-impedance
nodes, and with 2/0.5 um mirror devices and nothing on gn it had 5.8 deg of
phase margin at typical (4.7 deg at slow, 9.7 deg at fast) with 60 fF and
5 MOhm on zt. The same 2/0.5 um devices set the gain of 1.2, whose mismatch
sigma over 40 samples was 0.064 (lowest 1.02). In the review's runs of the whole
filter, a sample drawn to a gain of 1.027 let the oscillation decay, and 1.077 still
oscillated. We drew rx, na and nc as 8/2 um devices,
which cuts the gain sigma to 0.034 (40 samples at typical, mean 1.193, lowest
1.101). The extra gate area becomes the loop's dominant pole, and 40 fF more
on gn plus short 2/0.5 um cascodes under rx, na and nc (the pole at rx then
stays near 1 GHz) give 57 to 59 deg with 60 fF on zt and 48 to 50 deg with
100 fF. The comparator's follower loop (a, the first inverter, b, the
followers) had 41 to 47 deg, and 30 fF on b raises it to 46 to 49 deg.

The fixes cost phase at 2 MHz. The lag from zt current to injected current
rises from 0.75 to 2.7 deg at typical (3.0 deg at fast), so the test-mode
frequency error at fast grows from 2.9% to 4.0% and at slow reaches 3.2%,
against a limit of 5%. The larger p mirror that would take the gain sigma to
0.022 adds about 1 deg more and would leave no margin at fast, so pd and po
keep their 0.6/0.5 um fingers. Limits (+5.0 and -5.1 uA), offset (-6 nA),
gain at 2 MHz (1.19) and the off-state leakage and capacitance are unchanged,
and the osc edges come 20 to 24 ns after the zero crossing instead of 15 to
18 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - Receiver loop phase margin, 60 fF on zt
     - slow, tt, fast
     - 4.7, 5.8, 9.7 deg
     - 57.1, 58.1, 59.1 deg
   * - Follower loop phase margin
     - slow, tt, fast
     - 47.3, 40.7, 41.0 deg
     - 46.3, 49.4, 47.7 deg
   * - Gain at 2 MHz, 40 mismatch samples
     - tt
     - sigma 0.064, lowest 1.02
     - sigma 0.034, lowest 1.10
   * - Lag at 2 MHz
     - tt
     - 0.75 deg
     - 2.7 deg
   * - Test-mode frequency error
     - slow, fast
     - 1.9, 2.6 to 2.9%
     - 3.2, 4.0%

The margins come from the test path alone with ten high, opened at the gate of
rx and at the follower gates (1 GH and 1 F), the gain spread from the
testpath_gain bench, and the test-mode figures from ``signoff sim
signoff/pelif.toml testmode`` at slow and fast.

The margins are judged at every corner by the project's row
testpath_loops_pm (at least 45 deg, bench testpath_stability, the test path
alone with ten high and the loops opened on a generated twin of its netlist),
and the gain by the row testpath_gain (at least 1.08 in every one of 40
mismatch samples). The locked row loops_pm does not see these two loops: with
the test path added to the filter's stability deck, its operating point with
ten high did not converge at slow, so the test path's loops stand in a deck
of their own.

The first cut of these two compensation capacitors was written as plain
SPICE capacitors, which no kit device stands behind. They are now cap_cmim
squares of 5.11 um (40 fF) and 4.42 um (30 fF), and the loops read 46.9 to
58.2 deg over the three corners. The same change moved the test-mode
frequency error at fast from 4.0% to 4.2% and left slow at 3.2% (signoff runs
of commits a9ffe52 and f4ec4f8 in CI), so the table's last row now reads 3.2
and 4.2% after.

LP ahead of HP at f0
--------------------

Before the notch and all-pass outputs, LP led HP by 2.4 to 3.0 degrees at the
trimmed f0 and was 0.3 to 0.9 dB larger. A sum of the two was a notch of only
25 to 27 dB. The lead resistor in series with C1 reaches LP, while DOCCII2's
gain-4 copy lags. Neither output copy sits in a loop, so each can be shaped
without moving f0 or Q. A first set of lags on the output copies (1.0 pF on
LP, 0.48 pF on BP, at the cascode source) brought the phase within 0.1 degree
at tt, slow and fast, but left the all-pass phase at 187 degrees and HP too
low by a few percent (schematic runs of the ac and outputs benches on commit
978c3e8).

HP low from the n_in capacitance
--------------------------------

HP copies only the x2 quarter of C2, but n_in also carries about 0.45 pF of
device and wire capacitance that the notch needs in HP as well. HP read 7%
low at f0 (schematic runs of the ac bench at tt on working copies between
commits 978c3e8 and 67f2508) until 0.057 pF of C2's fixed part moved from part a to part b
(XCA0 37.64 um, XCB0 21.67 um), which brings the HP quarter back to a quarter
of the whole and leaves C2 as it was.

HP rising above f0
------------------

With HP corrected at f0, it still rose to 1.03 of the ideal at 4 MHz and
peaked near 15 MHz. Two causes were found by probing the x2 branch on a
copy of the filter (ac runs at tt, all blocks as schematics, on the same
working copies). DOCCII2's feed-forward capacitor lifts x2 over y by 8%
near 15 MHz, and DOCCII2's Z- copy lags 5 degrees at 2 MHz, which shrinks the
part of C2 that n_in sees as the frequency rises. A capacitor from the
follower gate to vss (XCC) and a 0.43 pF lead across the Z- copy's
degeneration (XCZFN) take both out.

All-pass phase of 185 degrees
-----------------------------

At f0 the all-pass is the BP copy with its sign turned, so its phase there is
180 degrees plus the common lag of the outputs. Every output copy lags about
3 degrees at f0 on its own, and the lags added to LP and BP to match HP
pushed ap to 185 to 187 degrees. HP also rolled off to 0.87 at 20 MHz once
DOCCII2's feed-forward capacitor grew (next note), which took the all-pass
0.8 dB low at 10 f0. A 0.3 pF capacitor across each of the four degeneration
resistors of DOCCII2's HP copy (and of its za twin) now holds HP at 1.00 of
the ideal at 20 MHz and takes 0.8 degree of its lag off at f0. LP's lag
shrank to 1.15 pF with it, and BP needs none. The all-pass phase reads 182.6,
181.6 and 184.0 degrees at tt, slow and fast, and its flatness -0.28 to
+0.20 dB at Q = 1 and -0.45 to -0.31 dB at Q = 2 (``signoff sim
signoff/pelif.toml outputs``, extracted DOCCIII, commit 67b79e4).

Z- loop 4.3 dB under unity
--------------------------

The loop that DOCCII2's Z- copy closes through its own y peaked at -4.3 dB
near 6 MHz at tt (stability bench of commit 67f2508, all blocks as
schematics, and copies of its deck with one capacitor changed). Removing either lead capacitor on n_in moved it by less
than 1.2 dB, while the compensation of DOCCII2's follower moved it most. The
feed-forward capacitor went from 36 to 48 um (3.5 pF), which puts the peak at
-6.8, -6.5 and -7.3 dB at tt, slow and fast (``signoff sim
signoff/pelif.toml stability``, extracted DOCCIII, commit 67b79e4).

Latch-up spacing in the DOCCIII's sense row
-------------------------------------------

Adding the za copy to the sense row of the DOCCIII layout made its first
well 65 um long with ties only at its ends, and the kit's LU.a rule (P+ in
NWell within 20 um of a tie) failed once. A tie now sits between the two
halves of the test copy, in the middle of the row, which keeps the row
symmetric.

Test-mode error near its limit at fast
--------------------------------------

With the za copies in place and DOCCII2's follower retuned, the test-mode
frequency error at fast read 4.98% against its 5% limit (schematic DOCCIII,
testmode bench on a copy of commit 67f2508 with the larger feed-forward
capacitor). za3 loads the DOCCIII's sense node, and the test path's own
mirrors lag about 2.7 degrees at 2 MHz. The fix sits in the DOCCIII's test
copy, as a capacitor across its degeneration resistor, which gives the copy a
lead that grows with frequency and leaves its DC gain alone. 0.6 pF took the
error to 3.17% on the same copy, and 0.86 pF (XCLZT, 24 um) gives 0.56, 0.57
and 1.77% at tt, slow and fast (``signoff sim signoff/pelif.toml testmode``,
extracted DOCCIII, commit 67b79e4).

LP and HP gain spread over the corners
--------------------------------------

With DOCCII1 and DOCCII2 still schematics, this one stayed open. At the trimmed
f0, abs(LP)/abs(HP) read +0.57% at tt, +1.98% at slow and -1.36% at fast,
against 1.5%. With one corner setting
changed at a time, temperature gives most of it (+0.6 points at -20 C) and
the resistor corner some (+0.35 points at wcs), while LP over Q holds within
0.1% and HP over Q moves. Removing the lead of DOCCII2's Z- copy or that of
its HP copy left the temperature term as it was. The term sits in the
bandwidth of DOCCII2's sense diode, follower and gain-4 copy, whose
(f/fp)^2 terms at 2 MHz move with the devices' gm. The three attempts are in
runs/attempts/. On the drawn conveyors, with part b set again (next note), the
spread is 2.9 points and the row is met, see below.

Offset bench without an operating point at slow
-----------------------------------------------

After the retune for the notch and all-pass outputs, the offset deck found no
operating point at slow: gmin and source stepping failed and so did ngspice's
transient fallback. Starting n_in, n1, x1, x2, x3 and vag at mid-supply with
.nodeset lets gmin stepping converge, and the nominal LP offset reads -17,
-0.5 and -52 nA at tt, slow and fast.

A za gain fault that the notch row does not see
-----------------------------------------------

The first planted fault in the new part, DOCCII2's za copy with three of its
four units, passed notch_depth in the first CI run of the new rows (commit
a881281): the notch moved up to about 2.3 MHz, where LP meets the smaller HP,
and kept 38 dB of depth. The notch row measures ntch at its minimum, so it
sees a phase error between the twins and not a gain error. The fault is now
judged by allpass_flat, which it fails by 2.7 dB at slow, and a second fault,
DOCCII1's za copy without its lag, stands for notch_depth (20.8 dB at slow,
outputs bench on schematic copies of commit a881281).

HP low on the drawn DOCCII2
---------------------------

With DOCCII1 and DOCCII2 drawn and their schematic wire loads dropped,
abs(LP)/abs(HP) at the trimmed f0 read +2.55%, +4.51% and +0.50% at tt, slow
and fast (``signoff sim signoff/pelif.toml ac``, extracted conveyors). Two
things take HP down. x2 carries 72 fF of wiring and well against the 80 fF
that the schematic assumed, and 13 fF of it couples to vg, which moves with x
and so draws no current. The follower's gate-drain capacitance also carries
current from vg into fd, which the copies mirror with the x current, so into
a capacitive load they read about 1% low. Moving 25 fF of the bank's fixed
capacitance from part a to part b, with the total unchanged, gives +0.07%,
+1.46% and -1.46%.

DOCCII2's copies read 1% low into a capacitor
---------------------------------------------

This one is still open. DOCCII2's own row, zo over four times the x current at
2 MHz with x on its part of C2, reads -0.086, -0.070 and -0.122 dB at tt, slow
and fast against 0.1 dB. The error is the follower's gate-drain capacitance
over the load, which a resistive load does not show (-0.015 dB). More fingers
make it worse, and a 150 um follower meets the row but leaves x2 at 64 fF,
outside its 80 +- 10 fF. In the filter the error is a fixed part of HP that
part b of C2 takes up, so the filter's rows stand. The attempts are in
runs/attempts/doccii2_zo_gain_*.txt.

Dummies sized from the wrong neighbour
--------------------------------------

The conveyors' drawing gave every dummy one finger of the next device to its
right, so a dummy that closed a group took the size of whatever followed it.
In the DOCCIII the closing buffer dummy was drawn at l = 4 um (XMPT's) instead
of 1 um, and the closing dummy of the n cascode row at 8 um by 0.5 um instead
of 4 um by 2 um. A dummy now copies the device beside it, the right one only
where both sides are devices, and an entry can name the device it copies
(DUMMY=XMNYD). The DOCCIII still passes its own row, and x3 is unchanged.

Bench copies of the filter behind the top level
-----------------------------------------------

The stability bench and the conveyor design bench each carry their own copy of
pelif_filter, with the loops opened. Both kept the 1.5 kOhm lead resistor after
the top level went to 2.0 kOhm for the notch and all-pass outputs, and neither
had the follower wells on x1 and x2. Both now carry the 2.0 kOhm lead and the
three well junctions of pelif_filter.


Circuit faults hidden by the drawn conveyors
--------------------------------------------

Once DOCCII1 and DOCCII2 were drawn, the first CI run (commit 33c8d34) found
that three planted faults no longer failed their rows: each patched the
conveyor's netlist, while the filter's benches now simulate the extracted
layout, which the patch did not reach. Each fault now patches the conveyor's
tables too and redraws the layouts (``make layout``) before its bench runs,
so the fault is in the extracted netlist as it would be on silicon. The CI
run named under Key figures in the datasheet catches all three.

Cascade trim in parallel decks slowed CI
----------------------------------------

Running the cascade benches' sixteen trim codes as four ngspice decks side by
side gave the same tables in a quarter of the bench's time, but in CI (commit
bdfcd4e) the spec group took 1585 s instead of 1239 s: the extra runs took
cores from the three test-mode benches, which are the longest and end last.
The trim went back to one deck. CI with the same benches took 29.0 and 31.3
minutes in two clean-clone runs (commits 7af5ba9 and 7f7e97a), so its time
stays on the open list.

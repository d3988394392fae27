Design review
=============

The plan was reviewed before design work began, and a second set of cases was
raised later against the same plan. Each finding is kept here with the fix that
the design carries and the bench or run that covers it. Where the design moved
away from the plan, the reason is given in the fix. The design that came out
of the first two sets was reviewed again (third set), and the third revision,
which answers that set, had a review of its own (fourth set). That review got
the requirements, the plan and the circuits as built, and none of the design
notes. Its checks that found nothing are listed after its table. The notch and all-pass
outputs, the cascade and the drawing of every block were reviewed as a fifth
set, at the end.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DOCCII2's follower pole with C2: a plain follower at 25 uA lags 6 to 11
       degrees at 2 MHz into 4.1 pF, which fails bp_gain, q2 and function.
     - serious
     - The flipped-voltage follower of the plan was not built (see the second
       set, case 2). Each conveyor uses a p follower whose drain current is
       sensed, compensated between y and the follower gate so that x tracks y
       in phase well above the loop crossover. C2 is split into two trimmed
       halves, one on n_in, so DOCCII2 drives about 2.3 pF. DOCCII2 is a cell
       of its own with a wider follower and a Z+ copy of gain 2.
     - conveyor design bench; rows bp_gain, q2, function and osc_freq at every
       corner
   * - x-node capacitance copied as damping: 45 to 80 fF on x of DOCCIII and
       DOCCII1 take Q to about 1.62 and the BP gain to -0.6 dB.
     - serious
     - The followers of DOCCIII and DOCCII1 are 60 um wide. The conveyor bench
       prints every copy's phase with its sign against the real x load, and
       DOCCII1's compensation is split so the two paths' net phase sits where
       the BP gain is flat at both Q settings.
     - conveyor design bench; rows q2 and bp_gain (extracted reruns wait for
       the drawn DOCCIII)
   * - Offset against the phase of the sense node: devices large enough for
       0.3% per copy slow the copies by 5 to 8 degrees.
     - serious
     - The sense is folded to the p side, where the copies get rppd
       degeneration and about 0.4% each. They lag 3 to 5 degrees at 2 MHz,
       and the phase balance is restored by a lead resistor in series with
       C1 and a lead capacitor on the DOCCIII's y copy (see the third set).
     - row lp_offset (40 samples), conveyor design bench
   * - Trim range short at the slow corner: the plan's bank ends at 0.80 of
       the nominal capacitance.
     - serious
     - The bank is 2.98 pF fixed plus 0.14 pF steps in two matched halves.
       The trim bench picks code 6 at typical, 1 at slow and 12 or 13 at fast.
     - trim bench, which prints its code; the slow, 85 C crossing is listed
       to run outside CI
   * - One-sided limiting in test mode lets n_in swing 0.25 to 0.37 V.
     - serious
     - The test path limits its injected current on both half-cycles, and ten
       forces Q = 1 in the resistor pair.
     - testmode bench, run with qsel high, prints the swing of n_in
   * - vag buffer neither verified nor budgeted.
     - moderate
     - The buffer has force and sense pins and a class-AB output. It holds
       34 ohm at 2 MHz and 183 ohm at 10 MHz at typical.
     - vag design bench; stability bench opens the loop at vags at both Q
       settings
   * - Frequency rows judged at a fixed code.
     - moderate
     - ac, ac_q2, trim and testmode are command benches that pick the code at
       27 C and 3.3 V with the corner's process, then hold it.
     - the benches themselves

Second set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DOCCII2's Z- copy returns the C2 current into its own y, a loop of gain
       C2/Cn near 14 that no bench opened.
     - serious
     - Confirmed in simulation: with all of C2 on x2, HP peaked by 11.7 dB
       near 100 MHz. Half of C2 now sits on n_in, so the loop gain above the
       band is near one and its phase margin is 68 degrees at typical.
     - stability bench opens the loop at DOCCII2's y; project row zf_loop_pm
       (at least 45 degrees)
   * - DOCCII2's inner flipped-voltage-follower loop has about 31 degrees of
       margin with C2.
     - serious
     - No inner loop is built. The follower's drain current is sensed through
       a cascode in a diode, so the only loop is the buffer loop, which the
       stability bench opens at xs with the C2 half at code 15.
     - stability bench, row loops_pm
   * - Band-pass gain checked only at Q = 1, while the budget can miss it at
       Q = 2.
     - serious
     - The ac bench prints bp_gain_db at Q = 1 and at Q = 2, and the row
       judges both.
     - ac bench, row bp_gain
   * - Frequency-error rows with only an upper limit let a large negative
       error pass.
     - moderate
     - freq_error_pct is an absolute value, tested with errors of either sign
       beyond the limit. The model is not built yet, and its f0_error_pct
       must be absolute as well (recorded with the model's pending row).
     - tests of freq_error_pct; row osc_freq

Third set of cases
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The copy of ib that makes vbp ran at 0.29 V of drain voltage at slow
       against its diode's 0.95 V. Its error reaches LP as 20, 20 and 60 times
       each conveyor's vbp error (in uA), and its mismatch alone gives about
       0.5 uA of sigma.
     - serious
     - Each conveyor now makes its n line from its own p line through a
       cascoded link, and every diode sees its drain through a cascode, so a
       vbp error scales all standing currents together and cancels. The DC
       devices are long units (24/6 um p, 8/16 um n). The nominal LP offset is
       -14 nA at typical, +5 nA at slow and -56 nA at fast (operating point).
     - row lp_offset (40 samples); project row lp_offset_nominal at every
       corner; noise runs at typical before and after (runs/noise_before_tt.txt,
       runs/noise_tt.txt)
   * - A 10 uA input near f0 at Q = 2 overloads DOCCII1 and n_in.
     - moderate
     - Not a design change. The THD bench judges both Q settings, and the
       full-scale input at Q = 2 near f0 is recorded at slow.
     - thd bench (rows thd_lp, thd_lp_tight), runs/fullscale_slow.txt
   * - The BP gain at Q = 2 rests on the drawn x3 capacitance.
     - moderate
     - The DOCCIII is drawn, and its own row passes on the extracted block.
       Its x node holds 19 fF of wiring, but the follower's well is not in
       the extraction. In the filter the first-cut layout misses bp_gain, q2,
       function and osc_freq, so the filter is still judged with the
       schematic. Both stand on the list of open items.
     - row docciii_bp_gain of the drawn block; rows bp_gain and q2 on the
       extracted DOCCIII once the layout is tightened

Fourth set of cases
-------------------

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The test path's receiver loop (zt, the common-gate device, gn, the rx
       mirror) has 66 to 73 dB of gain and no compensation: 5.7 degrees of
       phase margin at slow with 60 fF on zt, 13 degrees in the filter at
       fast. No bench opened it, because the stability bench runs with ten low.
     - serious
     - 40 fF on gn and short cascodes under the rx mirror give 57 to 59
       degrees (48 to 50 with 100 fF on zt). The test path's loops are opened
       on a generated twin of its netlist with ten high.
     - project row testpath_loops_pm (bench testpath_stability) at every
       corner
   * - The test-path gain of 1.2 rests on 2/0.5 um mirror devices. Over 40
       samples its sigma is 0.064 and the lowest is 1.02, and a part drawn to
       1.027 lets the oscillation decay, so the test-mode count fails a good
       filter.
     - serious
     - rx, na and nc are 8/2 um, so the sigma is 0.034 and the lowest of 40
       samples 1.10. The larger gate area costs about 2 degrees of lag at
       2 MHz, and the test-mode frequency error grows by about 1.2%.
     - project row testpath_gain (at least 1.08 in each of 40 samples); rows
       osc_freq and osc_start
   * - The DOCCIII layout drew the x-stage sink and source with wider fingers
       than their reference units. LVS does not compare the finger count, and
       x3 carried 1.7 uA that no copy saw (n_in 33 mV under vag at typical).
     - moderate
     - Every mirror device is drawn with its unit's finger width, and the
       layout script refuses a finger override on any device but the
       follower.
     - the layout script's own check; rows lp_offset_nominal and bp_gain on
       the extracted DOCCIII
   * - The comparator's follower loop has 38 degrees of margin at typical and
       fast.
     - minor
     - 30 fF on b gives 46 to 49 degrees.
     - project row testpath_loops_pm

Checks of the fourth review that found nothing: the rows at slow and fast on
the extracted DOCCIII, the trim range (code 1 at slow leaves 4.9% below), the
four crossings that it ran, the buffer loops at codes 0 and 15, headroom at
slow and at 3.6 V with 10 uA at 2 MHz, THD, the LP offset over 40 samples,
the supply current by block, the vag impedance, start-up with 1 and 10 us
ramps with ten high and low, and qsel, trim and ten changed while running. It
also noted, without a failing row, that the lead resistor flattens the LP
stopband (2.4 dB above the ideal biquad at 20 MHz), that Q at setting 2
reaches +7.3% at slow and 85 C, that the test-mode frequency error at fast is
above the plan's 2.5% budget, and that the vag impedance at fast and 3.0 V
reaches its 200 ohm budget at 10 MHz.

Fifth set of cases
------------------

With every row of the specification met, the plan grew by notch and all-pass
outputs with an enable, a fourth-order cascade and every remaining block
drawn, and was reviewed again by reading and arithmetic. Finding 11 was then
checked on the transistors. The fixes of findings 11 to 13 are built, and
finding 14 is answered for the three conveyors. Its part on the bank, and
finding 15, belong to blocks not drawn yet and stay open.

.. list-table::
   :header-rows: 1
   :widths: 22 8 40 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11: LP and HP differ by about 3 degrees and up to 0.9 dB at f0, so
       the notch and all-pass budgets cannot close (a sum of the outputs gave
       a 25 to 27 dB notch).
     - serious
     - Each output copy is shaped outside any loop: a 1.15 pF lag on
       DOCCII1's LP copy, a 0.3 pF lead across each degeneration of DOCCII2's
       gain-4 HP copy, 0.057 pF of C2's fixed part moved from part a to
       part b for the n_in capacitance, and each za copy a twin of its
       output copy. With the conveyors drawn, 25 fF more of C2 moved to part
       b (finding 14). The gain match reads +0.07%, +1.46% and -1.46% at tt,
       slow and fast, and the notch 43.8 to 46.1 dB (CI run under Key
       figures in the datasheet).
     - project rows lp_hp_gain_match, lp_hp_phase_match, notch_depth,
       allpass_flat, allpass_flat_q2 and allpass_phase at every corner;
       make balance
   * - 12: za copies gated off at their cascodes would load the sense nodes,
       so aen would move f0, Q and the BP gain.
     - serious
     - Every za current is steered by a cascode pair to pelif_aux or to a
       dump node near mid-supply, so each copy keeps its bias in both states.
       za3 ends inside pelif_aux, and aen has a weak pull-down. The shifts
       read under 0.002% in f0, 0.011% in Q and 0.0003 dB in BP gain at
       every corner (CI run of fdcb054).
     - project rows aen_toggle_f0, aen_toggle_q2 and aen_toggle_bp at every
       corner, idd_budget (880 uA) and idd_aen (1050 uA); make aen_toggle
   * - 13: pelif_aux's mirror would carry a two-way signal with no standing
       current and rectify the notch.
     - serious
     - The LP and HP za copies keep their standing current into pelif_aux's
       diode, and p copies of one line cancel it at ntch and ap.
     - project row thd_ntch at every corner; make thd_outputs
   * - 14: drawing DOCCII2 and the bank loses the x2 well junction and the
       deliberate part-b offset.
     - serious
     - The conveyors are drawn. Each follower's well junction is computed
       from its drawn well (layout/well_cap.py) and added at the filter
       level, 19.4, 37.2 and 19.4 fF on x1, x2 and x3 at 1.65 V. x1 and x2
       carry 37.2 and 72.3 fF of wiring and well against the schematic's 30
       and 80 fF. Part b of C2 was set again for the drawn DOCCII2, 25 fF
       more from part a. The bank is not drawn yet, so its part stays open.
     - runs/x1_node.txt, x2_node.txt and x3_node.txt (make x_nodes);
       lp_hp_gain_match and function at every corner on the drawn conveyors;
       the bank's own row is still to come
   * - 15: vag follows vdd at f0, so supply ripple reaches the outputs
       through the grounded capacitors.
     - serious
     - Open until the bias block is drawn with its divider filtered.
     - none yet

While these were built, the test-mode error at fast reached 4.98% of its 5%
limit on the schematic, because za3 loads the DOCCIII's sense node and the
test path lags. A 0.86 pF lead across the degeneration of the DOCCIII's test
copy takes it to 0.47, 0.68 and 2.00% at tt, slow and fast on the three drawn
conveyors, in the CI run named under Key figures in the datasheet (project
row osc_freq_margin, at most 3%; make testmode_mismatch recorded 12 mismatch
samples at fast with DOCCII1 and DOCCII2 still schematics). The loop that
DOCCII2's Z- copy closes through its own y peaks 7.0 dB or more below unity
in the same run (project row zf_loop_gain_margin).

* pelif_filter: minimum-configuration current-mode biquad, top level
.subckt pelif_filter vdd vss vddd iref in lp bp hp ntch ap qsel trim3 trim2 trim1 trim0 ten aen osc

* bias and analog ground
xbias vdd vss iref ib3 ib1 ib2 ibt iba vag vag pelif_bias

* conveyors: x and xs join at the load
x3 vdd vss ib3 ten aen in x3 x3 n1 bp zt za3 zd pelif_docciii
x1 vdd vss ib1 aen n1 x1 x1 in lp zs zd pelif_doccii
x2 vdd vss ib2 aen in x2 x2 in hp zs zd pelif_doccii2

* notch and all-pass: za1 and za2 join on zs
xaux vdd vss iba aen zs za3 zd ntch ap pelif_aux

* passives
xrq vdd vss x1 x3 vag qsel ten pelif_rq
xc1 n1c n1c vss trim3 trim2 trim1 trim0 pelif_cbank
xc2 in x2 vss trim3 trim2 trim1 trim0 pelif_cbank

* The copies lag a few degrees at f0, more in the inductor path than in the
* capacitor path, and the difference would take damping off n_in. A resistor
* in series with C1 gives n1 a lead of w*Rl*C1, which grows with frequency as
* the copies' lag does.
xrl n1 n1c vss rppd w=2u l=15.0u b=0    ; 2.0 kOhm

* test path
xtp vdd vss vddd ibt ten zt in osc pelif_testpath

* estimated wire loads between blocks
CW1 in vss 20f
CW2 n1 vss 20f
CW15 n1c vss 5f
CW3 x1 vss 20f
CW4 x2 vss 20f
CW5 x3 vss 20f
CW6 vag vss 20f
CW7 zt vss 20f
CW8 ib1 vss 20f
CW9 ib2 vss 20f
CW10 ib3 vss 20f
CW11 ibt vss 20f
CW12 lp vss 20f
CW13 bp vss 20f
CW14 hp vss 20f
CW16 ntch vss 20f
CW17 ap vss 20f
CW18 zs vss 20f
CW19 za3 vss 20f
CW20 zd vss 20f
CW21 iba vss 20f
CW22 aen vss 20f

* Each conveyor's follower has its NWell on its x node. The junction to the
* substrate is in neither the MOS model nor the extraction, so it is added
* here at 1.65 V, from the drawn well and the kit's isolbox diode
* (layout/well_cap.py, records runs/x1_node.txt, x2_node.txt and x3_node.txt).
CWELL1 x1 vss 19.4f
CWELL2 x2 vss 37.2f
CWELL3 x3 vss 19.4f

.ends pelif_filter

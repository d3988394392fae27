* pelif_filter4: fourth-order band-pass of two pelif_filter sections, top level
.subckt pelif_filter4 vdd vss vddd irefa irefb in lpa hpa lpb bpb hpb qsela qselb
+ trima3 trima2 trima1 trima0 trimb3 trimb2 trimb1 trimb0 tena tenb osca oscb

* With aen held low, pelif_aux cuts off the n and p cascodes of ntch and ap and
* steers the za currents into its dump, so these outputs carry only leakage
* (1 pA). They are tied to vss, so no node of the cell floats at the operating
* point.

* section A: the mixer's current in, bp on to B
xa vdd vss vddd irefa in lpa bpa hpa vss vss qsela trima3 trima2 trima1 trima0 tena vss osca pelif_filter

* section B
xb vdd vss vddd irefb bpa lpb bpb hpb vss vss qselb trimb3 trimb2 trimb1 trimb0 tenb vss oscb pelif_filter

* estimated wire load between the sections
CW1 bpa vss 20f

.ends pelif_filter4

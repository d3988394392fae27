* Pelif LP output offset, no input current

.include $ROOT/circuit/pelif_filter.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* mixer output, no signal
rmix in mid 2meg
cmix in 0 0.1p

* reference
iref vdd iref dc 10u
rref vdd iref 10meg
cref vdd iref 1p

* Q = 1, code 7, test off
vq qsel 0 0
vtrim3 trim3s 0 0
vtrim2 trim2s 0 {vdd}
vtrim1 trim1s 0 {vdd}
vtrim0 trim0s 0 {vdd}
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k
vten ten 0 0
vaen aen 0 0

* loads
vlp lp lpo 0
vbp bp bpo 0
vhp hp hpo 0
vntch ntch ntcho 0
vap ap apo 0
rlp lpo mid 1k
rbp bpo mid 1k
rhp hpo mid 1k
rntch ntcho mid 1k
rap apo mid 1k
cosc osc 0 10f

xf vdd 0 vddd iref in lp bp hp ntch ap qsel trim3 trim2 trim1 trim0 ten aen osc pelif_filter

* A 1 TOhm shunt on every node lets the operating point converge at Q = 2; it draws under 4 pA.
.option method=gear reltol=1e-4 rshunt=1e12
* At slow the operating point needs the signal nodes started at mid-supply.
.nodeset v(in)={vdd/2} v(xf.n1)={vdd/2} v(xf.x1)={vdd/2} v(xf.x2)={vdd/2} v(xf.x3)={vdd/2} v(xf.vag)={vdd/2}
.control
* A transient, because an operating point that needs ngspice's transient
* fallback can leave a node unsettled.
tran 20n 40u
meas tran lp_avg avg i(vlp) from=30u to=40u
meas tran bp_avg avg i(vbp) from=30u to=40u
meas tran hp_avg avg i(vhp) from=30u to=40u
let lp_na = lp_avg*1e9
let bp_na = bp_avg*1e9
let hp_na = hp_avg*1e9
echo "lp_offset_na = $&lp_na"
echo "bp_offset_na = $&bp_na"
echo "hp_offset_na = $&hp_na"
.endc
.end

* Pelif start-up from a 10 us supply ramp

.include $ROOT/circuit/pelif_filter.sp

vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})
vmid mid 0 pwl(0 0 10u {vdd/2})

* mixer output, no signal
rmix in mid 2meg
cmix in 0 0.1p

* reference, switched on with the supply
iref vdd iref dc 10u
rref vdd iref 10meg
cref vdd iref 1p

* Q = 1, code 7, test off
vq qsel 0 0
vtrim3 trim3 0 0
vtrim2 trim2s 0 pwl(0 0 10u {vdd})
rtrim2 trim2s trim2 1k
rtrim1 trim2s trim1 1k
rtrim0 trim2s trim0 1k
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
.control
tran 10n 50u 0 10n uic
let vag = v(xf.vag)
let nin = v(in)
let n1 = v(xf.n1)
let lp = i(vlp)
let bp = i(vbp)
let hp = i(vhp)
set wr_singlescale
set wr_vecnames
wrdata power_up.txt vag nin n1 lp bp hp
.endc
.end

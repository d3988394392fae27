* Pelif supply current with the notch and all-pass outputs on: aen high, Q = 1, test path off

.include $ROOT/circuit/pelif_filter.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* mixer output, no signal
rmix in mid 2meg
cmix in 0 0.1p

* reference
iref vref iref dc 10u
vref vref 0 {vdd}
rref vref iref 10meg
cref vref iref 1p

* Q = 1, code 7, test off, aen high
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
vaen aen 0 {vdd}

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
tran 10n 30u
meas tran ivdd avg i(vdd) from=20u to=30u
meas tran ivddd avg i(vddd) from=20u to=30u
let idd = -(ivdd + ivddd)*1e6
echo "idd_ua = $&idd"
.endc
.end

* Pelif outputs while aen steps low, high and low again, 10 uA peak at 200 kHz, Q = 1, trimmed code

.include $ROOT/circuit/pelif_filter.sp

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmid mid 0 {vdd/2}

* mixer output: 10 uA peak at 200 kHz behind 2 Mohm || 0.1 pF
iin 0 in dc 0 ac 1 sin(0 10u 200k)
rmix in mid 2meg
cmix in 0 0.1p

* reference
iref vdd iref dc 10u
rref vdd iref 10meg
cref vdd iref 1p

* controls through 1 kOhm: Q = 1, trim code from code, test off
.param code=7
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vq qs 0 0
rq qs qsel 1k
vtrim3 trim3s 0 {bit3*vdd}
vtrim2 trim2s 0 {bit2*vdd}
vtrim1 trim1s 0 {bit1*vdd}
vtrim0 trim0s 0 {bit0*vdd}
rtrim3 trim3s trim3 1k
rtrim2 trim2s trim2 1k
rtrim1 trim1s trim1 1k
rtrim0 trim0s trim0 1k
vten tens 0 0
rten tens ten 1k

* aen up at an input zero crossing and down at an input peak, 10 ns edges.
* The reference run keeps the same breakpoints with toggle=0, so both runs
* step alike until the first edge. The times must match pelif/post.py.
.param toggle=1
vaen aens 0 pwl(0 0 30u 0 30.01u {toggle*vdd} 56.25u {toggle*vdd} 56.26u 0)
raen aens aen 1k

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

* A 1 TOhm shunt on every node lets the operating point converge at Q = 2.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* trim search: the code whose band-pass peak lies nearest to 2 MHz, aen
* low. At tt the corner is the tester's 27 C and 3.3 V, as in the trimmed
* benches; at other corners the search runs at the corner itself.
set best_code = -1
set best_error = 1e12
foreach trim 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  destroy all
  alterparam code = $trim
  reset
  ac lin 1001 1.2e6 3.2e6
  let bpmag = mag(i(vbp))
  let peak_hz = vecmax(real(frequency)*(bpmag ge vecmax(bpmag)))
  let miss = abs(peak_hz - 2e6)
  if miss < $best_error
    set best_code = $trim
    set best_error = "$&miss"
    set best_hz = "$&peak_hz"
  end
end
echo "trim_code = $best_code" > aen_toggle_trim.txt
echo "trim_f0_hz = $best_hz" >> aen_toggle_trim.txt
alterparam code = $best_code

* Both runs record from 25 us, 5 us before the first edge. Plots are
* cleared first, so a failed run leaves no vector of the one before to write.
destroy all
reset
tran 5n 80u 25u 5n
let lp = i(vlp)
let bp = i(vbp)
let hp = i(vhp)
wrdata aen_toggle.txt lp bp hp

destroy all
alterparam toggle = 0
reset
tran 5n 80u 25u 5n
let lp = i(vlp)
let bp = i(vbp)
let hp = i(vhp)
wrdata aen_toggle_ref.txt lp bp hp
.endc
.end

* Pelif DOCCII2 alone: zo over four times its x current at 2 MHz, x loaded by its part of C2

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
iref vdd ib dc 10u
rref vdd ib 10meg
cref vdd ib 1p
vy y 0 dc {vdd/2} ac 1

* zo and zf into 1 kOhm at mid-supply
vpzo zo zoo 0
rzo zoo mid 1k
rzf zf mid 1k
* za steered to the dump, held at mid-supply
vzd zd mid 0
rza za mid 1k
xd vdd 0 ib 0 y x x zf zo za zd pelif_doccii2

* x load: part b of C2 at code 7, the typical trim (0.73 pF fixed and 0.245 pF switched in)
vpx x xl 0
xcb xl 0 cap_cmim w=25.48u l=25.48u
* Follower well junction on x, which the extraction lacks: 37.2 fF at 1.65 V from
* the drawn well and the kit's isolbox diode (layout/well_cap.py). It sits past
* the current probe because the follower carries its current, so the copy sees it
* as it sees the load.
cwell xl 0 37.2f

.option method=gear reltol=1e-4
.nodeset v(x)={vdd/2}
.control
ac lin 3 1.9meg 2.1meg

let izo = mag(i(vpzo))
let ix = mag(i(vpx))
* A failed measure keeps the value that the name held before, so each one
* starts from -1 and a negative result stops the run.
let ix_in = -1
let izo_out = -1
meas ac ix_in find ix at=2meg
meas ac izo_out find izo at=2meg
if ix_in le 0
  echo "doccii2: no x current"
  quit 1
end
if izo_out le 0
  echo "doccii2: no zo current"
  quit 1
end
let gain = 20*log10(izo_out/(4*ix_in))
echo "zo_gain_db = $&gain"
.endc
.end

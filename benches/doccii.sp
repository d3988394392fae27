* Pelif DOCCII1 alone: zo copy over its x current at 2 MHz, x loaded by R1 at Q = 1 and at Q = 2

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* R1 = 20 kOhm: one rppd unit of the resistor pair on x
iref20 vdd ib20 dc 10u
rref20 vdd ib20 10meg
cref20 vdd ib20 1p
vy20 y20 0 dc {vdd/2} ac 1
vpx20 x20 xl20 0
xr20 xl20 mid 0 rppd w=1u l=77.6u b=0
vpzo20 zo20 zoo20 0
rzo20 zoo20 mid 1k
rzf20 zf20 mid 1k
raen20 aen20 0 1k
* za steered to the dump, held at mid-supply
vzd20 zd20 mid 0
rza20 za20 mid 1k
xd20 vdd 0 ib20 aen20 y20 x20 x20 zf20 zo20 za20 zd20 pelif_doccii
* Junction of the follower's NWell on x at 1.65 V, from layout/well_cap.py on
* the drawn block. Extraction has no well junction, so it is added here.
cwell20 x20 0 19.35f

* R1 = 10 kOhm: two units in parallel
iref10 vdd ib10 dc 10u
rref10 vdd ib10 10meg
cref10 vdd ib10 1p
vy10 y10 0 dc {vdd/2} ac 1
vpx10 x10 xl10 0
xr10a xl10 mid 0 rppd w=1u l=77.6u b=0
xr10b xl10 mid 0 rppd w=1u l=77.6u b=0
vpzo10 zo10 zoo10 0
rzo10 zoo10 mid 1k
rzf10 zf10 mid 1k
raen10 aen10 0 1k
vzd10 zd10 mid 0
rza10 za10 mid 1k
xd10 vdd 0 ib10 aen10 y10 x10 x10 zf10 zo10 za10 zd10 pelif_doccii
cwell10 x10 0 19.35f

.option method=gear reltol=1e-4
.nodeset v(x20)={vdd/2} v(x10)={vdd/2}
.control
ac lin 3 1.9meg 2.1meg

foreach r 20 10
  let ix = mag(i(vpx$r))
  let izo = mag(i(vpzo$r))
  * A failed measure keeps the value that the name held before, so each one
  * starts from -1 and a negative result stops the run.
  let ix_in = -1
  let izo_out = -1
  meas ac ix_in find ix at=2meg
  meas ac izo_out find izo at=2meg
  if ix_in le 0
    echo "doccii: no x current with $r kOhm on x"
    quit 1
  end
  if izo_out le 0
    echo "doccii: no zo current with $r kOhm on x"
    quit 1
  end
  let gain = 20*log10(izo_out/ix_in)
  echo "zo_gain_db = $&gain"
end
.endc
.end

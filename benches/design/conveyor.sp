* Pelif conveyors: y voltage to each z current at 2 MHz, with the real x loads

.include $ROOT/circuit/pelif_filter.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
iref vdd iref dc 10u
rref vdd iref 10meg

* controls
vq qsel 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vten ten 0 0
* za steered to its own pin, held at mid-supply like the output copies
vaen aen 0 {vdd}

* y of each conveyor driven alone, z outputs held at mid-supply
xbias vdd 0 iref ib3 ib1 ib2 ibt iba vag vag pelif_bias
rtp ibt 0 50k
rta iba 0 50k
vy3 y3 0 dc {vdd/2} ac 0
vy1 y1 0 dc {vdd/2} ac 0
vy2 y2 0 dc {vdd/2} ac 0
x3 vdd 0 ib3 ten aen y3 x3 x3 zc3 bp3 zt3 za3 zd pelif_docciii
x1 vdd 0 ib1 aen y1 x1 x1 zf1 zo1 za1 zd pelif_doccii
x2 vdd 0 ib2 aen y2 x2 x2 zf2 zo2 za2 zd pelif_doccii2
vzc3 zc3 mid 0
vbp3 bp3 mid 0
vzt3 zt3 mid 0
vzf1 zf1 mid 0
vzo1 zo1 mid 0
vzf2 zf2 mid 0
vzo2 zo2 mid 0
vza3 za3 mid 0
vza1 za1 mid 0
vza2 za2 mid 0
vzd zd mid 0

* real x loads: the resistor pair and the x half of the C2 bank
vl3 x3 l3 0
vl1 x1 l1 0
vl2 x2 l2 0
xrq vdd 0 l1 l3 vag qsel ten pelif_rq
xc2 mid l2 0 trim3 trim2 trim1 trim0 pelif_cbank
* the C1 lead: series rppd and the C1 bank, driven alone
vlead tl 0 dc {vdd/2} ac 0
xrlp tl tl2 0 rppd w=2u l=15.0u b=0
xc1p tl2 tl2 0 trim3 trim2 trim1 trim0 pelif_cbank
cw3 x3 0 20f
cw1 x1 0 20f
cw2 x2 0 20f
* follower well junctions, as pelif_filter adds them
cwell3 x3 0 19.4f
cwell1 x1 0 19.4f
cwell2 x2 0 37.2f

* A 1 TOhm shunt on every node lets the operating point converge at Q = 2; it draws under 4 pA.
.option method=gear reltol=1e-4 rshunt=1e12
.csparam vddc={vdd}
.control
foreach q 0 1
  let qv = $q*vddc
  alter vq dc = $&qv
  foreach code 0 15
    let tv = vddc*$code/15
    alter vtrim3 dc = $&tv
    alter vtrim2 dc = $&tv
    alter vtrim1 dc = $&tv
    alter vtrim0 dc = $&tv
    alter vy3 ac = 1
    alter vy1 ac = 1
    alter vy2 ac = 1
    alter vlead ac = 1
    ac lin 1 2e6 2e6
    * phase in degrees of each z current against the ideal, which is v(y) times the load admittance
    let y3load = i(vl3)/v(x3)
    let y1load = i(vl1)/v(x1)
    let y2load = i(vl2)/v(x2)
    let ph_zc3 = 180/pi*cph(i(vzc3)/y3load)
    let ph_bp3 = 180/pi*cph(i(vbp3)/y3load)
    let ph_y3 = 180/pi*cph(-i(vy3)/y3load)
    let ph_zf1 = 180/pi*cph(-i(vzf1)/y1load)
    let ph_zo1 = 180/pi*cph(i(vzo1)/y1load)
    let ph_zf2 = 180/pi*cph(-i(vzf2)/y2load)
    let ph_zo2 = 180/pi*cph(i(vzo2)/(4*y2load))
    let za3_pct = 100*(mag(i(vza3)/i(vbp3)) - 1)
    let za3_deg = 180/pi*cph(i(vza3)/i(vbp3))
    let za1_pct = 100*(mag(i(vza1)/i(vzo1)) - 1)
    let za1_deg = 180/pi*cph(i(vza1)/i(vzo1))
    let za2_pct = 100*(mag(i(vza2)/i(vzo2)) - 1)
    let za2_deg = 180/pi*cph(i(vza2)/i(vzo2))
    let g_zc3 = mag(i(vzc3)/y3load)
    let g_zf1 = mag(i(vzf1)/y1load)
    let g_zf2 = mag(i(vzf2)/y2load)
    let g_zo2 = mag(i(vzo2)/(4*y2load))
    let ph_x3 = 180/pi*cph(v(x3))
    let ph_x1 = 180/pi*cph(v(x1))
    let ph_x2 = 180/pi*cph(v(x2))
    let lead = 90 + 180/pi*cph(v(tl)/(-i(vlead)))
    let inductor = ph_zc3 + ph_zf1 + lead
    let capacitor = ph_zf2
    let net = inductor - capacitor
    echo "q$q code$code: phase_deg zc3 $&ph_zc3 bp3 $&ph_bp3 y3 $&ph_y3 zf1 $&ph_zf1 zo1 $&ph_zo1 zf2 $&ph_zf2 zo2 $&ph_zo2"
    echo "q$q code$code: gain zc3 $&g_zc3 zf1 $&g_zf1 zf2 $&g_zf2 zo2 $&g_zo2 x_phase_deg x3 $&ph_x3 x1 $&ph_x1 x2 $&ph_x2"
    echo "q$q code$code: za_against_twin_pct za3 $&za3_pct za1 $&za1_pct za2 $&za2_pct za_against_twin_deg za3 $&za3_deg za1 $&za1_deg za2 $&za2_deg"
    echo "q$q code$code: lead_deg $&lead inductor_path_deg $&inductor capacitor_path_deg $&capacitor net_deg $&net"
    echo "net_phase_deg = $&net"
  end
end
.endc
.end

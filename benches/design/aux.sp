* Pelif aux block: path gains, standing current and supply current with aen high and low

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vaen aen 0 {vdd}

* the block's supply, metered apart from the ideal sources
vsup vdd vdda 0

* ideal inputs: the bias line, the joined LP and HP copies, za3, and the dump
iib vdd ib dc 10u
izs vdd zs dc 60u ac 0
iza3 vdd za3 dc 20u ac 0
izd vdd zd dc 0

xaux vdda 0 ib aen zs za3 zd ntch ap pelif_aux

* loads at mid-supply, each current positive when the pin sinks
vntch ntchl ntch 0
rntch mid ntchl 1k
vap apl ap 0
rap mid apl 1k

.option method=gear reltol=1e-4
.control
set num_threads=1

* aen high: bias and standing current left at the outputs
op
let offset_ntch = 1e6*i(vntch)
let offset_ap = 1e6*i(vap)
let idd_on = 1e6*i(vsup)
let vzs = v(zs)
let vza3 = v(za3)
let vzd_on = v(zd)
echo "offset_ntch_ua = $&offset_ntch"
echo "offset_ap_ua = $&offset_ap"
echo "idd_on_ua = $&idd_on"
echo "zs_v = $&vzs"
echo "za3_v = $&vza3"
echo "zd_on_v = $&vzd_on"

* zs into ntch and ap
* Figures are kept as variables, since each analysis starts a new plot.
alter izs ac = 1
ac lin 1 2e6 2e6
let gain_zs_ntch = mag(i(vntch))
set gain_zs_ntch = "$&gain_zs_ntch"
let phase_zs_ntch = 180/pi*cph(i(vntch))
set phase_zs_ntch = "$&phase_zs_ntch"
let gain_zs_ap = mag(i(vap))
set gain_zs_ap = "$&gain_zs_ap"
let phase_zs_ap = 180/pi*cph(i(vap))
set phase_zs_ap = "$&phase_zs_ap"
ac dec 20 10k 20meg
let flat_zs_ntch = 100*vecmax(abs(mag(i(vntch)) - 1))
set flat_zs_ntch = "$&flat_zs_ntch"
let flat_zs_ap = 100*vecmax(abs(mag(i(vap)) - 1))
set flat_zs_ap = "$&flat_zs_ap"

* za3 into ap, which it sources, so the path's gain is -i(vap)
alter izs ac = 0
alter iza3 ac = 1
ac lin 1 2e6 2e6
let gain_za3_ap = mag(-i(vap))
set gain_za3_ap = "$&gain_za3_ap"
let phase_za3_ap = 180/pi*cph(-i(vap))
set phase_za3_ap = "$&phase_za3_ap"
ac dec 20 10k 20meg
let flat_za3_ap = 100*vecmax(abs(mag(i(vap)) - 1))
set flat_za3_ap = "$&flat_za3_ap"
alter iza3 ac = 0

compose gains values ($gain_zs_ntch) ($gain_zs_ap) ($gain_za3_ap)
compose phases values ($phase_zs_ntch) ($phase_zs_ap) ($phase_za3_ap)
let gain_spread = 100*(vecmax(gains) - vecmin(gains))
let phase_spread = vecmax(phases) - vecmin(phases)
echo "gain_zs_ntch = $gain_zs_ntch"
echo "gain_zs_ap = $gain_zs_ap"
echo "gain_za3_ap = $gain_za3_ap"
echo "phase_zs_ntch_deg = $phase_zs_ntch"
echo "phase_zs_ap_deg = $phase_zs_ap"
echo "phase_za3_ap_deg = $phase_za3_ap"
echo "gain_spread_pct = $&gain_spread"
echo "phase_spread_deg = $&phase_spread"
echo "flat_zs_ntch_pct = $flat_zs_ntch"
echo "flat_zs_ap_pct = $flat_zs_ap"
echo "flat_za3_ap_pct = $flat_za3_ap"

* aen low: every za current steered into the dump
alter vaen dc = 0
alter izs dc = 0
alter iza3 dc = 0
alter izd dc = 80u
op
let ntch_off = 1e6*i(vntch)
let ap_off = 1e6*i(vap)
let idd_off = 1e6*i(vsup)
let vzd = v(zd)
echo "ntch_off_ua = $&ntch_off"
echo "ap_off_ua = $&ap_off"
echo "idd_off_ua = $&idd_off"
echo "zd_v = $&vzd"
.endc
.end

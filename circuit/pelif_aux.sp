* pelif_aux: notch and all-pass outputs from the conveyors' za copies
.subckt pelif_aux vdd vss ib aen zs za3 zd ntch ap

* enable
xmn_pull aen vdd vss vss sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    ; weak pull-down, an open pin is off
xmn_inv aenb aen vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_inv aenb aen vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias input
xmn_ib ib ib vss vss sg13_hv_nmos w=8u l=16u ng=2 as=2.72p ad=2.32p ps=17.36u pd=9.16u    ; long, DC only, in 4 um fingers as the line copy
xc_ib ib vss cap_cmim w=20u l=20u

* p line with its own cascode gate
* The line resistor puts the cascode gate under vbp, so one branch sets both
* gates and every p unit sees the reference's drain. The line runs at 5 uA on
* half units to keep the block inside its supply budget.
xmn_line nline ib vss vss sg13_hv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; half unit, 5 uA
xmn_line_on vbpc aen nline vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr_line vbp vbpc vss rppd w=0.5u l=23.7u b=7    ; 100 kOhm, 0.5 V
xmp_linec vbp vbpc pline pline sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_line pline vbp vdd vdd sg13_hv_pmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u    ; one finger of the p unit
xmp_line_off vbp aen vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc_vbp vdd vbp cap_cmim w=20u l=20u
xc_vbpc vdd vbpc cap_cmim w=20u l=20u

* n cascode gate: sources held 0.7 V over vss
xmp_nc pnc vbp vdd vdd sg13_hv_pmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u    ; 2.5 uA
xmp_ncc vbnc vbpc pnc pnc sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_ncd vbnc vbnc rnc vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; cascode density
xr_nc rnc vss vss rppd w=0.5u l=38u b=13    ; 280 kOhm
xmn_nc_off vbnc aenb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc_vbnc vbnc vss cap_cmim w=20u l=20u

* zs: cascoded diode and its two copies
xmn_zsc zs vbnc dzs vss sg13_hv_nmos w=24u l=0.5u ng=3 as=7.36p ad=7.36p ps=33.84u pd=33.84u    ; diode through its cascode, as its copies
xmn_zs dzs zs rzs vss sg13_hv_nmos w=12u l=1u ng=6 as=3.68p ad=3.48p ps=19.68u pd=15.48u    ; short, mirror pole near 400 MHz
xr_zs rzs vss vss rppd w=6u l=57.4u b=0    ; 2.5 kOhm, 0.15 V
xmn_nt dnt zs rnt vss sg13_hv_nmos w=12u l=1u ng=6 as=3.68p ad=3.48p ps=19.68u pd=15.48u
xr_nt rnt vss vss rppd w=6u l=57.4u b=0
xmn_ntc ntch vbnc dnt vss sg13_hv_nmos w=24u l=0.5u ng=3 as=7.36p ad=7.36p ps=33.84u pd=33.84u
xmn_ap dap zs rap vss sg13_hv_nmos w=12u l=1u ng=6 as=3.68p ad=3.48p ps=19.68u pd=15.48u
xr_ap rap vss vss rppd w=6u l=57.4u b=0
xmn_apc ap vbnc dap vss sg13_hv_nmos w=24u l=0.5u ng=3 as=7.36p ad=7.36p ps=33.84u pd=33.84u
xmn_zs_off zs aenb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* standing current cancelled at the outputs
xmp_ntk knt vbp vdd vdd sg13_hv_pmos w=144u l=6u ng=12 as=42.96p ad=41.76p ps=175.16u pd=150.96u    ; 60 uA
xmp_ntkc ntch vbpc knt knt sg13_hv_pmos w=48u l=0.5u ng=6 as=14.72p ad=13.92p ps=67.68u pd=51.48u
xmp_apk kap vbp vdd vdd sg13_hv_pmos w=96u l=6u ng=8 as=29.04p ad=27.84p ps=124.84u pd=100.64u    ; 40 uA, za3 brings the other 20
xmp_apkc ap vbpc kap kap sg13_hv_pmos w=32u l=0.5u ng=4 as=10.08p ad=9.28p ps=50.52u pd=34.32u

* za3: own diode, turned round into ap
xmn_z3c za3 vbnc dz3 vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmn_z3 dz3 za3 rz3 vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=1.16p ps=9.36u pd=5.16u    ; zs density
xr_z3 rz3 vss vss rppd w=2u l=57.4u b=0    ; 7.5 kOhm
xmn_z3_off za3 aenb vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_tn dtn za3 rtn vss sg13_hv_nmos w=4u l=1u ng=2 as=1.36p ad=1.16p ps=9.36u pd=5.16u
xr_tn rtn vss vss rppd w=2u l=57.4u b=0
xmn_tnc tg vbnc dtn vss sg13_hv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmp_tdc tg vbpc ptd ptd sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=4.64p ps=33.36u pd=17.16u    ; diode through its cascode, as its copy
xmp_td ptd tg rtd vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.32p ps=17.36u pd=9.16u    ; short, the p pole is the slower one
xr_td vdd rtd vss rppd w=2u l=47.8u b=0    ; 6.25 kOhm
xmp_ta pta tg rta vdd sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=2.32p ps=17.36u pd=9.16u
xr_ta vdd rta vss rppd w=2u l=47.8u b=0
xmp_tac ap vbpc pta pta sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=4.64p ps=33.36u pd=17.16u
xmp_tg_off tg aen vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dump for the za currents while aen is low
xmn_dump1 zd zd dump vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24.2p ad=23.2p ps=104.84u pd=84.64u    ; wide, 1.3 to 1.75 V over the corners at 80 uA
xmn_dump2 dump dump vss vss sg13_hv_nmos w=80u l=0.5u ng=8 as=24.2p ad=23.2p ps=104.84u pd=84.64u

* estimated wire loads
cw_aenb aenb vss 5f
cw_nline nline vss 5f
cw_vbpc vbpc vss 5f
cw_vbp vbp vss 5f
cw_pline pline vss 5f
cw_pnc pnc vss 5f
cw_vbnc vbnc vss 5f
cw_rnc rnc vss 5f
cw_dzs dzs vss 5f
cw_rzs rzs vss 5f
cw_dnt dnt vss 5f
cw_rnt rnt vss 5f
cw_dap dap vss 5f
cw_rap rap vss 5f
cw_knt knt vss 5f
cw_kap kap vss 5f
cw_dz3 dz3 vss 5f
cw_rz3 rz3 vss 5f
cw_dtn dtn vss 5f
cw_rtn rtn vss 5f
cw_tg tg vss 5f
cw_ptd ptd vss 5f
cw_rtd rtd vss 5f
cw_pta pta vss 5f
cw_rta rta vss 5f
cw_dump dump vss 5f
.ends pelif_aux

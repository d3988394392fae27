* pelif_docciii: DOCCIII, its X current mirrored back into Y, with Z+ copies zc and bp and a test copy zt
.subckt pelif_docciii vdd vss ib ten y x xs zc bp zt

* bias from the 10 uA input
XMN0 ib ib vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u      ; long, DC only
XMN1 mn1 ib vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMN1C vbp vbpc mn1 vss sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u    ; holds mn1 near the diode's voltage, so vbp copies 10 uA closely
XMP0 vbp vbp vdd vdd sg13_hv_pmos w=30u l=4u ng=3 as=7.2p ad=7.2p ps=41.4u pd=41.4u   ; 10 uA p unit, 0.3 V overdrive
XCD1 vdd vbp cap_cmim w=20u l=20u                                                      ; x swing couples into vbp through the big sources
XCD2 ib vss cap_cmim w=20u l=20u

* n cascode gate: copy-type diode under cascode-type diode
XMP1 vbnc vbp vdd vdd sg13_hv_pmos w=30u l=4u ng=3 as=7.2p ad=7.2p ps=41.4u pd=41.4u
XMNC1 vbnc vbnc nc1 vss sg13_hv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u  ; cascode density at half current
XMNS1 nc1 nc1 vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u      ; sense density at half current
XCD4 vbnc vss cap_cmim w=20u l=20u

* p cascode gate
XMN2 vbpc ib vss vss sg13_hv_nmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMPS1 pc1 pc1 vdd vdd sg13_hv_pmos w=30u l=4u ng=3 as=7.2p ad=7.2p ps=41.4u pd=41.4u
XMPC1 vbpc vbpc pc1 pc1 sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u   ; own well, no body effect
XCD3 vdd vbpc cap_cmim w=20u l=20u

* buffer: p pair, y against xs
XMPT tail vbp vdd vdd sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u   ; 20 uA tail
XMPA oa y tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u      ; 0.12 mS, inputs reach 1.8 V at slow
XMPB vg xs tail tail sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
XMNA oa oa vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u         ; short for a mirror pole near 200 MHz
XMNB vg oa vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* Compensation sits between y and vg rather than at ground. It sets the same
* loop bandwidth, but feeds y forward to the follower gate, so x tracks y in
* phase far above the loop's own crossover.
XCF y vg cap_cmim w=24u l=24u

* x stage: p follower (well on x), its drain current sensed in mns
XMPS xis vbp vdd vdd sg13_hv_pmos w=180u l=4u ng=18 as=37.2p ad=34.2p ps=207u pd=187u  ; 60 uA into x
XMPSC x vbpc xis xis sg13_hv_pmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u  ; keeps x off vbp
XMF fd vg x x sg13_hv_pmos w=60u l=0.45u ng=4 as=15.9p ad=11.4p ps=92.1u pd=61.5u      ; small, x node under 60 fF
XMNI fd ib vss vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u     ; takes 40 uA before sensing
XMFC s vss fd x sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u      ; hides the follower drain from s
XMNS s s vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u        ; 20 uA standing sense current

* zc: Z+ copy into C1
XMNO1 nc2 s vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMNO2 zc vbnc nc2 vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMPO1 pc2 vbp vdd vdd sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u   ; cancels the standing 20 uA
XMPO2 zc vbpc pc2 pc2 sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* y: Z- copy back into y through a p mirror
XMNF1 nf1 s vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMNF2 pf vbnc nf1 vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMPF0 pf pf vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u         ; short, this lag shifts f0
XMPF1 pf1 pf vdd vdd sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMPF2 y vbpc pf1 pf1 sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XMNF3 nf3 ib vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u      ; cancels the standing 20 uA
XMNF4 y vbnc nf3 vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* bp: Z+ copy, band-pass output
XMNB1 nb1 s vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMNB2 bp vbnc nb1 vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMPB1 pb1 vbp vdd vdd sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XMPB2 bp vbpc pb1 pb1 sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* zt: Z+ test copy, its cascodes shut off unless ten is high
XMIT1 tenb ten vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIT2 tenb ten vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTS1 vbnct ten vbnc vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTS2 vbnct tenb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTS3 vbpct ten vbpc vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTS4 vbpct ten vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTN1 nt1 s vss vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMTN2 zt vbnct nt1 vss sg13_hv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMTP1 pt1 vbp vdd vdd sg13_hv_pmos w=60u l=4u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XMTP2 zt vbpct pt1 pt1 sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* estimated wire loads
CW1 vbp vss 5f
CW1A mn1 vss 5f
CW2 vbnc vss 5f
CW3 vbpc vss 5f
CW4 nc1 vss 5f
CW5 pc1 vss 5f
CW6 tail vss 5f
CW7 oa vss 5f
CW8 vg vss 5f
CW9 xis vss 5f
CW10 fd vss 5f
CW11 s vss 5f
CW12 nc2 vss 5f
CW13 pc2 vss 5f
CW14 nf1 vss 5f
CW15 pf vss 5f
CW16 pf1 vss 5f
CW17 nf3 vss 5f
CW18 nb1 vss 5f
CW19 pb1 vss 5f
CW20 nt1 vss 5f
CW21 pt1 vss 5f
CW22 vbnct vss 5f
CW23 vbpct vss 5f
CW24 tenb vss 5f
CWX x vss 30f   ; wells of the follower and its cascode, estimated

.ends pelif_docciii

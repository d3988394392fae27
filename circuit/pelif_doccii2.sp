* pelif_doccii2: DOCCII driving the x part of C2, with a Z- copy and a Z+ copy of gain 4 (DOCCII2)
* Typed out by circuit/pelif_conveyor.py from its device sizes; edit the script, not this file.
.subckt pelif_doccii2 vdd vss ib aen y x xs zf zo za zd

* bias from the 10 uA input
XMN0 ib ib vss vss sg13_hv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; long, DC only
XMN1 vbp ib vss vss sg13_hv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP0 p0 vbp vdd vdd sg13_hv_pmos w=24u l=6u ng=2 as=8.16p ad=6.96p ps=49.36u pd=25.16u
XMP0C vbp vbpc p0 p0 sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; diode through its cascode, so every p unit sees the same drain
XCD1 vdd vbp cap_cmim w=20u l=20u    ; x swing couples into vbp through the big sources
XCD2 ib vss cap_cmim w=20u l=20u

* n line made from the p line
* Every n source copies vbn, which this link makes from vbp. An error of the
* vbp copy then scales both lines together and leaves the standing currents
* cancelled.
XMPL pl vbp vdd vdd sg13_hv_pmos w=72u l=6u ng=6 as=22.08p ad=20.88p ps=99.68u pd=75.48u
XMPLC vbn vbpc pl pl sg13_hv_pmos w=24u l=0.5u ng=3 as=7.36p ad=7.36p ps=33.84u pd=33.84u
XMNLC vbn vbnc nl vss sg13_hv_nmos w=12u l=0.5u ng=3 as=3.68p ad=3.68p ps=17.84u pd=17.84u
XMNL nl vbn vss vss sg13_hv_nmos w=24u l=16u ng=3 as=7.36p ad=7.36p ps=33.84u pd=33.84u
XCD5 vbn vss cap_cmim w=20u l=20u

* p cascode gate: sources held 0.75 V under vdd
XRPC vdd rpc vss rppd w=0.5u l=35.5u b=3    ; 75 kOhm at 10 uA
XMPCD vbpc vbpc rpc rpc sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; cascode density
XMNPC vbpc ib vss vss sg13_hv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; from ib, so the bias has no zero-current state
XCD3 vdd vbpc cap_cmim w=20u l=20u

* n cascode gate: sources held 0.8 V over vss
XMPNC vbnc vbp vdd vdd sg13_hv_pmos w=24u l=6u ng=2 as=8.16p ad=6.96p ps=49.36u pd=25.16u
XMNCD vbnc vbnc rnc vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; cascode density
XRNC rnc vss vss rppd w=0.5u l=38u b=3    ; 80 kOhm at 10 uA
XCD4 vbnc vss cap_cmim w=20u l=20u

* buffer tail gate
XMNT0 vbt ib vss vss sg13_hv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPTD vbt vbt vdd vdd sg13_hv_pmos w=30u l=4u ng=3 as=9.2p ad=9.2p ps=41.84u pd=41.84u    ; low density, the tail needs headroom

* buffer: p pair, y against xs
XMPT tail vbt vdd vdd sg13_hv_pmos w=60u l=4u ng=6 as=18.4p ad=17.4p ps=83.68u pd=63.48u    ; 20 uA tail
XMPA oa y tail tail sg13_hv_pmos w=40u l=1u ng=4 as=12.6p ad=11.6p ps=62.52u pd=42.32u    ; 0.12 mS, inputs reach 1.8 V at slow
XMPB vg xs tail tail sg13_hv_pmos w=40u l=1u ng=4 as=12.6p ad=11.6p ps=62.52u pd=42.32u
XMNA oa oa vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u    ; short for a mirror pole near 200 MHz
XMNB vg oa vss vss sg13_hv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* Compensation sits between y and vg rather than at ground. It sets the same
* loop bandwidth, but feeds y forward to the follower gate, so x tracks y in
* phase far above the loop's own crossover.
XCF y vg cap_cmim w=48u l=48u    ; 3.5 pF: holds the loop that zf closes through y 6 dB under unity at 6 MHz
XCC vg vss cap_cmim w=11u l=11u    ; 0.19 pF: the feedforward alone lifts x over y above the band, and HP with it

* x stage: p follower, well on x, folded into the p sense diode
XMPS xis vbp vdd vdd sg13_hv_pmos w=72u l=6u ng=6 as=22.08p ad=20.88p ps=99.68u pd=75.48u    ; 30 uA into x
XMPSC x vbpc xis xis sg13_hv_pmos w=24u l=0.5u ng=3 as=7.36p ad=7.36p ps=33.84u pd=33.84u    ; keeps x off vbp
XMF fd vg x x sg13_hv_pmos w=200u l=0.45u ng=8 as=60.5p ad=58p ps=254.84u pd=204.64u    ; 0.6 mS, x pole with 1.3 pF near 70 MHz
XMNI fd vbn vss vss sg13_hv_nmos w=32u l=16u ng=4 as=10.08p ad=9.28p ps=50.52u pd=34.32u    ; 40 uA, leaves 10 uA standing in the sense diode
XMFC s vbnc fd vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; fold, holds fd near 0.8 V
XRD vdd rd vss rppd w=1u l=38u b=0
XMPD sd s rd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPDC s vbpc sd sd sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    ; diode through its cascode, as its copies

* zo: Z+ copy of gain 4, since a quarter of C2 sits on x
XRZO1 vdd rzo1 vss rppd w=1u l=38u b=0
XMPZO1 pzo s rzo1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCLZO1 rzo1 vdd cap_cmim w=14u l=14u    ; 0.3 pF across each degeneration: HP keeps its gain to 10 f0, where the all-pass is HP
XRZO2 vdd rzo2 vss rppd w=1u l=38u b=0
XMPZO2 pzo s rzo2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCLZO2 rzo2 vdd cap_cmim w=14u l=14u
XRZO3 vdd rzo3 vss rppd w=1u l=38u b=0
XMPZO3 pzo s rzo3 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCLZO3 rzo3 vdd cap_cmim w=14u l=14u
XRZO4 vdd rzo4 vss rppd w=1u l=38u b=0
XMPZO4 pzo s rzo4 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCLZO4 rzo4 vdd cap_cmim w=14u l=14u
XMPZOC zo vbpc pzo pzo sg13_hv_pmos w=32u l=0.5u ng=4 as=10.08p ad=9.28p ps=50.52u pd=34.32u
XMNZOC zo vbnc nzo vss sg13_hv_nmos w=16u l=0.5u ng=2 as=5.44p ad=4.64p ps=33.36u pd=17.16u
XMNZO nzo vbn vss vss sg13_hv_nmos w=32u l=16u ng=4 as=10.08p ad=9.28p ps=50.52u pd=34.32u    ; cancels the standing 40 uA

* za: twin of zo for the notch and all-pass
XRZA1 vdd rza1 vss rppd w=1u l=38u b=0
XMPZA1 pza s rza1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCLZA1 rza1 vdd cap_cmim w=14u l=14u    ; as zo
XRZA2 vdd rza2 vss rppd w=1u l=38u b=0
XMPZA2 pza s rza2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCLZA2 rza2 vdd cap_cmim w=14u l=14u
XRZA3 vdd rza3 vss rppd w=1u l=38u b=0
XMPZA3 pza s rza3 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCLZA3 rza3 vdd cap_cmim w=14u l=14u
XRZA4 vdd rza4 vss rppd w=1u l=38u b=0
XMPZA4 pza s rza4 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCLZA4 rza4 vdd cap_cmim w=14u l=14u
XMPZAC za vbpca pza pza sg13_hv_pmos w=32u l=0.5u ng=4 as=10.08p ad=9.28p ps=50.52u pd=34.32u
XMPZDC zd vbpcd pza pza sg13_hv_pmos w=32u l=0.5u ng=4 as=10.08p ad=9.28p ps=50.52u pd=34.32u

* za steering: aen high to za, low to zd
XMIA1 aenb aen vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; static enable, small
XMIA2 aenb aen vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAS1 vbpca aenb vbpc vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; passes the cascode bias, carries no DC
XMAS2 vbpca aen vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; turns the cascode off
XMAS3 vbpcd aen vbpc vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; passes the cascode bias, carries no DC
XMAS4 vbpcd aenb vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; turns the cascode off

* zf: Z- copy
XRZFP vdd rzfp vss rppd w=1u l=38u b=0
XMPZF pzf s rzfp vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPZFC gzf vbpc pzf pzf sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNZFDC gzf vbnc dzf vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNZFD dzf gzf rzfd vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRZFD rzfd vss vss rppd w=1u l=57.4u b=0
XRZFN rzfn vss vss rppd w=1u l=57.4u b=0
XMNZF nzf gzf rzfn vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNZFC zf vbnc nzf vss sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPZFKC zf vbpc kzf kzf sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPZFK kzf vbp vdd vdd sg13_hv_pmos w=24u l=6u ng=2 as=8.16p ad=6.96p ps=49.36u pd=25.16u    ; cancels the standing 10 uA
* The lag of this copy shrinks the part of C2 that n_in sees as the frequency
* rises, and HP, which copies the whole of it, grows above f0.
* A capacitor across the copy's degeneration gives it a lead that grows with frequency.
XCZFN rzfn vss cap_cmim w=17u l=17u    ; 0.43 pF

.ends pelif_doccii2

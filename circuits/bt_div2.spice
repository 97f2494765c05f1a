.subckt bt_div2 ckp ckn outp outn ibias vdd vss

* CLOCK BIAS
* The ckn gates sit 40 mV above the ckp gates (ibias across xoffset). A
* static or dead clock then leaves the master holding and the slave
* transparent. Each clock device idles at only twice the diode current,
* because a higher idle current lets the latches free-run through the offset.
xoffset ibias vbp vss rppd w=0.5u l=1.3u
xdiode vbp vbp vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* CLOCK COUPLING
xcin_p ckp gckp cap_cmim w=12u l=12u
xcin_n ckn gckn cap_cmim w=12u l=12u
xbias_p gckp vbp vss rhigh w=0.5u l=7u
xbias_n gckn ibias vss rhigh w=0.5u l=7u

* MASTER LATCH
* The hold pairs are two thirds of the track pairs. Their idle loop gain
* (gm R of both hold pairs) then stays below 2 with a static clock, where
* 12 um pairs let the two latches ring at about 1.85 GHz at ss, -40 C.
xck_mtrack mtrack gckp vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xck_mhold mhold gckn vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xmtrack_p mp outp mtrack vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmtrack_n mn outn mtrack vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xmhold_p mp mn mhold vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmhold_n mn mp mhold vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* The mp load is 5% high to break the symmetry of the operating point, so
* the latches never start balanced.
xmload_p vdd mp vss rppd w=1u l=3.72u
xmload_n vdd mn vss rppd w=1u l=3.55u

* SLAVE LATCH
xck_strack strack gckn vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xck_shold shold gckp vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xstrack_p outn mp strack vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xstrack_n outp mn strack vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xshold_p outp outn shold vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshold_n outn outp shold vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsload_p vdd outp vss rppd w=1u l=3.55u
xsload_n vdd outn vss rppd w=1u l=3.55u
.ends bt_div2

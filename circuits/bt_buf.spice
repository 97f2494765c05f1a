.subckt bt_buf tp tn lop lon ibias vdd vss

* BIAS
xdiode ibias ibias vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail tail ibias vss vss sg13_lv_nmos w=60u l=0.3u ng=20 as=12.5p ad=11.4p ps=75.8u pd=67.6u ; 30 x the diode, about 1.2 mA at tt

* common-mode replica of the loads
xcm_sink vcm ibias vss vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The replica is sized for 2.82 um loads, not the 4.2 um ones. The pair
* gates then sit about 0.1 V above the output common mode, which keeps the
* tail out of triode at ss, -40 C and 1.08 V.
xcm_load vdd vcm vss rppd w=1u l=18.2u

* INPUT COUPLING
xcin_p tp gp cap_cmim w=8u l=8u
xcin_n tn gn cap_cmim w=8u l=8u
xbias_p gp vcm vss rhigh w=0.5u l=7u
xbias_n gn vcm vss rhigh w=0.5u l=7u

* PAIR AND LOADS
xpair_p lon gp tail vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xpair_n lop gn tail vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
xload_p vdd lop vss rppd w=2u l=4.2u ; gain for the first divider's clock
xload_n vdd lon vss rppd w=2u l=4.2u
.ends bt_buf

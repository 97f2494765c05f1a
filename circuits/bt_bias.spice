.subckt bt_bias iref en vdd vss vbt vb ibuf idiv1 idiv2 ic2c irec

* ENABLE
xinv_en en_n en vdd vss sg13g2_inv_1
xbuf_en en_on en_n vdd vss sg13g2_inv_1

* TAIL DIODE
* The switch closes the diode from drain to gate and carries no DC current.
xpass iref en_on vbt vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xdiode iref vbt vss vss sg13_lv_nmos w=36u l=0.2u ng=12 as=9.54p ad=6.84p ps=60.36u pd=40.56u

* DISABLED STATE
* IREF is dumped to vss while EN is low, so the pin stays near ground.
xclamp_vbt vbt en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdump_iref iref en_n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclamp_pbias pbias en_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS MIRROR
* The reference is a quarter of a tail unit. Its drain sits near 0.75 V, so it
* carries about 12 uA at tt and the diode takes 8 fingers for 1.5 uA a finger.
xref pbias vbt vss vss sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xout_buf ibuf pbias vdd vdd sg13_lv_pmos w=60u l=0.5u ng=30 as=12p ad=11.4p ps=76u pd=71.4u
xout_div1 idiv1 pbias vdd vdd sg13_lv_pmos w=60u l=0.5u ng=30 as=12p ad=11.4p ps=76u pd=71.4u
xout_div2 idiv2 pbias vdd vdd sg13_lv_pmos w=60u l=0.5u ng=30 as=12p ad=11.4p ps=76u pd=71.4u
xout_c2c ic2c pbias vdd vdd sg13_lv_pmos w=30u l=0.5u ng=15 as=6p ad=6p ps=38u pd=38u
xout_rec irec pbias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u

* VB REPLICA
* About 7 uA into 72 kOhm sets the replica source near 0.5 V, and the replica PMOS
* takes one threshold off it.
xout_replica top pbias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xtop top vss vss rppd w=0.5u l=138u
xreplica vb_raw vb_raw top top sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xreplica_load vb_raw vss vss rhigh w=0.5u l=340u

* vb filter, corner near 80 kHz
xfilter vb_raw vb vss rhigh w=0.5u l=680u
xfilter_cap vb vss cap_cmim w=25.8u l=25.8u
.ends bt_bias

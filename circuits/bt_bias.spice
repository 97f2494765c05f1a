.subckt bt_bias iref en vdd vss vbt vb ibuf idiv1 idiv2 ic2c irec clamp clamp_gates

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
xclamp_pmirror pmirror en_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclamp_pcas pcas en_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* CASCODE BIASES
* Each cascode gate is a diode at its cascode's current density plus about 0.2 V
* of IR drop, which sets the Vds of the mirror device under it. Both come up
* within a few ns of EN, so neither hangs on the slow pbias line.
xncas_switch ncas_feed en_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xncas_feed ncas_feed ncas vss rppd w=0.5u l=38u
xncas_drop ncas ncas_diode vss rppd w=0.5u l=15u
xncas_diode ncas_diode ncas_diode vss vss sg13_lv_nmos w=9u l=0.2u ng=3 as=2.04p ad=2.04p ps=7.36u pd=7.36u
xpcas_diode pcas_diode pcas_diode vdd vdd sg13_lv_pmos w=16u l=0.2u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.72u
xpcas_drop pcas_diode pcas vss rppd w=0.5u l=15u
xpcas_sink pcas vbt vss vss sg13_lv_nmos w=9u l=0.2u ng=3 as=2.04p ad=2.04p ps=7.36u pd=7.36u

* CASCODED IREF COPY
* A quarter of IREF is copied and mirrored up sixteen times into the replica's source node.
xcopy copy_mid vbt vss vss sg13_lv_nmos w=9u l=0.2u ng=3 as=2.04p ad=2.04p ps=7.36u pd=7.36u
xcopy_cas pmirror ncas copy_mid vss sg13_lv_nmos w=9u l=0.2u ng=3 as=2.04p ad=2.04p ps=7.36u pd=7.36u
xmirror mirror_mid pmirror vdd vdd sg13_lv_pmos w=16u l=0.2u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.72u
xmirror_cas pmirror pcas mirror_mid vdd sg13_lv_pmos w=16u l=0.2u ng=8 as=3.4p ad=2.72p ps=13.4u pd=10.72u
xfeed feed_mid pmirror vdd vdd sg13_lv_pmos w=256u l=0.2u ng=128 as=44.2p ad=43.52p ps=174.2u pd=171.52u
xfeed_cas top pcas feed_mid vdd sg13_lv_pmos w=256u l=0.2u ng=128 as=44.2p ad=43.52p ps=174.2u pd=171.52u

* VB REPLICA
* 64 fingers of the varactor's 6u/0.5u device at under 1 uA a finger, where VB
* follows the varactor's C-V minimum over process and temperature. The 400 uA feed
* sets that level as well as how fast vb_raw recharges the gates after EN, so it
* must not be cut to save power.
xtop top vss vss rppd w=8u l=43u
xreplica vb_raw vb_raw top top sg13_lv_pmos w=384u l=0.5u ng=64 as=67.32p ad=65.28p ps=220.44u pd=213.76u
xreplica_load vb_raw vss vss rppd w=8u l=18u

* PRECHARGE WHILE DISABLED
* While EN is low, vb and the gates rest near 0.3 VDD. The tank's common mode falls
* by about that much at enable, so the clamp has little charge left to move.
* The rhigh hangs from vdd, so the charge on its body stays off vb at enable. The
* T-switch's shunt takes the first PMOS's leakage to vss while enabled, and the
* second PMOS, with no drain bias, passes none to vb.
xprecharge vdd precharge vss rhigh w=0.5u l=1800u
xprecharge_top precharge_mid en_on precharge vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprecharge_switch vb en_on precharge_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprecharge_shunt precharge_mid en_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vb filter, corner near 80 kHz
xfilter vb_raw vb vss rhigh w=0.5u l=680u
xfilter_cap vb vss cap_cmim w=25.8u l=25.8u

* ENABLE ONE-SHOT
* clamp is high for 27 to 42 ns after EN rises (34 ns at tt). The delay node is
* cleared while EN is low, so a second enable after a short low gets the full pulse.
* clamp_gates ends 4 to 6 ns earlier, from a tap near the end of the delay resistor,
* so that the bypass returns the gate switches' channel charge to vb_raw.
xdelay_r en_on delay_tap vss rppd w=0.5u l=130u
xdelay_end delay_tap delay vss rppd w=0.5u l=14u
xdelay_c delay vss cap_cmim w=20u l=20u
xdelay_clear delay en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdelay_inv delay_n delay vdd vss sg13g2_inv_1
xdelay_buf delay_done delay_n vdd vss sg13g2_inv_1
xclamp_gate clamp en_n delay_done vdd vss sg13g2_nor2_1
xtap_inv tap_n delay_tap vdd vss sg13g2_inv_1
xtap_buf tap_done tap_n vdd vss sg13g2_inv_1
xclamp_gates_gate clamp_gates en_n tap_done vdd vss sg13g2_nor2_1

* FILTER BYPASS
* The dummy takes back the channel charge that the bypass leaves on vb when it opens.
* The gate switches open first, while the bypass still holds vb to vb_raw.
xclamp_inv clamp_n clamp vdd vss sg13g2_inv_1
xdummy vb clamp_n vb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbypass vb_raw clamp vb vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends bt_bias

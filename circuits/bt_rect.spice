.subckt bt_rect tp tn ampp ampn ibias vdd vss

* BIAS
* ibias across xshift puts the follower gates about 0.2 V above the sink
* gates, which keeps the sinks saturated at slow and cold.
xshift ibias vsink vss rhigh w=0.5u l=6u
xdiode vsink vsink vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT COUPLING
xcin_p tp gp cap_cmim w=12u l=12u
xcin_n tn gn cap_cmim w=12u l=12u
xbias_p gp ibias vss rhigh w=0.5u l=14u
xbias_n gn ibias vss rhigh w=0.5u l=14u

* PEAK FOLLOWERS
xfollow_p vdd gp ampp vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.2p ad=3.4p ps=13.76u pd=20.68u
xfollow_n vdd gn ampp vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.2p ad=3.4p ps=13.76u pd=20.68u
xsink_p ampp vsink vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* REPLICA
xreplica_p vdd ibias ampn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.2p ad=3.4p ps=13.76u pd=20.68u
xreplica_n vdd ibias ampn vss sg13_lv_nmos w=10u l=0.13u ng=2 as=2.2p ad=3.4p ps=13.76u pd=20.68u
xsink_n ampn vsink vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bt_rect

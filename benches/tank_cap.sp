Berg-Tank tank cell: code-0 differential capacitance at VCTRL 0.2 V
.param vc=0.2 vbias=0.27

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd vbt 100u
xdiode vbt vbt vss vss sg13_lv_nmos w=36u l=0.2u ng=12 as=9.54p ad=6.84p ps=60.36u pd=40.56u
vvb vb_drive 0 {vbias}
rvb vb_drive vb 10k

* CONTROLS
vctl ctl 0 {vc}
rctl ctl vctrl 1k
vb2 b2_drive 0 0
rb2 b2_drive b2 1k
vb1 b1_drive 0 0
rb1 b1_drive b1 1k
vb0 b0_drive 0 0
rb0 b0_drive b0 1k
vclamp clamp_drive 0 0
rclamp clamp_drive clamp_gates 1k

* TANK
* Large inductors hold TP and TN at the running common mode (0.7 vdd, 0.84 V at
* tt) and keep the pair from latching at DC. They are open at 2.44 GHz.
xdut tp tn vctrl vb vbt b2 b1 b0 vdd vss clamp_gates bt_tank
vcm cm 0 {0.7*vdd}
lhold_p tp cm 1
lhold_n tn cm 1
itp 0 tp dc 0 ac 1
itn tn 0 dc 0 ac 1

.control
op
let common_mode = v(tp)
echo "tank common mode: $&common_mode V"
ac lin 1 2.44g 2.44g
let admittance = 1/(v(tp)-v(tn))
let c_code0_pf = 1e12*imag(admittance)/(2*pi*2.44e9)
echo "c_code0_pf = $&c_code0_pf"
.endc
.end

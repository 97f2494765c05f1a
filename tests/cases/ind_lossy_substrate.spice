.subckt bt_ind p n sub
* an unshielded substrate, so Rp and Cp both move Q by several percent
lseries p mid 2n
rseries mid n 3 tc1=3.8e-3
coverlap p n 10f
coxp p shieldp 100f
coxn n shieldn 100f
rsip shieldp sub 200
csip shieldp sub 50f
rsin shieldn sub 200
csin shieldn sub 50f
.ends bt_ind

.subckt bt_ind p n sub
* the oxide capacitance is a thousandth of a femtofarad, so the substrate
* branch drops out and Q reduces to wL/Rs times the self-resonance factor
lseries p mid 2nH
rseries mid n 4
+ tc1=3.8e-3
coverlap p n 50f
coxp p shieldp 0.001f
coxn n shieldn 0.001f
rsip shieldp sub 1meg
csip shieldp sub 0.1p
rsin shieldn sub 1meg
csin shieldn sub 0.1p
.ends bt_ind

.subckt bt_ind p n sub
* 2 nH spiral on TopMetal2: length 1500 um, width 10 um, two underpass crossings

* series branch
* Rs 3.02 Ohm gives Q = 10.0 at 2.44 GHz and 27 C with the self-resonance factor
lseries p mid 2n
rseries mid n 3.02 tc1=3.8e-3

* underpass overlap, 2 x (10 um)^2 over 2.8 um of oxide
coverlap p n 2.5f

* oxide to the shield, 9 um, half the area at each end
coxp p shieldp 30f
coxn n shieldn 30f

* substrate branch, shorted by the patterned shield
* Csi from Csub = 5e-3 fF/um2 over half the area
rsip shieldp sub 3
csip shieldp sub 37f
rsin shieldn sub 3
csin shieldn sub 37f
.ends bt_ind

Berg-Tank inductor: one-port impedance for L, Q and self-resonance
.include circuits/bt_ind.spice

* one end driven by 1 A, the other end and the substrate grounded
iin 0 p dc 0 ac 1
xind p 0 0 bt_ind

.control
set wr_singlescale
ac lin 3000 10meg 30g
let zin = v(p)
wrdata inductor.txt zin
.endc
.end

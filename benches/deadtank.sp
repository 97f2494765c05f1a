Berg-Tank dead tank: EN low and TEST high must give count 0 and PASS 0
.include circuits/bt_vco.spice
.param code=4 vc=0.6 icm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
ven en_drive 0 0
ren en_drive en 50
vctl ctl 0 {vc}
rctl ctl vctrl 1k
vb2 b2_drive 0 {vdd*floor(code/4)}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {vdd*(code-2*floor(code/2))}
rb0 b0_drive b0 1k

* TESTER
vrefclk refclk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 12n 25n)
rrefclk refclk_drive refclk 50
crefclk refclk 0 10f
vrst rst_drive 0 pwl(0 0 20n 0 20.5n {vdd})
rrst rst_drive rst_n 50
crst rst_n 0 10f
vtest test_drive 0 pwl(0 0 72.5n 0 73n {vdd})
rtest test_drive test 50

* DEVICE AND ITS LOADS
xdut vdd vss iref en vctrl b2 b1 b0 test lop lon div divg ampp ampn bt_vco
clop lop 0 50f
clon lon 0 50f
cdiv div 0 20f
cdivg divg 0 5f
campp ampp 0 1p
campn ampn 0 1p

* COUNTER
* LO = 0 would pass a dead tank, so the limits are those of a live test (28 to 33)
aclock [refclk rst_n test divg] [refclk_d rst_n_d test_d divg_d] to_logic
alo4 lo4 one
alo3 lo3 one
alo2 lo2 one
ahi5 hi5 one
ahi0 hi0 one
alo7 lo7 zero
alo6 lo6 zero
alo5 lo5 zero
alo1 lo1 zero
alo0 lo0 zero
ahi7 hi7 zero
ahi6 hi6 zero
ahi4 hi4 zero
ahi3 hi3 zero
ahi2 hi2 zero
ahi1 hi1 zero
acounter [refclk_d rst_n_d test_d divg_d lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0]
+ [sout_d svalid_d] counter
aframe [sout_d svalid_d] [sout svalid] to_analog
rsout sout 0 100k
rsvalid svalid 0 100k
.model to_logic adc_bridge in_low=0.45 in_high=0.6 rise_delay=50p fall_delay=50p
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
.model one d_pullup
.model zero d_pulldown
.model counter d_cosim simulation="$ROOT/build/cosim/bt_counter_cosim.so" delay=10p

* the tank starts from a 1 mV kick, which a disabled core must not grow
.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

.options method=trap

.control
save v(xdut.tp) v(xdut.tn)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
set cmv = "$&cm"
alterparam icm = $cmv
reset

save v(xdut.tp) v(xdut.tn) v(div) v(divg) v(sout) v(svalid)

* The tank is still, so a 100 ps ceiling is enough. Trap keeps a latch ring near
* 2 GHz alive at that step, where gear damps it away, so the method is set here.
tran 100p 650n 0 100p
let vd = v(xdut.tp)-v(xdut.tn)
meas tran tank_max max vd from=100n to=650n
meas tran divg_max max v(divg) from=100n to=650n

* one complete frame, sampled mid-bit
meas tran frame_start when v(svalid)=0.6 rise=1
meas tran frame_stop when v(svalid)=0.6 fall=1
let frame_cycles = (frame_stop-frame_start)/25e-9
let count = 0
let bit_index = 0
while bit_index < 8
  let bit_time = frame_start+(bit_index+0.5)*25e-9
  set bit_time_text = "$&bit_time"
  meas tran bit find v(sout) at=$bit_time_text
  let count = 2*count+(bit gt 0.6)
  let bit_index = bit_index+1
end
let bit_time = frame_start+8.5*25e-9
set bit_time_text = "$&bit_time"
meas tran bit find v(sout) at=$bit_time_text
let test_pass = bit gt 0.6
if abs(frame_cycles-9) lt 0.5
  print count test_pass
else
  echo "frame of $&frame_cycles cycles is not complete, no count"
end
.endc
.end

Berg-Tank test mode: counter in d_cosim against the tank frequency, then a stale test on a dead tank
.include circuits/bt_vco.spice
.param code=4 vc=0.6 icm=0.6 en_hold=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* EN rises at 1 ns from an operating point with EN low, as the product starts, and
* falls after the first frame, so the second test sees a dead tank. en_hold = 1
* holds EN high for the operating point that gives VB's offset from vb_raw.
ven en_drive 0 pwl(0 {en_hold*vdd} 1n {en_hold*vdd} 1.1n {vdd} 650n {vdd} 650.5n 0)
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
* REFCLK rises at 10 ns + k 25 ns. TEST rises halfway between two edges, so
* the first edge that samples it (E1) is at 85 ns, the window runs from E3 at
* 135 ns to E11 at 335 ns and the frame ends at E23, 635 ns. TEST falls at
* 647.5 ns and rises again at 672.5 ns without RST_N, and that frame ends at
* 1235 ns.
vrefclk refclk_drive 0 pulse(0 {vdd} 10n 0.5n 0.5n 12n 25n)
rrefclk refclk_drive refclk 50
crefclk refclk 0 10f
vrst rst_drive 0 pwl(0 0 20n 0 20.5n {vdd})
rrst rst_drive rst_n 50
crst rst_n 0 10f
vtest test_drive 0 pwl(0 0 72.5n 0 73n {vdd} 647.5n {vdd} 648n 0 672.5n 0 673n {vdd})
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
* LO = 28 and HI = 33 bracket a 2.44 GHz tank (30.5 counts).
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

.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

* With EN low the run can stop with a timestep too small on the vss branch at
* an edge of the second frame's SVALID. The figures are counts, so the bench
* runs at reltol 1e-3 and abstol 1 nA, which carries it past the rising edge,
* and it ends just before the falling edge, once the PASS bit has been sampled.
.options reltol=1e-3 abstol=1e-9

.control
* VB OVER VB_RAW, EN HIGH
alterparam en_hold = 1
reset
save v(xdut.vb) v(xdut.xbias.vb_raw)
op
let vb_offset = v(xdut.vb)-v(xdut.xbias.vb_raw)
set vb_offset_text = "$&vb_offset"
destroy all

* OPERATING POINT, EN LOW
alterparam en_hold = 0
reset
save v(xdut.tp) v(xdut.tn)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
set cmv = "$&cm"
destroy all
alterparam icm = $cmv
reset

save v(xdut.tp) v(xdut.tn) v(sout) v(svalid) v(xdut.xbias.vb_raw) v(xdut.xtank.xvaractor_gate_p) v(xdut.xtank.xvaractor_gate_n)
tran 10p 1234n 0 10p
let vd = v(xdut.tp)-v(xdut.tn)

* gates' mean over VB's DC level in the first window
let gate_mean = (v(xdut.xtank.xvaractor_gate_p)+v(xdut.xtank.xvaractor_gate_n))/2
meas tran gate_avg avg gate_mean from=135n to=335n
meas tran vb_raw_avg avg v(xdut.xbias.vb_raw) from=135n to=335n
let gate_offset_mv = 1e3*(gate_avg-vb_raw_avg-$vb_offset_text)

* tank frequency inside the first window
meas tran tank_start when vd=0 rise=1 from=135n
meas tran tank_stop when vd=0 rise=401 from=135n
let f_tank_mhz = 400/(tank_stop-tank_start)/1e6
let expected_count = f_tank_mhz*1e6*200e-9/16

* both frames, sampled mid-bit
set counts = ( )
set passes = ( )
foreach frame 1 2
  * a measure that finds nothing keeps its old value, so each frame has its own names
  * SVALID must be high through the ninth bit, and the first frame must end there
  meas tran frame_start_$frame when v(svalid)=0.6 rise=$frame
  let frame_start = frame_start_$frame
  let held_time = frame_start+8.8*25e-9
  set held_time_text = "$&held_time"
  meas tran held_$frame find v(svalid) at=$held_time_text
  if held_$frame lt 0.6
    echo "frame $frame ends before its ninth bit"
    quit 1
  end
  if $frame = 1
    let after_time = frame_start+9.2*25e-9
    set after_time_text = "$&after_time"
    meas tran after_1 find v(svalid) at=$after_time_text
    if after_1 gt 0.6
      echo "frame 1 runs past its ninth bit"
      quit 1
    end
  end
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
  let pass_bit = bit gt 0.6
  set counts = ( $counts "$&count" )
  set passes = ( $passes "$&pass_bit" )
end
let count = $counts[1]
let test_pass = $passes[1]
let count_error = abs(count-expected_count)
let stale_count = $counts[2]
let stale_pass = $passes[2]
print f_tank_mhz expected_count count test_pass count_error stale_count stale_pass gate_offset_mv
.endc
.end

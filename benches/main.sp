Berg-Tank main: tank frequency over DIV frequency and the divider duty cycles, whole circuit
.include circuits/bt_vco.spice
.param code=4 vc=0.6 icm=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* EN rises at 1 ns from an operating point with EN low
ven en_drive 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_drive en 50
vtest test_drive 0 0
rtest test_drive test 50
vctl ctl 0 {vc}
rctl ctl vctrl 1k
vb2 b2_drive 0 {vdd*floor(code/4)}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {vdd*(code-2*floor(code/2))}
rb0 b0_drive b0 1k

* DEVICE AND ITS LOADS
xdut vdd vss iref en vctrl b2 b1 b0 test lop lon div divg ampp ampn bt_vco
clop lop 0 50f
clon lon 0 50f
cdiv div 0 20f
cdivg divg 0 5f
campp ampp 0 1p
campn ampn 0 1p

.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

.control
* OPERATING POINT, EN LOW
save v(xdut.tp) v(xdut.tn) v(vdd)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
let half = v(vdd)/2
set cmv = "$&cm"
set half_text = "$&half"
destroy all
alterparam icm = $cmv
reset

* START AND READ
* DIV is read from 100 ns after EN, once the buffer, divider and rectifier biases
* have come up. The run pauses on each edge of DIV from there and stops 1 ns after
* its tenth rise, the last crossing that the duty count of DIV reads. A resume after
* the run has ended would start it again, so the end time is checked at each pause.
save v(xdut.tp) v(xdut.tn) v(div) v(xdut.half_p) v(xdut.half_n) v(xdut.quarter_p) v(xdut.quarter_n)
stop when time > 101n
tran 10p 300n 0 10p
delete all
let rises = 0
while rises < 10
  stop when v(div) < $half_text
  resume
  delete all
  if time[length(time)-1] > 299n
    echo "Error: DIV did not rise ten times by 300 ns"
    quit 1
  end
  stop when v(div) > $half_text
  resume
  delete all
  if time[length(time)-1] > 299n
    echo "Error: DIV did not rise ten times by 300 ns"
    quit 1
  end
  let rises = rises+1
end
let t_stop = time[length(time)-1]+1n
set t_stop_text = "$&t_stop"
stop when time > $t_stop_text
resume
delete all

let mid = $half_text
let vd = v(xdut.tp)-v(xdut.tn)
let vdiv = v(div)-mid
let vhalf = v(xdut.half_p)-v(xdut.half_n)
let vquarter = v(xdut.quarter_p)-v(xdut.quarter_n)

* eight DIV periods and the tank periods inside them
meas tran div_start when vdiv=0 rise=1 from=101n
meas tran div_stop when vdiv=0 rise=9 from=101n
meas tran tank_start when vd=0 rise=1 from=div_start
meas tran tank_stop when vd=0 rise=129 from=div_start
let f_tank_mhz = 128/(tank_stop-tank_start)/1e6
let f_div_mhz = 8/(div_stop-div_start)/1e6
let divide_ratio = f_tank_mhz/f_div_mhz

* DUTY CYCLES
* high time over whole periods inside the eight DIV periods, from the
* crossings of DIV with mid-supply and of each divide-by-2 pair
set start_text = "$&div_start"
set duties = ( )
let which = 0
foreach signal vdiv vhalf vquarter
  let which = which+1
  let periods = 8*(which eq 1)+60*(which eq 2)+30*(which eq 3)
  meas tran first_rise when $signal=0 rise=1 from=$start_text

  * meas misses a crossing that lies in the same time step as from=, so the
  * count starts 40 ps (four step ceilings) before the first rise
  let first_from = first_rise-40e-12
  set first_text = "$&first_from"
  let high_time = 0
  let index = 1
  while index le periods
    set index_text = "$&index"
    meas tran edge_rise when $signal=0 rise=$index_text from=$first_text
    meas tran edge_fall when $signal=0 fall=$index_text from=$first_text
    let high_time = high_time+edge_fall-edge_rise
    let index = index+1
  end
  let last = periods+1
  set last_text = "$&last"
  meas tran last_rise when $signal=0 rise=$last_text from=$first_text
  let duty = 100*high_time/(last_rise-first_rise)
  set duties = ( $duties "$&duty" )
end
let div_duty_pct = $duties[1]
let div1_duty_pct = $duties[2]
let div2_duty_pct = $duties[3]
print f_tank_mhz f_div_mhz divide_ratio div_duty_pct div1_duty_pct div2_duty_pct
.endc
.end

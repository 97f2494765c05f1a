Berg-Tank drift: tank frequency, VB and the varactor gates over the first 3 us after EN, started as the product is
.include benches/bt_vco_analog.spice
.param code=4 vc=0.6 icm=0.6 en_hold=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* EN rises at 1 ns from an operating point with EN low, or is high throughout with en_hold = 1
ven en_drive 0 pwl(0 {en_hold*vdd} 1n {en_hold*vdd} 1.1n {vdd})
ren en_drive en 50
vctl ctl 0 {vc}
rctl ctl vctrl 1k
vb2 b2_drive 0 {vdd*floor(code/4)}
rb2 b2_drive b2 1k
vb1 b1_drive 0 {vdd*(floor(code/2)-2*floor(code/4))}
rb1 b1_drive b1 1k
vb0 b0_drive 0 {vdd*(code-2*floor(code/2))}
rb0 b0_drive b0 1k

* DEVICE AND ITS LOADS
xdut vdd vss iref en vctrl b2 b1 b0 lop lon ampp ampn bt_vco_analog
clop lop 0 50f
clon lon 0 50f
campp ampp 0 1p
campn ampn 0 1p

.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

* reltol 1e-4: at 1e-3 the floating gate nodes drift by about 7 mV/us from the
* solver's current error alone (ss_cold, 3 us run against a 1 us run at 1e-4)
.options reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* VB OVER VB_RAW, EN HIGH
alterparam en_hold = 1
reset
save v(xdut.vb) v(xdut.xbias.vb_raw)
op
let vb_offset = v(xdut.vb)-v(xdut.xbias.vb_raw)
set offset_text = "$&vb_offset"
destroy all

* OPERATING POINT, EN LOW
alterparam en_hold = 0
reset
save v(xdut.tp) v(xdut.tn) v(vdd)
op
let cm = (v(xdut.tp)+v(xdut.tn))/2
let half = v(vdd)/2
set cmv = "$&cm"
set half_text = "$&half"
destroy all
alterparam icm = $cmv
reset

* START
* As in the band bench, the run pauses once the one-shot has fired and again when
* it ends, then goes on to 3.01 us after EN.
save v(xdut.tp) v(xdut.tn) v(xdut.clamp) v(xdut.vb) v(xdut.xbias.vb_raw) v(xdut.xtank.xvaractor_gate_p) v(xdut.xtank.xvaractor_gate_n)
stop when time > 5n
tran 10p 3.011u 0 10p
delete all
let clamp_on = v(xdut.clamp)[length(time)-1]
if clamp_on < $half_text
  echo "Error: the one-shot did not fire"
  quit 1
end
stop when v(xdut.clamp) < $half_text
resume
delete all
let t_release = time[length(time)-1]
if t_release > 70n
  echo "Error: the one-shot did not end by 70 ns"
  quit 1
end
resume
if time[length(time)-1] < 3.01u
  echo "Error: the run ended early"
  quit 1
end

let vd = v(xdut.tp)-v(xdut.tn)
let gate_mean = (v(xdut.xtank.xvaractor_gate_p)+v(xdut.xtank.xvaractor_gate_n))/2
let clamp_end_ns = 1e9*(t_release-1n)
print clamp_end_ns

* BAND READ
* 10 periods from 4 ns after the one-shot ends, gates over a 5.5 ns window
let t_read = t_release+4n
let t_end = t_read+5.5n
set t_read_text = "$&t_read"
set t_end_text = "$&t_end"
meas tran band_first when vd=0 rise=1 from=$t_read_text
meas tran band_last when vd=0 rise=11 from=$t_read_text
meas tran band_gate avg gate_mean from=$t_read_text to=$t_end_text
meas tran band_raw avg v(xdut.xbias.vb_raw) from=$t_read_text to=$t_end_text
let f_band_read_mhz = 10/(band_last-band_first)/1e6
let gate_band_read_offset_mv = 1e3*(band_gate-band_raw-$offset_text)
print f_band_read_mhz gate_band_read_offset_mv

* READS AFTER EN
* Levels are means over the same 10 periods as the frequency.
foreach label 200ns 1us 3us
  let t_from = 1n+$label
  set from_text = "$&t_from"
  meas tran read_first when vd=0 rise=1 from=$from_text
  meas tran read_last when vd=0 rise=11 from=$from_text
  meas tran read_vb avg v(xdut.vb) from=read_first to=read_last
  meas tran read_gate avg gate_mean from=read_first to=read_last
  meas tran read_raw avg v(xdut.xbias.vb_raw) from=read_first to=read_last
  let read_settled = read_raw+$offset_text
  let f_{$label}_mhz = 10/(read_last-read_first)/1e6
  let vb_{$label}_v = read_vb
  let gate_{$label}_v = read_gate
  let vb_{$label}_error_mv = 1e3*(read_vb-read_settled)
  let gate_{$label}_error_mv = 1e3*(read_gate-read_settled)
  print f_{$label}_mhz vb_{$label}_v gate_{$label}_v vb_{$label}_error_mv gate_{$label}_error_mv
end

* FREQUENCY AGAINST 3 US
let band_read_vs_3us_pct = 100*(f_band_read_mhz-f_3us_mhz)/f_3us_mhz
let f_200ns_vs_3us_pct = 100*(f_200ns_mhz-f_3us_mhz)/f_3us_mhz
let f_1us_vs_3us_pct = 100*(f_1us_mhz-f_3us_mhz)/f_3us_mhz
print band_read_vs_3us_pct f_200ns_vs_3us_pct f_1us_vs_3us_pct

* 1 NS MEANS
* Every level is averaged over 1 ns blocks from EN, through its integral taken on a 1 ns grid
let vb_area = integ(v(xdut.vb))
let gate_area = integ(gate_mean)
let raw_area = integ(v(xdut.xbias.vb_raw))
set run_plot = $curplot
setplot new
set grid_plot = $curplot
let edges = 1n+1n*vector(3011)
setscale edges
let vb_edges = interpolate({$run_plot}.vb_area)
let gate_edges = interpolate({$run_plot}.gate_area)
let raw_edges = interpolate({$run_plot}.raw_area)
let vb_blocks = (vb_edges[1,3010]-vb_edges[0,3009])/1n
let gate_blocks = (gate_edges[1,3010]-gate_edges[0,3009])/1n
let raw_blocks = (raw_edges[1,3010]-raw_edges[0,3009])/1n
let centres = edges[0,3009]+0.5n-1n

* WORST VB AFTER 50 NS
* VB's 1 ns means from 50 ns to 3 us after EN, against a settled level of vb_raw's
* mean over the 11 ns centred on each block plus the offset. VB's own ripple is
* under 0.1 mV, so its 1 ns means stand for it.
let settled = (raw_edges[56,3005]-raw_edges[45,2994])/11n+$offset_text
let excursion = vb_blocks[50,2999]-settled
let worst = vecmax(abs(excursion))
let at_worst = abs(excursion) ge worst
let vb_worst_after_50ns_mv = 1e3*worst
let vb_worst_at_ns = 1e9*mean(at_worst*centres[50,2999])/mean(at_worst)
print vb_worst_after_50ns_mv vb_worst_at_ns

* PLOT DATA
setplot new
let time_after_en = {$grid_plot}.centres
setscale time_after_en
let vb = {$grid_plot}.vb_blocks
let gate_mean = {$grid_plot}.gate_blocks
let vb_raw = {$grid_plot}.raw_blocks
wrdata drift.txt vb gate_mean vb_raw
.endc
.end

Berg-Tank phase noise at 1 MHz: estimate from .noise and the loaded tank Q
.include benches/bt_vco_analog.spice
.param code=4 vc=0.6 icm=0.6 enable=1

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
* The control line's own noise belongs to the loop filter, so its source resistor is kept quiet.
ven en_drive 0 {enable*vdd}
ren en_drive en 50
vctl ctl 0 dc {vc} ac 0
rctl ctl vctrl 1k noisy=0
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

* PROBES
* A differential test current across the tank refers every noise source to the
* tank nodes, whatever the tank's net conductance at DC.
iinject xdut.tp xdut.tn dc 0 ac 1
egate gate_mean 0 value={(v(xdut.xtank.xvaractor_gate_p)+v(xdut.xtank.xvaractor_gate_n))/2-v(vctrl)}
evb vb_probe 0 value={v(xdut.vb)-v(vctrl)}
bkelvin kelvin 0 v=temper+273.15

* POLY RESISTOR NOISE CHECK
xcheck check 0 0 rhigh w=0.5u l=100u
icheck 0 check dc 1u ac 1
xcheck_rppd check_rppd 0 0 rppd w=0.5u l=40u
icheck_rppd 0 check_rppd dc 1u ac 1

.ic v(xdut.tp)={icm+0.0005} v(xdut.tn)={icm-0.0005}

.control
set wr_singlescale
let boltzmann = 1.380649e-23
let offset = 1e6

* FREQUENCY, AMPLITUDE AND KVCO
* Both runs start at their own operating point, so the gates have settled and
* the slope is the DC one, which is what gate noise sees.
let freqs = vector(2)
let amps = vector(2)
let index = 0
foreach v 0.55 0.65
  alterparam vc = $v
  reset
  save v(xdut.tp) v(xdut.tn)
  op
  let cm = (v(xdut.tp)+v(xdut.tn))/2
  set cmv = "$&cm"
  alterparam icm = $cmv
  reset
  save v(xdut.tp) v(xdut.tn)
  tran 10p 40n 0 10p
  let vd = v(xdut.tp)-v(xdut.tn)
  meas tran vd_max max vd from=28n to=40n
  meas tran vd_min min vd from=28n to=40n
  meas tran t_first when vd=0 rise=1 from=28n
  meas tran t_last when vd=0 rise=21 from=28n
  let freqs[index] = 20/(t_last-t_first)
  let amps[index] = (vd_max-vd_min)/2
  let index = index + 1
  destroy all
end
let f0 = (freqs[0]+freqs[1])/2
let amplitude = (amps[0]+amps[1])/2
let kvco = (freqs[1]-freqs[0])/0.1
let f0_mhz = f0/1e6
let amp_v = amplitude
let kvco_mhz_per_v = kvco/1e6
echo "f0_mhz = $&f0_mhz"
echo "amp_v = $&amp_v"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"

* LOADED TANK
* With EN low the core adds its capacitance and junctions but no negative
* conductance, so the peak of the tank impedance is its loaded parallel loss.
alterparam vc = 0.6
alterparam enable = 0
reset
op
ac lin 401 1.8g 3.2g
let zdiff = mag(v(xdut.tp)-v(xdut.tn))
meas ac r_parallel max zdiff
let edge = r_parallel/sqrt(2)
meas ac f_lower when zdiff=edge rise=1
meas ac f_upper when zdiff=edge fall=1
let f_resonance = sqrt(f_lower*f_upper)
let q_loaded = f_resonance/(f_upper-f_lower)
let f_resonance_mhz = f_resonance/1e6
echo "f_resonance_mhz = $&f_resonance_mhz"
echo "r_parallel_ohm = $&r_parallel"
echo "q_loaded = $&q_loaded"
set r_parallel = "$&r_parallel"
set q_loaded = "$&q_loaded"
destroy all

* TANK NOISE
alterparam enable = 1
reset
op
noise v(xdut.tp,xdut.tn) iinject lin 1 $&f0 $&f0
setplot noise1
let current_density = inoise_spectrum^2
set current_density = "$&current_density"
destroy all
op
let kelvin = v(kelvin)
let current_density = $current_density
let r_parallel = $r_parallel
let q_loaded = $q_loaded
let excess_factor = current_density*r_parallel/(4*boltzmann*kelvin)
let tank_noise_pa = 1e12*sqrt(current_density)
echo "tank_noise_pa = $&tank_noise_pa"
echo "tank_excess_factor = $&excess_factor"

* Leeson's resonator: |Z| = Rp f0 / (2 Q df), and the LTI phase share of the
* tank voltage noise over the carrier gives L = Si |Z|^2 / A^2.
let z_offset = r_parallel*f0/(2*q_loaded*offset)
let pn_tank = current_density*z_offset^2/amplitude^2

* GATE AND VB NOISE
* Noise on the varactor gates moves the frequency by Kvco, so L = Kvco^2 Sv / (2 df^2).
set pn_tank = "$&pn_tank"
set kvco = "$&kvco"
set offset = "$&offset"
destroy all
reset
noise v(gate_mean) vctl lin 1 $offset $offset
setplot noise1
let gate_density = onoise_spectrum^2
set gate_density = "$&gate_density"
destroy all
reset
noise v(vb_probe) vctl lin 1 $offset $offset
setplot noise1
let vb_density = onoise_spectrum^2
set vb_density = "$&vb_density"
destroy all
let gate_density = $gate_density
let vb_density = $vb_density
let kvco = $kvco
let offset = $offset
let pn_tank = $pn_tank
let gate_noise_nv = 1e9*sqrt(gate_density)
let vb_noise_nv = 1e9*sqrt(vb_density)
echo "gate_noise_nv = $&gate_noise_nv"
echo "vb_noise_nv = $&vb_noise_nv"
let pn_gate = kvco^2*gate_density/(2*offset^2)

* POLY RESISTOR CHECK
set pn_gate = "$&pn_gate"
reset
noise v(check) vctl lin 1 $offset $offset
setplot noise1
let check_density = onoise_spectrum^2
set check_density = "$&check_density"
destroy all
reset
noise v(check_rppd) vctl lin 1 $offset $offset
setplot noise1
let rppd_density = onoise_spectrum^2
set rppd_density = "$&rppd_density"
destroy all
op
let check_density = $check_density
let rppd_density = $rppd_density
let rppd_ohm = v(check_rppd)/1e-6
let rppd_noise_ratio = rppd_density/(4*boltzmann*v(kelvin)*rppd_ohm)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
let boltzmann = 1.380649e-23
let pn_gate = $pn_gate
let pn_tank = $pn_tank
let check_ohm = v(check)/1e-6
let kelvin = v(kelvin)
let rhigh_noise_ratio = check_density/(4*boltzmann*kelvin*check_ohm)
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"

* TOTAL
let pn_tank_dbc = 10*log10(pn_tank)
let pn_gate_dbc = 10*log10(pn_gate)
let pn_1mhz_dbc = 10*log10(pn_tank+pn_gate)
echo "pn_tank_dbc = $&pn_tank_dbc"
echo "pn_gate_dbc = $&pn_gate_dbc"
echo "pn_1mhz_dbc = $&pn_1mhz_dbc"
echo "note: estimate from .noise at the DC operating point and the loaded tank Q; ngspice has no periodic noise analysis"
.endc
.end

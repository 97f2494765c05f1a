Berg-Tank headroom: Vds - Vdsat of the stacked devices, DC, codes 0 and 7
.include benches/bt_vco_analog.spice
.param code=7 vc=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
ven en_drive 0 {vdd}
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

* TANK PROBES
* The drawn tank's devices are merged fingers with extracted names, so a finger
* of each is copied here at the extracted nodes' voltages and read instead.
etail_copy tail_copy 0 xdut.xtank.xcore_tail 0 1
etp_copy tp_copy 0 xdut.tp 0 1
etn_copy tn_copy 0 xdut.tn 0 1
ewell_copy well_copy 0 xdut.xtank.xcore_well 0 1
evbt_copy vbt_copy 0 xdut.vbt 0 1
xprobe_tail tail_copy vbt_copy 0 0 sg13_lv_nmos w=3u l=0.2u ng=1 as=0.57p ad=0.57p ps=3.38u pd=3.38u pre_layout=0
xprobe_pair_np tp_copy tn_copy tail_copy 0 sg13_lv_nmos w=5u l=0.25u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u pre_layout=0
xprobe_pair_nn tn_copy tp_copy tail_copy 0 sg13_lv_nmos w=5u l=0.25u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u pre_layout=0
xprobe_pair_pp tp_copy tn_copy vdd well_copy sg13_lv_pmos w=5u l=0.15u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u pre_layout=0
xprobe_pair_pn tn_copy tp_copy vdd well_copy sg13_lv_pmos w=5u l=0.15u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u pre_layout=0

.control
* margin = |Vds| - |Vdsat| of one device, echoed and folded into the least
set margin_min = 10
set tail_max = -10
foreach c 0 7
  alterparam code = $c
  reset
  op
  let tail = v(tail_copy)
  echo "code $c: tail node $&tail V"
  if tail gt $tail_max
    set tail_max = "$&tail"
  end
  foreach device xprobe_tail xprobe_pair_np xprobe_pair_nn
    let margin = abs(@n.{$device}.nsg13_lv_nmos[vds])-abs(@n.{$device}.nsg13_lv_nmos[vdss])
    echo "code $c: $device Vds - Vdsat = $&margin V"
    if margin lt $margin_min
      set margin_min = "$&margin"
    end
  end
  foreach device xdiv1.xck_mtrack xdiv1.xck_mhold xdiv1.xck_strack xdiv1.xck_shold xdiv2.xck_mtrack xdiv2.xck_mhold xdiv2.xck_strack xdiv2.xck_shold
    let margin = abs(@n.xdut.{$device}.nsg13_lv_nmos[vds])-abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss])
    echo "code $c: $device Vds - Vdsat = $&margin V"
    if margin lt $margin_min
      set margin_min = "$&margin"
    end
  end
  foreach device xprobe_pair_pp xprobe_pair_pn
    let margin = abs(@n.{$device}.nsg13_lv_pmos[vds])-abs(@n.{$device}.nsg13_lv_pmos[vdss])
    echo "code $c: $device Vds - Vdsat = $&margin V"
    if margin lt $margin_min
      set margin_min = "$&margin"
    end
  end
  destroy all
end
let tail_v = $tail_max
let margin_min_v = $margin_min
print tail_v margin_min_v
.endc
.end

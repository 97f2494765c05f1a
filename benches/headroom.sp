Berg-Tank headroom: Vds - Vdsat of the stacked devices, DC, codes 0 and 7
.include circuits/bt_vco.spice
.param code=7 vc=0.6

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100u
rref vdd iref 1meg

* CONTROLS
ven en_drive 0 {vdd}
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

.control
* margin = |Vds| - |Vdsat| of one device, echoed and folded into the least
set margin_min = 10
set tail_max = -10
foreach c 0 7
  alterparam code = $c
  reset
  op
  let tail = v(xdut.xtank.xcore.tail)
  echo "code $c: tail node $&tail V"
  if tail gt $tail_max
    set tail_max = "$&tail"
  end
  foreach device xtank.xcore.xtail_base xtank.xcore.xpair_np xtank.xcore.xpair_nn xdiv1.xck_mtrack xdiv1.xck_mhold xdiv1.xck_strack xdiv1.xck_shold xdiv2.xck_mtrack xdiv2.xck_mhold xdiv2.xck_strack xdiv2.xck_shold
    let margin = abs(@n.xdut.{$device}.nsg13_lv_nmos[vds])-abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss])
    echo "code $c: $device Vds - Vdsat = $&margin V"
    if margin lt $margin_min
      set margin_min = "$&margin"
    end
  end
  foreach device xtank.xcore.xpair_pp xtank.xcore.xpair_pn
    let margin = abs(@n.xdut.{$device}.nsg13_lv_pmos[vds])-abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss])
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

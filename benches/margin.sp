refbuf saturation margin of the OTA and cascode bias devices
* ---------------------------------------------------------------------------
* margin.sp  smallest VDS minus VDSAT, fast leg off and on
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_div.spice
.include $ROOT/cells/refbuf_ibias.spice
.include $ROOT/cells/refbuf_cbias.spice
.include $ROOT/cells/refbuf_ota.spice
.include $ROOT/cells/refbuf_park.spice
.include $ROOT/cells/refbuf_core.spice

* fast leg, set from the control section
.param leg=0

* ---------------------------------------------------------------------------
* Supply, drive and load
* ---------------------------------------------------------------------------
Vdda   vdda    0  dc {vdd}
Vena   ena_s   0  dc {vddd}
Vfast  fast_s  0  dc {leg*vddd}
Rena   ena_s   en_a    1k
Rfast  fast_s  fast_a  1k
Cok    bias_ok 0  5f
Cena   en_a    0  20f
Cfast  fast_a  0  20f
Cload  vout    0  20p

Xdut   vdda 0 en_a fast_a vout bias_ok refbuf_core

* Steer the operating point away from the zero-current state of the
* self-biased source.
.nodeset v(vout)={vdd/2} v(xdut.xloop.vmid)={vdd/2}
.nodeset v(xdut.xloop.iref)=0.25 v(xdut.xloop.vbp)={vdd-0.38}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Devices held in saturation
* ---------------------------------------------------------------------------
* Names are the schematic's below xdut.xloop. Extracted blocks are
* renumbered and ngspice stops on a missing name, so the deck runs on the
* schematic only. The fast-leg sources conduct only with the fast leg on.
set always = ( xota.xm1.nsg13_lv_nmos xota.xm2.nsg13_lv_nmos
+ xota.xmt.nsg13_lv_nmos xota.xmf1.nsg13_lv_pmos xota.xmf2.nsg13_lv_pmos
+ xota.xmc1.nsg13_lv_pmos xota.xmc2.nsg13_lv_pmos
+ xota.xmn2.nsg13_hv_nmos xota.xmm2.nsg13_lv_nmos
+ xcbias.xmn1.nsg13_lv_nmos xcbias.xmn2.nsg13_lv_nmos
+ xcbias.xmn5.nsg13_lv_nmos xcbias.xmp3.nsg13_lv_pmos
+ xcbias.xmp4.nsg13_lv_pmos xcbias.xmn7.nsg13_lv_nmos )
* Diodes are printed but left out of the figure. Their VDS equals VGS, so
* they cannot leave saturation, while PSP's weak-inversion VDSAT of about
* 4 kT/q leaves them a few mV of nominal margin when hot.
set diodes = ( xota.xmm1.nsg13_lv_nmos xcbias.xmn0.nsg13_lv_nmos
+ xcbias.xmn3.nsg13_hv_nmos xcbias.xmn4.nsg13_lv_nmos
+ xcbias.xmp1.nsg13_lv_pmos xcbias.xmp5.nsg13_lv_pmos
+ xcbias.xmp2.nsg13_lv_pmos xcbias.xmp7.nsg13_lv_pmos )
set fast_only = ( xota.xmtf.nsg13_lv_nmos
+ xota.xmff1.nsg13_lv_pmos xota.xmff2.nsg13_lv_pmos
+ xota.xmrp.nsg13_lv_nmos )
set pre = @n.xdut.xloop.
set margin_parameter = [vsat]
set current_parameter = [ids]
set vds_parameter = [vds]
set vdsat_parameter = [vdss]

* The smallest values are kept in variables, because each op makes a new
* plot and a vector of the plot before would be lost.
set smallest_mv = 1000
set branch_smallest_pct = 100
set worst = none
set worst_mode = none
set bias_on = 1

foreach fast 0 1
  if $fast = 1
    alterparam leg=1
    reset
  end
  op
  let idda = -i(vdda)
  if idda lt 5e-6
    set bias_on = 0
    echo "margin: core draws $&idda A with the fast leg at $fast, the bias is off"
  end

  set devices = ( $always )
  if $fast = 1
    set devices = ( $always $fast_only )
  end

  * PSP's vsat is VDS minus VDSAT, in magnitude for both types
  foreach item $devices
    let margin_mv = $pre$item$margin_parameter*1e3
    let current_ua = abs($pre$item$current_parameter)*1e6
    let vds_mv = abs($pre$item$vds_parameter)*1e3
    let vdsat_mv = abs($pre$item$vdsat_parameter)*1e3
    echo "margin fast $fast $item $&margin_mv mV, vds $&vds_mv vdsat $&vdsat_mv mV at $&current_ua uA"
    if margin_mv lt $smallest_mv
      set smallest_mv = "$&margin_mv"
      set worst = $item
      set worst_mode = $fast
    end
  end

  * folded branch over its folding source, both sides
  let source1 = abs(@n.xdut.xloop.xota.xmf1.nsg13_lv_pmos[ids])
  let source2 = abs(@n.xdut.xloop.xota.xmf2.nsg13_lv_pmos[ids])
  if $fast = 1
    let source1 = source1 + abs(@n.xdut.xloop.xota.xmff1.nsg13_lv_pmos[ids])
    let source2 = source2 + abs(@n.xdut.xloop.xota.xmff2.nsg13_lv_pmos[ids])
  end
  let share1 = abs(@n.xdut.xloop.xota.xmc1.nsg13_lv_pmos[ids])/source1
  let share2 = abs(@n.xdut.xloop.xota.xmc2.nsg13_lv_pmos[ids])/source2
  let share1_pct = share1*100
  let share2_pct = share2*100
  echo "margin fast $fast branch share $&share1_pct and $&share2_pct %"
  if share1_pct lt $branch_smallest_pct
    set branch_smallest_pct = "$&share1_pct"
  end
  if share2_pct lt $branch_smallest_pct
    set branch_smallest_pct = "$&share2_pct"
  end

  * slew clamps, off in normal operation
  let clamp1_na = @n.xdut.xloop.xota.xcl1.nsg13_lv_nmos[ids]*1e9
  let clamp2_na = @n.xdut.xloop.xota.xcl2.nsg13_lv_nmos[ids]*1e9
  echo "margin fast $fast clamp current $&clamp1_na and $&clamp2_na nA"

  foreach item $diodes
    let margin_mv = $pre$item$margin_parameter*1e3
    let current_ua = abs($pre$item$current_parameter)*1e6
    echo "margin fast $fast diode $item $&margin_mv mV at $&current_ua uA"
  end
end

* ---------------------------------------------------------------------------
* Figure
* ---------------------------------------------------------------------------
if $bias_on = 1
  echo "margin: smallest is $worst with the fast leg at $worst_mode"
  echo "sat_mv = $smallest_mv"
  echo "branch_pct = $branch_smallest_pct"
end
.endc
.end

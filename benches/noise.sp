refbuf output noise of the core
* ---------------------------------------------------------------------------
* noise.sp  output noise of the core with its split by device group
* ---------------------------------------------------------------------------
.include $ROOT/cells/refbuf_div.spice
.include $ROOT/cells/refbuf_ibias.spice
.include $ROOT/cells/refbuf_cbias.spice
.include $ROOT/cells/refbuf_ota.spice
.include $ROOT/cells/refbuf_park.spice
.include $ROOT/cells/refbuf_core.spice

.param cload = 20p

* ---------------------------------------------------------------------------
* Supply, drive and load
* ---------------------------------------------------------------------------
Vdda   vdda    0  dc {vdd} ac 1
Vena   ena_s   0  dc {vddd}
Vfast  fast_s  0  dc 0
Rena   ena_s   en_a    1k
Rfast  fast_s  fast_a  1k
Cok    bias_ok 0  5f
Cena   en_a    0  20f
Cfast  fast_a  0  20f
Cload  vout    0  {cload}

Xdut   vdda 0 en_a fast_a vout bias_ok refbuf_core

* Steer the operating point away from the zero-current state of the
* self-biased source.
.nodeset v(vout)={vdd/2} v(xdut.xloop.vmid)={vdd/2}
.nodeset v(xdut.xloop.iref)=0.25 v(xdut.xloop.vbp)={vdd-0.38}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Device groups
* ---------------------------------------------------------------------------
* Each group name is followed by its devices, named below xdut.xloop with
* the kit's inner instance (nsg13_lv_nmos, nsg13_lv_pmos, nr1 for rhigh).
* Devices in no group (clamps, switches, drive resistors) fall into other,
* which is the total less the listed groups. The names are those of the
* schematic, because extracted blocks are renumbered.
set groups = ( div pair tail fold pcas ncas mirror cbias ibias other )
set devices = ( div xdiv.xmsw.nsg13_lv_pmos
+ xdiv.xru1.nr1 xdiv.xru2.nr1 xdiv.xru3.nr1 xdiv.xru4.nr1
+ xdiv.xrl1.nr1 xdiv.xrl2.nr1 xdiv.xrl3.nr1 xdiv.xrl4.nr1
+ pair xota.xm1.nsg13_lv_nmos xota.xm2.nsg13_lv_nmos
+ tail xota.xmt.nsg13_lv_nmos xota.xmtf.nsg13_lv_nmos
+ fold xota.xmf1.nsg13_lv_pmos xota.xmf2.nsg13_lv_pmos
+ xota.xmff1.nsg13_lv_pmos xota.xmff2.nsg13_lv_pmos
+ pcas xota.xmc1.nsg13_lv_pmos xota.xmc2.nsg13_lv_pmos
+ ncas xota.xmn2.nsg13_hv_nmos
+ mirror xota.xmm1.nsg13_lv_nmos xota.xmm2.nsg13_lv_nmos
+ cbias xcbias.xmn0.nsg13_lv_nmos xcbias.xmn1.nsg13_lv_nmos
+ xcbias.xmn2.nsg13_lv_nmos xcbias.xmn5.nsg13_lv_nmos
+ xcbias.xmn7.nsg13_lv_nmos
+ xcbias.xsn1.nsg13_hv_nmos xcbias.xsn2.nsg13_hv_nmos
+ xcbias.xsn5.nsg13_hv_nmos xcbias.xsn7.nsg13_hv_nmos
+ xcbias.xmn3.nsg13_hv_nmos
+ xcbias.xmn4.nsg13_lv_nmos xcbias.xmp1.nsg13_lv_pmos
+ xcbias.xmp5.nsg13_lv_pmos xcbias.xmp2.nsg13_lv_pmos
+ xcbias.xmp3.nsg13_lv_pmos xcbias.xmp4.nsg13_lv_pmos
+ xcbias.xmp7.nsg13_lv_pmos
+ xcbias.xrn.nr1 xcbias.xrp.nr1 xcbias.xrn3.nr1
+ ibias xibias.xm1.nsg13_lv_nmos xibias.xm2.nsg13_lv_nmos
+ xibias.xnd2.nsg13_lv_nmos xibias.xmc.nsg13_lv_nmos
+ xibias.xnt.nsg13_lv_nmos xibias.xnd.nsg13_lv_nmos
+ xibias.xnd1.nsg13_lv_nmos xibias.xmf.nsg13_lv_nmos
+ xibias.xi1n.nsg13_lv_nmos xibias.xps.nsg13_lv_pmos
+ xibias.xp1.nsg13_lv_pmos xibias.xp2.nsg13_lv_pmos
+ xibias.xp3.nsg13_lv_pmos xibias.xpw.nsg13_lv_pmos
+ xibias.xpi.nsg13_lv_pmos xibias.xpt.nsg13_lv_pmos
+ xibias.xpd1.nsg13_lv_pmos xibias.xp4.nsg13_lv_pmos
+ xibias.xpd2.nsg13_lv_pmos xibias.xpf.nsg13_lv_pmos
+ xibias.xi1p.nsg13_lv_pmos xibias.xr1a.nr1 xibias.xr1b.nr1
+ other )
set resistors = ( xdiv.xru1.nr1 xdiv.xru2.nr1 xdiv.xru3.nr1 xdiv.xru4.nr1
+ xdiv.xrl1.nr1 xdiv.xrl2.nr1 xdiv.xrl3.nr1 xdiv.xrl4.nr1
+ xcbias.xrn.nr1 xcbias.xrp.nr1 xcbias.xrn3.nr1
+ xibias.xr1a.nr1 xibias.xr1b.nr1 )
set pre = n.xdut.xloop.
set body_thermal = "_body thermal noise"
set body_flicker = "_body 1/f noise"

* A listed device that the netlist lacks would stop ngspice. A -1 of the
* same name in the constants plot stands in for it, because a name is
* looked up in the current plot first, so the split can tell it is absent.
setplot const
foreach item $devices
  let onoise_$pre$item = -1
  let onoise_total_$pre$item = -1
end

* ---------------------------------------------------------------------------
* Operating point check
* ---------------------------------------------------------------------------
op
let idda = -i(vdda)
let alive = idda gt 5e-6
set bias_on = 0
if alive
  set bias_on = 1
else
  echo "noise: core draws $&idda A, the bias is off, no figures"
end

* ---------------------------------------------------------------------------
* Four analyses
* ---------------------------------------------------------------------------
* The band and wide runs leave the integrated output noise in their second
* plot. ngspice's own integral of each device there went wrong over the
* wide band, so each device's density is integrated here, trapezoid on
* power, in the first plot. The spot runs give densities.
foreach pass 1 2 3 4
  if $pass = 1
    noise v(vout) vdda dec 1 10 10 1
    set tag = _10hz_nv
    set unit = nV/rtHz
    let scale = 1e9
    if $bias_on = 1
      let density = onoise_spectrum*scale
      echo "d10_nv = $&density"
    end
  end
  if $pass = 2
    noise v(vout) vdda dec 1 100k 100k 1
    set tag = _100khz_nv
    set unit = nV/rtHz
    let scale = 1e9
    if $bias_on = 1
      let density = onoise_spectrum*scale
      echo "d100k_nv = $&density"
    end
  end
  if $pass = 3
    noise v(vout) vdda dec 20 0.5 150 1
    if $bias_on = 1
      let rms = onoise_total*1e6
      echo "band_uv = $&rms"
    end
    setplot previous
    set tag = _band_uv
    set unit = uV
    let scale = 1e6
  end
  if $pass = 4
    noise v(vout) vdda dec 20 0.5 100meg 1
    if $bias_on = 1
      let rms = onoise_total*1e6
      echo "wide_uv = $&rms"
    end
    setplot previous
    if $bias_on = 1
      set wr_singlescale
      set wr_vecnames
      option numdgt=7
      wrdata noise.dat onoise_spectrum
    end
    set tag = _wide_uv
    set unit = uV
    let scale = 1e6
  end

  * trapezoid weights, one point for a spot run
  let f = real(frequency)
  let n = length(f)
  let weight = f*0 + 1
  if n gt 1
    let weight[0] = (f[1] - f[0])/2
    let weight[n-1] = (f[n-1] - f[n-2])/2
    let k = 1
    while k < n - 1
      let weight[k] = (f[k+1] - f[k-1])/2
      let k = k + 1
    end
  end
  let total = sqrt(mean(onoise_spectrum^2*weight)*n)

  * rhigh body terms
  foreach item $resistors
    let present = onoise_$pre$item
    if mean(present) ge 0
      let thermal = "onoise_$pre$item$body_thermal"
      let flicker = "onoise_$pre$item$body_flicker"
      let thermal_scaled = sqrt(mean(thermal^2*weight)*n)*scale
      let flicker_scaled = sqrt(mean(flicker^2*weight)*n)*scale
      echo "noise$tag rhigh $item body thermal $&thermal_scaled body flicker $&flicker_scaled $unit"
    end
  end

  * devices and groups
  let missing = 0
  let listed = 0
  let group_power = 0
  let started = 0
  foreach item $devices
    let marker = 0
    foreach name $groups
      strcmp differ $item $name
      if $differ = 0
        let marker = 1
      end
    end
    if marker
      if started
        let group_scaled = sqrt(group_power)*scale
        let g_$group = group_scaled
        echo "noise$tag group $group $&group_scaled $unit"
        let listed = listed + group_power
      end
      set group = $item
      let group_power = 0
      let started = 1
    else
      let density = onoise_$pre$item
      if mean(density) lt 0
        let missing = missing + 1
      else
        let power = mean(density^2*weight)*n
        let contribution_scaled = sqrt(power)*scale
        echo "noise$tag device $item $&contribution_scaled $unit"
        let group_power = group_power + power
      end
    end
  end
  let other_power = total^2 - listed
  if other_power lt 0
    let other_power = 0
  end
  let other_scaled = sqrt(other_power)*scale
  let g_other = other_scaled
  echo "noise$tag group other $&other_scaled $unit"

  * The group split is printed as figures only where every listed device
  * was found, which needs the schematic of the drawn blocks.
  if missing gt 0
    echo "noise$tag: $&missing listed devices are not in this netlist (extracted blocks are renumbered), no group figures"
  else
    if $bias_on = 1
      foreach name $groups
        let value = g_$name
        echo "$name$tag = $&value"
      end
    end
  end
end
.endc
.end

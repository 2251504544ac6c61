* ---------------------------------------------------------------------------
* refbuf_core.spice  analog core of the reference buffer
* ---------------------------------------------------------------------------
* refbuf_loop keeps the OTA's inverting input on its own port so that the
* loop bench can break the feedback with a probe. refbuf_core closes it.

.subckt refbuf_loop vdda vss en_a fast_a vout vfb bias_ok

* blocks
Xpark  vdda vss en_a fast_a en enb fast fastb vout iref
+      vbn vbcn vbp vbcp vbnf vbpf refbuf_park
Xdiv   vdda vss en enb vmid refbuf_div
Xibias vdda vss en enb iref bias_ok ibloop ibloop refbuf_ibias
Xcbias vdda vss en enb iref vbn vbcn vbp vbcp vbnf vbpf refbuf_cbias
Xota   vdda vss en enb vmid vfb vout vbn vbcn vbp vbcp vbnf vbpf fast fastb
+      refbuf_ota

* estimated wire loads
* The bias lines run between refbuf_cbias and refbuf_ota, which are drawn
* and abut, so their wiring comes from the extracted netlists. The nets
* below also reach blocks that are not drawn yet. vmid also runs over the
* filter's top plates, about 120 um from the divider to the OTA.
Cw_vmid   vmid    vss  30f
Cw_vout   vout    vss  60f
Cw_vfb    vfb     vss  20f
Cw_iref   iref    vss  10f
Cw_en     en      vss  25f
Cw_enb    enb     vss  25f
Cw_fast   fast    vss  15f
Cw_fastb  fastb   vss  15f
Cw_ok     bias_ok vss  10f

.ends refbuf_loop

.subckt refbuf_core vdda vss en_a fast_a vout bias_ok
Xloop  vdda vss en_a fast_a vout vout bias_ok refbuf_loop
.ends refbuf_core

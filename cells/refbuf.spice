* ---------------------------------------------------------------------------
* refbuf.spice  reference buffer macro, core and sequencer
* ---------------------------------------------------------------------------
* The sequencer netlist comes from syn/refbuf_seq.tcl (build/syn/refbuf_seq.spice)
* and uses the kit's sg13g2_stdcell transistor cells on vddd.

.subckt refbuf vdda vddd vss vout clk rst_n en
+ wake_cycles_3 wake_cycles_2 wake_cycles_1 wake_cycles_0 ready

Xcore  vdda vss en_a fast_a vout bias_ok refbuf_core
Xseq   clk rst_n en wake_cycles_0 wake_cycles_1 wake_cycles_2 wake_cycles_3
+      bias_ok en_a fast_a ready vddd vss refbuf_seq

* estimated wire loads between the domains
Cw_ena   en_a   vss  10f
Cw_fasta fast_a vss  10f

.ends refbuf

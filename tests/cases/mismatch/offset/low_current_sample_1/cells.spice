* The cells of bench offset
* refbuf_ota, extracted by Magic
.subckt refbuf_ota a b
.ends
* refbuf_div
.subckt refbuf_div a b
.ends

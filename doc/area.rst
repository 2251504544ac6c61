.. Written by scripts/area_estimate.tcl from the fresh-clone CI run of .ci/run on 2026-12-25 at commit dcecb92.
.. Do not edit by hand.

=============  ===========  ==========  ============================================
Block           Device um2    Area um2  Source
=============  ===========  ==========  ============================================
refbuf_ota             677        3358  drawn
refbuf_cbias           416        1119  drawn
refbuf_div            2659       13186  estimated, 5.0 x device area
refbuf_ibias          1408        6982  estimated, 5.0 x device area
refbuf_park             36         176  estimated, 5.0 x device area
refbuf_seq              --        1426  standard cells after the stock flow
macro                   --       26248  sum, before the blocks' own spacing
=============  ===========  ==========  ============================================

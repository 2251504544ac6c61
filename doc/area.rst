.. Written by scripts/area_estimate.tcl from the fresh-clone CI run of .ci/run on 2026-12-26 at commit 8e0f6c0.
.. Do not edit by hand.

=============  ===========  ==========  ============================================
Block           Device um2    Area um2  Source
=============  ===========  ==========  ============================================
refbuf_ota            2745       17119  drawn
refbuf_cbias           724        4304  drawn
refbuf_div            9638       60100  estimated, 6.2 x device area
refbuf_ibias          1408        8778  estimated, 6.2 x device area
refbuf_park             36         222  estimated, 6.2 x device area
refbuf_seq              --        1426  standard cells after the stock flow
macro                   --       91950  sum, before the blocks' own spacing
=============  ===========  ==========  ============================================

.. Written by scripts/area_estimate.tcl from the fresh-clone CI run of .ci/run on 2026-12-26 at commit aca4bde.
.. Do not edit by hand.

=============  ===========  ==========  ============================================
Block           Device um2    Area um2  Source
=============  ===========  ==========  ============================================
refbuf_ota            1872        8312  drawn
refbuf_cbias           758        2681  drawn
refbuf_div            9638       42797  estimated, 4.4 x device area
refbuf_ibias          1408        6251  estimated, 4.4 x device area
refbuf_park             36         158  estimated, 4.4 x device area
refbuf_seq              --        1426  standard cells after the stock flow
macro                   --       61625  sum, before the blocks' own spacing
=============  ===========  ==========  ============================================

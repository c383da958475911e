# Model bench: a band measured at its ends only was filled by its chord, and the delay at vmid fell with the band code

Seen (`signoff sim signoff/patap.toml logic` on commit ab4b8b8, the parameter sets of make design-inputs on 98418c1):
the six cold-start cases at ff_0p735v_0c crashed with "the delay at vmid does not rise with the band code: the
search's premise fails". In that set band 3, which locks no input rate and was therefore run at the table's two ends
only, read 148.3 ps at vmid (0.441 V) from its chord, and band 4, run at every point, 147.7 ps.

Cause: meas/linesweep.py filled such a band's inner points linearly in vctl. The bands' delay curves are bowed
(band 4: 200.1, 181.2, 160.9, 143.0, 131.2 ps at 0.13 .. 0.59 V), so a chord lies some ps off the curve mid-range, on
the side of the next band's measured curve there. The sets of make design-inputs on 46f8263 had run band 3 at every
point (their vctl grid, 0.11 .. 0.57 V, put it nearer a rate), so the order had held by chance.

Fix: a filled band takes the shape of the nearest band run at every point (meas.linesweep._shape_fill: its own two
ends, the inner points the same share of the way as the reference band's): band 3 then reads 138.4 ps at 0.475 V
where band 4 has 143.0 ps; the design inputs were made again.

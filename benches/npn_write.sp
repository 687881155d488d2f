* Writes the npn13G2 nodes of the current plot to npn_{$npn_tag}.dat, named in a header line over a single scale
* column. The two settings are undone at once, because the benches' own wrdata files are read without them.
set wr_vecnames
set wr_singlescale
wrdata npn_{$npn_tag}.dat $npn_nodes
unset wr_vecnames
unset wr_singlescale

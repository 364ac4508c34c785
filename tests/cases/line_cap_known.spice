* a column whose bl carries exactly 12 fF and blb 30 fF, for the line_cap bench
.subckt bitcell_column bl blb wl dwl pre vpre vss
cbl bl vss 12f
cblb blb vss 30f
.ends bitcell_column

* mrc_r1
.subckt mrc_r1 ap an bp bn vc1 vc2 vss
XM1 ap vc1 bp vss sg13_hv_nmos w=2u l=6.25u ng=1 m=1
XM2 an vc1 bn vss sg13_hv_nmos w=2u l=6.25u ng=1 m=1
XM3 ap vc2 bn vss sg13_hv_nmos w=2u l=6.25u ng=1 m=1
XM4 an vc2 bp vss sg13_hv_nmos w=2u l=6.25u ng=1 m=1
.ends mrc_r1

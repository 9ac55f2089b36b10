* Post-amplifier
.subckt postamp inp inn outp outn vnt vdda vss
* Four units a side at 0.19 mA each, a third of Q1's density, for tail headroom
xq1a outn inp tail vss npn13G2 Nx=2
xq1b outn inp tail vss npn13G2 Nx=2
xq1c outn inp tail vss npn13G2 Nx=2
xq1d outn inp tail vss npn13G2 Nx=2
xq2a outp inn tail vss npn13G2 Nx=2
xq2b outp inn tail vss npn13G2 Nx=2
xq2c outp inn tail vss npn13G2 Nx=2
xq2d outp inn tail vss npn13G2 Nx=2
* Loads set a gain of about 2.5
xrl1 vdda outn vss rppd w=4u l=1.2u
xrl2 vdda outp vss rppd w=4u l=1.2u
* 1.5 mA tail
xmt tail vnt vss vss sg13_lv_nmos w=480u l=0.5u ng=96 ad=72p as=73.5p pd=566u ps=563u
.ends postamp

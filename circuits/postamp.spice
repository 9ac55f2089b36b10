* Post-amplifier
.subckt postamp inp inn outp outn vnb vdda vss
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
* 1.5 mA tail, wide for 0.2 V of headroom
xmt tail vnb vss vss sg13_lv_nmos w=150u l=1u ng=20 ad=22.5p as=24p pd=168u ps=180u
xct tail vss cparasitic c=20f
.ends postamp

* Output buffer
.subckt outbuf inp inn outp outn vnb vdda vss
* Followers, four units each at 0.5 mA
xq1a vdda inp ep vss npn13G2 Nx=2
xq1b vdda inp ep vss npn13G2 Nx=2
xq1c vdda inp ep vss npn13G2 Nx=2
xq1d vdda inp ep vss npn13G2 Nx=2
xq2a vdda inn en vss npn13G2 Nx=2
xq2b vdda inn en vss npn13G2 Nx=2
xq2c vdda inn en vss npn13G2 Nx=2
xq2d vdda inn en vss npn13G2 Nx=2
* 2 mA sinks
xmsp ep vnb vss vss sg13_lv_nmos w=200u l=1u ng=20 ad=30p as=33p pd=220u ps=240u
xmsn en vnb vss vss sg13_lv_nmos w=200u l=1u ng=20 ad=30p as=33p pd=220u ps=240u
* Back-termination brings each side to about 50 ohm with re and the load source
xrsp ep outp vss rppd w=4u l=0.55u
xrsn en outn vss rppd w=4u l=0.55u
.ends outbuf

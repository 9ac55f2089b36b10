* Shunt-feedback stage and replica
.subckt tia_core in fb out sp inr fbr outr spr vgp vdda vss

* Main stage
* Four units of Nx=2 for rb near 20 ohm and 0.6 mA each, well below peak-fT density
xq1a out in vss vss npn13G2 Nx=2
xq1b out in vss vss npn13G2 Nx=2
xq1c out in vss vss npn13G2 Nx=2
xq1d out in vss vss npn13G2 Nx=2
* Rf about 1.8 kohm sets Zt1
xrf fb out vss rppd w=1u l=6.6u
* Rb about 9 kohm lifts out by VBE Rf / Rb for postamp tail headroom
xrb in vss vss rppd w=0.5u l=16.6u
* Wide PMOS for gm near 11 mS, so Ls(1 + gm R) puts the load's zero near the output pole
* Bulk on vdda, so Mp and Mpr share one well and sp carries no well capacitance
xmp out vgp sp vdda sg13_lv_pmos w=144u l=0.2u ng=24 ad=25.9p as=28.1p pd=192u ps=208u
* Rd near 1.2 kohm with ro brings the output pole to about twice the closed-loop bandwidth
xrd out sp vss rppd w=2u l=8.7u

* Replica stage
xq1ra outr inr vss vss npn13G2 Nx=2
xq1rb outr inr vss vss npn13G2 Nx=2
xq1rc outr inr vss vss npn13G2 Nx=2
xq1rd outr inr vss vss npn13G2 Nx=2
xrfr fbr outr vss rppd w=1u l=6.6u
xrbr inr vss vss rppd w=0.5u l=16.6u
xmpr outr vgp spr vdda sg13_lv_pmos w=144u l=0.2u ng=24 ad=25.9p as=28.1p pd=192u ps=208u
xrdr outr spr vss rppd w=2u l=8.7u
* Dummy photodiode gives the replica loop the main loop's input pole
* 15.7 ohm at the kit's shortest rppd length of 0.5 um
xrpdr inr pdr vss rppd w=12.4u l=0.5u
xcpdr pdr vss cap_cmim w=28.3u l=28.3u
.ends tia_core

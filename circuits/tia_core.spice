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
* Wide PMOS keeps VSD 0.31 V in saturation at ss_cold, L=0.3u for gm ro near 10
* Bulk on vdda so Mp and Mpr share one interdigitated well, the coil's few mV from the source
xmp out vgp sp vdda sg13_lv_pmos w=60u l=0.3u ng=12 ad=10.8p as=12.6p pd=84u ps=98u
* Rd fixes the load near 400 ohm, which sets the loop gain
xrd out sp vss rppd w=2u l=2.9u

* Replica stage
xq1ra outr inr vss vss npn13G2 Nx=2
xq1rb outr inr vss vss npn13G2 Nx=2
xq1rc outr inr vss vss npn13G2 Nx=2
xq1rd outr inr vss vss npn13G2 Nx=2
xrfr fbr outr vss rppd w=1u l=6.6u
xrbr inr vss vss rppd w=0.5u l=16.6u
xmpr outr vgp spr vdda sg13_lv_pmos w=60u l=0.3u ng=12 ad=10.8p as=12.6p pd=84u ps=98u
xrdr outr spr vss rppd w=2u l=2.9u
* Dummy photodiode gives the replica loop the main loop's input pole
* 15.7 ohm at the kit's shortest rppd length of 0.5 um
xrpdr inr pdr vss rppd w=12.4u l=0.5u
xcpdr pdr vss cap_cmim w=28.3u l=28.3u
.ends tia_core

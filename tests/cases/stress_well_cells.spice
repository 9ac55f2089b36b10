* Cells of the well and two npn scan case
.subckt stage_well in out vdd vss well
xmn mid in vss vss sg13_lv_nmos w=1u l=0.13u
xmp mid in vdd well sg13_lv_pmos w=2u l=0.13u
xfirst mid out vss follower
xsecond mid tap vss follower
xbias vdd_global mid vss rppd w=1u l=2u
.ends stage_well

.subckt follower base emitter vss
xq1 vdd_global base emitter vss npn13G2 Nx=2
.ends follower

* Cells of the device scan case
.subckt stage in out vdd vss
xmn mid in vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmp mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ; a comment with vss in it
xinner mid out vss follower
xbias vdd_global mid vss rppd w=1u l=2u
.ends stage

.subckt follower base emitter vss
xq1 vdd_global base emitter vss npn13G2 Nx=2
xload emitter vss cap_cmim w=10u l=10u
.ends follower

Noise parts case with shorted dummies
.subckt stage in out vss
xrf in out vss rppd w=1u l=6u
xdummy vss vss vss rppd w=1u l=3u
xq1 out in vss vss npn13G2 Nx=2
.ends stage

ipd 0 in dc 0 ac 1
xdut in out 0 stage
xrload out 0 0 rppd w=2u l=1u
xfill out out 0 rppd w=2u l=1u

.control
noise v(out) ipd dec 20 1e6 3e9 1
.endc
.end

Bright case with a stage left open
.subckt stage in out vdd vss
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u

xdut in out vdd 0 stage
.end

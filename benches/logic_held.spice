* Trim logic held by sources
* Stands in for sar_cal_cosim where a bench fixes the DAC code and the done flag. The deck gives the
* parameters code (0 to 63) and done (0 or 1); the levels are those of the logic's bridges.
.subckt sar_cal_cosim clk rst_n cmp d0 d1 d2 d3 d4 d5 cmp_en cal_done vhigh={vddd-0.069}
vd5 d5 0 {vhigh*(floor(code/32)-2*floor(code/64))}
vd4 d4 0 {vhigh*(floor(code/16)-2*floor(code/32))}
vd3 d3 0 {vhigh*(floor(code/8)-2*floor(code/16))}
vd2 d2 0 {vhigh*(floor(code/4)-2*floor(code/8))}
vd1 d1 0 {vhigh*(floor(code/2)-2*floor(code/4))}
vd0 d0 0 {vhigh*(code-2*floor(code/2))}
ven cmp_en 0 0
vdone cal_done 0 {vhigh*done}
.ends sar_cal_cosim

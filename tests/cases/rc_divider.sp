RC divider step for the raw file reader
.subckt divider a b
r1 a mid 1k
r2 mid b 1k
c1 mid b 1p
.ends divider

vin in 0 pulse(0 1 1n 10p 10p 20n 40n)
x1 in 0 divider
x2 in out divider
rout out 0 1k

.control
set num_threads=1
set filetype=binary
tran 10p 10n 0 20p
write rc_divider.raw
set filetype=ascii
write rc_divider_ascii.raw
.endc
.end

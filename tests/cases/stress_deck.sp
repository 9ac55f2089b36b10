Device scan case
.include stress_cells.spice
.global vdd_global

* Stage with its ground through a port
xdut in out vdd 0 stage
rload out 0 100

.control
tran 1n 1u
.endc
.end

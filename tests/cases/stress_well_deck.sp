Device scan case with a well of its own and two npn
.include stress_well_cells.spice
.global vdd_global

* Stage with its pmos well on a port of its own
xdut in out vdd 0 well stage_well
rload out 0 100

.control
tran 1n 1u
.endc
.end

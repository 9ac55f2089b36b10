* Load coil
.subckt ls_coil vdda sp
* Lumped model: the kit has no inductor, and the coil sits outside the drawn core
l1 vdda mid 1.5n
* Series loss for Q = 5 at 1.4 GHz (2 pi 1.4G 1.5n / 5)
r1 mid sp 2.64
.ends ls_coil

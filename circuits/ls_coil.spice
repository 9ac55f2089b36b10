* Load coil
.subckt ls_coil vdda sp
* Lumped model: the kit has no inductor, and the coil sits outside the drawn core
l1 vdda mid 2n
* Series loss for Q = 5 at 1.4 GHz (2 pi 1.4G 2n / 5)
r1 mid sp 3.52
.ends ls_coil

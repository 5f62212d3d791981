* hohsigmadelta passives at the corner

* replicas of R_in and R2 as drawn in the integrators
vr vr 0 dc 0.5
xrin vr 0 0 sky130_fd_pr__res_high_po W=2.85 L=60.2 mult=1 m=1
vr2 vr2 0 dc 0.5
xr2 vr2 0 0 sky130_fd_pr__res_high_po W=0.69 L=83.81 mult=1 m=1

.control
op
let r_in_ohm = -0.5 / i(vr)
let r2_ohm = -0.5 / i(vr2)
print r_in_ohm r2_ohm
.endc
.end

ideal inverters for the snm known answer, writing snm_ideal_right.data and snm_ideal_left.data

* each inverter holds 1 up to 0.3 V, falls linearly to 0 at 0.7 V, so each lobe holds a 0.3 V square
vq q 0 0
bqb qb 0 v = pwl(v(q), 0, 1, 0.3, 1, 0.7, 0, 1, 0)
vqb2 qb2 0 0
bq2 q2 0 v = pwl(v(qb2), 0, 1, 0.3, 1, 0.7, 0, 1, 0)

.control
set wr_singlescale
set wr_vecnames
dc vq 0 1 0.01
wrdata snm_ideal_right.data v(q) v(qb)
dc vqb2 0 1 0.01
wrdata snm_ideal_left.data v(q2) v(qb2)
.endc
.end
